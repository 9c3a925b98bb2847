stress case: one device in a stressed block, one outside
.model nch nmos level=1 vto=0.5 kp=100u

.subckt rail_pump d g s
M1 d g s 0 nch w=1u l=1u
.ends rail_pump

.subckt other a b
M2 a b 0 0 nch w=1u l=1u
.ends other

* 3.2 V from drain to gate at 10-20 ns inside rail_pump, 5.7 V in the other block
VD d 0 PWL(0 0 10n 2.5 20n 2.5 30n 0)
VG g 0 -0.7
VS s 0 0.4
VH h 0 5
X1 d g s rail_pump
X2 h g other

.control
save v(d) v(g) v(s) v(h)
tran 0.1n 40n
write stress_full.raw
write stress_partial.raw v(d) v(g)
.endc
.end
