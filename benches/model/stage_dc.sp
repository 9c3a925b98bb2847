model stage_dc: output stage and replica currents against VG and source voltage
Vdd VDD 0 {vdd}
Vg VG 0 2.0
Vs VS 0 1.2

* RANGE and EN high through 1 kOhm
Vrg rgs 0 {vdd}
Rrg rgs RANGE 1k
Ven ens 0 {vdd}
Ren ens EN 1k

* Array and output passives, sources held at VS through ammeters
xa VDD VG VOUT VREPA 0 rail_array
xo VDD VG VOUT 0 RANGE EN rail_out
Vout VOUT VS 0
Vm2 VREPA VS 0

* Replica load on its own copy of VS
xr VREPR VFB 0 RANGE EN rail_replica
Vrr VS VREPR 0

.control
save v(vg) v(vs) i(vout) i(vm2) i(vrr) v(vfb)
echo "model stage_dc: VG @VG_START@ to @VG_STOP@ V against VS @VS_START@ to @VS_STOP@ V"
dc Vg @VG_START@ @VG_STOP@ @VG_STEP@ Vs @VS_START@ @VS_STOP@ @VS_STEP@
set filetype=binary
write stage_dc.raw v(vg) v(vs) i(vout) i(vm2) i(vrr) v(vfb)
.endc
.end
