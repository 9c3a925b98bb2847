model edge: output stage alone through a 5 to 20 mA edge, VG floating
Vdd VDD 0 {vdd}

* RANGE and EN high through 1 kOhm
Vrg rgs 0 {vdd}
Rrg rgs RANGE 1k
Ven ens 0 {vdd}
Ren ens EN 1k

* Array and output passives, VG left on its own charge
xa VDD VG VOUT VREP 0 rail_array
xo VDD VG VOUT 0 RANGE EN rail_out
Ir VREP 0 @I_REP@
Il VOUT 0 PWL(0 5m 5n 5m 5.2n 20m)

* Start from the settled VG
* The operating point holds VG at the preset; from t = 0 it floats.
.ic v(vg)=@VG0@

.control
save v(vout) v(vg)
echo "model edge: transient to 25 ns"
tran 2p 25n
set filetype=binary
write edge.raw v(vout) v(vg)
.endc
.end
