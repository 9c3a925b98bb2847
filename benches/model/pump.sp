model pump: net charge into VG a cycle, rail_pump driven by rail_clamp
Vdd VDD 0 {vdd}

* Phases, overlapping high as rail_seq makes them
Vp1 p1s 0 PULSE(0 {vdd} 0 150p 150p 10.35n 20n)
Rp1 p1s P1 1k
Vp2 p2s 0 PULSE({vdd} 0 0.5n 150p 150p 9.35n 20n)
Rp2 p2s P2 1k

* High range, BOOST off
Ven ens 0 {vdd}
Ren ens EN 1k
Vrg rgs 0 {vdd}
Rrg rgs RANGE 1k
Vs1 s1s 0 {vdd}
Rs1 s1s SEG1 1k
Vs2 s2s 0 {vdd}
Rs2 s2s SEG2 1k
Vbo bos 0 0
Rbo bos BOOST 1k
Vs3 s3s 0 0
Rs3 s3s SEG3 1k

* UP until 123 ns, DOWN after
Vup ups 0 PWL(0 {vdd} 123n {vdd} 123.15n 0)
Rup ups UP 1k
Vub ubs 0 PWL(0 0 123n 0 123.15n {vdd})
Rub ubs UPB 1k

* Clamp, pump and the output stage at the settled VG
xc VDD 0 VG UP UPB VIN EN RANGE BOOST rail_clamp
xp VDD 0 VIN VGP P1 P2 SEG1 SEG2 SEG3 rail_pump
Vq VGP VG 0
xa VDD VG VOUT VREP 0 rail_array
xo VDD VG VOUT 0 RANGE EN rail_out
Il VOUT 0 10m
Ir VREP 0 @I_REP@

* Start near the settled state, running units in phase 2
.ic v(VG)=@VG0@ v(VOUT)=@VOUT0@ v(VIN)=@VIN0@
.ic v(xp.xu1.ta)=@VIN0@ v(xp.xu1.tb)=@VG0@ v(xp.xu1.xa)=@VIN0@ v(xp.xu1.xb)=@VX0@
.ic v(xp.xu2.ta)=@VIN0@ v(xp.xu2.tb)=@VG0@ v(xp.xu2.xa)=@VIN0@ v(xp.xu2.xb)=@VX0@
.ic v(xp.xu3.ta)=@VG0@ v(xp.xu3.tb)=@VG0@ v(xp.xu4.ta)=@VG0@ v(xp.xu4.tb)=@VG0@

.control
save v(vg) i(vq)
echo "model pump: transient to 230 ns"
tran 20p 230n 0 50p
set filetype=binary
write pump.raw v(vg) i(vq)
.endc
.end
