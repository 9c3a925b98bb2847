* rail_array: the follower M1 and its replica M2, as one interleaved array (to be drawn).
* Ports: VDD VG VOUT VREP VSS.  All devices sg13_hv (the supply exceeds the lv rating).
* M1 and M2 are separate instances so that their mismatch draws apart; M2 is one
* 16-finger device, as drawn in common centroid among M1's rows.
.subckt rail_array VDD VG VOUT VREP VSS
* M1, follower: 3,000 fingers of 10 um at L 0.45 um (W 30 mm). Inversion coefficient
* about 0.5 at 20 mA slow and hot, so VGS moves <= 45 mV from 10 to 20 mA; VDS >= 0.42 V
* at VDD 1.62 V keeps it saturated (VDSsat ~0.1 V in weak inversion).
XM1 VDD_M1 VG_M1 S_M1 VSS sg13_hv_nmos w=300u l=0.45u ng=30 m=100
* M2, replica: 16 fingers of the same unit, so N = 3000/16 = 187.5 at equal current density.
XM2 VDD VG_M2 S_M2 VSS sg13_hv_nmos w=160u l=0.45u ng=16 m=1
* M2's source strap, drawn in the same metal N = 187.5 times the resistance of M1's
* (0.25 ohm * 187.5 = 47 ohm), so that at the mid-range current the replica carries the
* same strap drop as the output and the loop corrects it (the second review's case 1).
RS2 S_M2 VREP 47
* Estimated wire loads (the array is not drawn yet; extraction replaces these):
* M1 source strap to the VOUT pin: 0.25 ohm (TopMetal2 strap plus via stacks and Metal1
* fingers, 190 um square array). It carries the load current, which the replica does not
* see, so it appears as a load-dependent drop (5 mV at 20 mA) in the DC and window budgets.
RS S_M1 VOUT 0.25
* M1 drain strap from the VDD pin: 0.25 ohm; costs VDS headroom only.
RD VDD VDD_M1 0.25
* Gate net: poly fingers and Metal2/3 grid, 30 ohm end to end to the far fingers (gate
* delay ~ 30 ohm * 50 pF = 1.5 ns, far below the 20 ns cycle), 2 pF of wiring.
RG VG VG_M1 30
CG VG_M1 VSS 2p
* M2's gate tap sits at the array centre: 15 ohm of the same grid.
RG2 VG VG_M2 15
* VOUT strap to substrate: 1 pF; VREP run to the replica load: 50 fF.
CO VOUT VSS 1p
CR VREP VSS 50f
.ends rail_array
