* Output array

.subckt rail_array VDD VG VOUT VREP VSS

* Follower and replica
XM1 VDD VG VOUT VSS sg13_hv_nmos w=300u l=0.45u ng=30 m=100 $ 3,000 fingers of 10 um, inversion coefficient about 0.5 at 20 mA slow and hot
XM2 VDD VG VREP VSS sg13_hv_nmos w=160u l=0.45u ng=16 $ 16 of the same fingers, N = 187.5

.ends rail_array
