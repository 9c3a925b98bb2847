clamp: rail_clamp loaded by rail_pump
.param range_hi=1
.param vg0=2.05
Vdd VDD 0 {vdd}
Vddc VDDC 0 {vdd}
Vvg vgs 0 PWL(0 {vg0} 640n {vg0} 700n 0)
Rvg vgs VG 1k
Vqg VG VGC 0
Vp1 p1s 0 PULSE(0 {vdd} 0 150p 150p 10.35n 20n)
Rp1 p1s P1 1k
Vp2 p2s 0 PULSE({vdd} 0 0.5n 150p 150p 9.35n 20n)
Rp2 p2s P2 1k
Ven ens 0 {vdd}
Ren ens EN 1k
Vrg rgs 0 {range_hi*vdd}
Rrg rgs RANGE 1k
Vbo bos 0 0
Rbo bos BOOST 1k
Vs1 s1s 0 PWL(0 {vdd} 640n {vdd} 640.15n 0)
Rs1 s1s SEG1 1k
Vs2 s2s 0 PWL(0 {range_hi*vdd} 640n {range_hi*vdd} 640.15n 0)
Rs2 s2s SEG2 1k
Vs3 s3s 0 0
Rs3 s3s SEG3 1k
Vup ups 0 PWL(0 {vdd} 83n {vdd} 83.15n 0 163n 0 163.15n {vdd} 243n {vdd} 243.15n 0 323n 0 323.15n {vdd} 483n {vdd} 483.15n 0 643n 0 643.15n {vdd})
Rup ups UP 1k
Vub ubs 0 PWL(0 0 83n 0 83.15n {vdd} 163n {vdd} 163.15n 0 243n 0 243.15n {vdd} 323n {vdd} 323.15n 0 483n 0 483.15n {vdd} 643n {vdd} 643.15n 0)
Rub ubs UPB 1k
xc VDDC 0 VGC UP UPB VIN EN RANGE BOOST rail_clamp
xp VDD 0 VIN VG P1 P2 SEG1 SEG2 SEG3 rail_pump
.ic v(VIN)=1.4 v(VG)={vg0}
.ic v(xp.xu1.ta)=1.4 v(xp.xu1.tb)={vg0} v(xp.xu1.xa)=1.4 v(xp.xu1.xb)=2.6
.ic v(xp.xu2.ta)=1.4 v(xp.xu2.tb)={vg0} v(xp.xu2.xa)=1.4 v(xp.xu2.xb)=2.6
.ic v(xp.xu3.ta)=1.4 v(xp.xu3.tb)={vg0} v(xp.xu3.xa)=1.4 v(xp.xu3.xb)=1.4
.ic v(xp.xu4.ta)=1.4 v(xp.xu4.tb)={vg0} v(xp.xu4.xa)=1.4 v(xp.xu4.xb)=1.4
.control
save v(VG) v(VIN) i(Vddc) i(Vqg) v(UP)
tran 20p 900n 0 50p
* levels: mean over the 3 ns before a swap, 3 cycles after each decision edge
meas tran vup1 avg v(VIN) from=67n to=70n
meas tran vdn1 avg v(VIN) from=147n to=150n
meas tran vup2 avg v(VIN) from=227n to=230n
meas tran vdn2 avg v(VIN) from=307n to=310n
let vin_up_v = (vup1+vup2)/2
let vin_dn_v = (vdn1+vdn2)/2
echo "vin_up_v = $&vin_up_v"
echo "vin_dn_v = $&vin_dn_v"
* t_move_ns: from the UP edge (at the clamp pin) to 90 % of the move (the pump's swaps ride
* on VIN, so the 10 % crossing is not clean); the larger of the two directions
let v90u = vin_dn_v + 0.9*(vin_up_v - vin_dn_v)
let v90d = vin_dn_v + 0.1*(vin_up_v - vin_dn_v)
meas tran tr90 when v(VIN)=$&v90u rise=1 td=163n
meas tran tf90 when v(VIN)=$&v90d fall=1 td=243n
let t_move_up_ns = (tr90-163.075e-9)*1e9
let t_move_dn_ns = (tf90-243.075e-9)*1e9
let t_move_ns = (t_move_up_ns + t_move_dn_ns + abs(t_move_up_ns - t_move_dn_ns))/2
echo "t_move_ns = $&t_move_ns"
echo "t_move_up_ns = $&t_move_up_ns"
echo "t_move_dn_ns = $&t_move_dn_ns"
* clamp supply current: 50 % UP (160-320 ns), UP only, DOWN only
meas tran idd50 avg i(Vddc) from=160n to=320n
meas tran iddup avg i(Vddc) from=380n to=480n
meas tran idddn avg i(Vddc) from=540n to=640n
let i_clamp_ua = -idd50*1e6
let i_clamp_up_ua = -iddup*1e6
let i_clamp_dn_ua = -idddn*1e6
echo "i_clamp_ua = $&i_clamp_ua"
echo "i_clamp_up_ua = $&i_clamp_up_ua"
echo "i_clamp_dn_ua = $&i_clamp_dn_ua"
* the clamp's DC load on VG: mean current into its VG pin over 320 ns (caps average out)
meas tran ivg avg i(Vqg) from=160n to=480n
let i_vg_load_na = ivg*1e9
echo "i_vg_load_na = $&i_vg_load_na"
* floor: pump idle, UP, VG = 0
meas tran vfl avg v(VIN) from=880n to=900n
meas tran vgfl avg v(VG) from=880n to=900n
echo "vin_up_vg0_v = $&vfl"
echo "vg_at_floor_v = $&vgfl"
.endc
.end
