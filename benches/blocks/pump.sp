pump: rail_pump driven by rail_clamp, loaded by the output stage
.param range_hi=1
.param vg0=2.05
.param tc=20n
Vdd VDD 0 {vdd}
* clock phases (contract: P1 while CLK high, P2 while low, rising leads falling 0.5 ns)
Vp1 p1s 0 PULSE(0 {vdd} 0 150p 150p 10.35n 20n)
Rp1 p1s P1 1k
Vp2 p2s 0 PULSE({vdd} 0 0.5n 150p 150p 9.35n 20n)
Rp2 p2s P2 1k
* enable, range, boost (BOOST and SEG3 rise together at cycle 12, 3 ns after P1)
Ven ens 0 {vdd}
Ren ens EN 1k
Vrg rgs 0 {range_hi*vdd}
Rrg rgs RANGE 1k
Vs1 s1s 0 {vdd}
Rs1 s1s SEG1 1k
Vs2 s2s 0 {range_hi*vdd}
Rs2 s2s SEG2 1k
Vbo bos 0 PWL(0 0 243n 0 243.15n {vdd})
Rbo bos BOOST 1k
Vs3 s3s 0 PWL(0 0 243n 0 243.15n {vdd})
Rs3 s3s SEG3 1k
* decisions: UP 0-123 ns, DOWN to 243 ns, UP to 363 ns, DOWN after
Vup ups 0 PWL(0 {vdd} 123n {vdd} 123.15n 0 243n 0 243.15n {vdd} 363n {vdd} 363.15n 0)
Rup ups UP 1k
Vub ubs 0 PWL(0 0 123n 0 123.15n {vdd} 243n {vdd} 243.15n 0 363n 0 363.15n {vdd})
Rub ubs UPB 1k
* the blocks
xc VDD 0 VG UP UPB VIN EN RANGE BOOST rail_clamp
xp VDD 0 VIN VGP P1 P2 SEG1 SEG2 SEG3 rail_pump
Vq VGP VG 0
xa VDD VG VOUT VREP 0 rail_array
xo VDD VG VOUT 0 RANGE EN rail_out
* loads: 10 mA on VOUT, the replica's ~55 uA on VREP
Rl VOUT 0 120
Rr VREP 0 22k
* initial state: VG near settled; the pump's latches from a defined state (P2 high at t=0:
* side B of each running unit shares with VG, side A sits charged at VIN; idle units latched)
.ic v(VG)={vg0} v(VOUT)=1.2 v(VIN)=1.4
.ic v(xp.xu1.ta)=1.4 v(xp.xu1.tb)={vg0} v(xp.xu1.xa)=1.4 v(xp.xu1.xb)=2.6
.ic v(xp.xu2.ta)=1.4 v(xp.xu2.tb)={vg0} v(xp.xu2.xa)=1.4 v(xp.xu2.xb)=2.6
.ic v(xp.xu3.ta)=1.4 v(xp.xu3.tb)={vg0} v(xp.xu3.xa)=1.4 v(xp.xu3.xb)=1.4
.ic v(xp.xu4.ta)=1.4 v(xp.xu4.tb)={vg0} v(xp.xu4.xa)=1.4 v(xp.xu4.xb)=1.4
.control
save v(VG) v(VIN) i(Vq) i(Vdd) v(P1) v(P2) v(xp.xu1.ta) v(xp.xu1.tb) v(xp.xu1.xa) v(xp.xu1.xb) v(xp.xu1.ba) v(xp.xu1.bb) v(xp.xu3.ta) v(xp.xu3.tb) v(xp.xu3.xa) v(xp.xu3.xb) v(xp.xu3.ba) v(xp.xu3.bb) v(xp.xu2.ta) v(xp.xu2.tb) v(xc.t1) v(xc.t2)
tran 20p 440n 0 50p
let iq = i(Vq)
* net charge into VG over one cycle, fC
meas tran q_up integ iq from=80n to=100n
meas tran q_dn integ iq from=200n to=220n
meas tran q_upb integ iq from=320n to=340n
meas tran q_dnb integ iq from=400n to=420n
let q_net_up_fc = q_up*1e15
let q_net_dn_fc = q_dn*1e15
let q_net_up_boost_fc = q_upb*1e15
let q_net_dn_boost_fc = q_dnb*1e15
let i_up_capacity_ua = q_up/20e-9*1e6
echo "q_net_up_fc = $&q_net_up_fc"
echo "q_net_dn_fc = $&q_net_dn_fc"
echo "i_up_capacity_ua = $&i_up_capacity_ua"
echo "q_net_up_boost_fc = $&q_net_up_boost_fc"
echo "q_net_dn_boost_fc = $&q_net_dn_boost_fc"
meas tran vin_up avg v(VIN) from=95n to=100n
meas tran vin_dn avg v(VIN) from=215n to=220n
echo "vin_up_v = $&vin_up"
echo "vin_dn_v = $&vin_dn"
meas tran vg_start find v(VG) at=1n
meas tran vg_end find v(VG) at=439n
echo "vg_start_v = $&vg_start"
echo "vg_end_v = $&vg_end"
* voltage stress: highest pump node against VSS (every NMOS bulk and PMOS drain-substrate
* sits there), and the largest difference across device terminals between tops, auxiliary
* tops and gates (units 1 and 3; unit 3 also shows the segment start at 243 ns)
let m1 = vecmax(v(xp.xu1.ta))
let m2 = vecmax(v(xp.xu1.tb))
let m3 = vecmax(v(xp.xu1.xa))
let m4 = vecmax(v(xp.xu1.xb))
let m5 = vecmax(v(xp.xu3.ta))
let m6 = vecmax(v(xp.xu3.tb))
let m7 = vecmax(v(xp.xu3.xa))
let m8 = vecmax(v(xp.xu3.xb))
let m9 = vecmax(v(VG))
let d1 = vecmax(abs(v(xp.xu1.xa)-v(xp.xu1.tb)))
let d2 = vecmax(abs(v(xp.xu1.xb)-v(xp.xu1.ta)))
let d3 = vecmax(abs(v(xp.xu3.xa)-v(xp.xu3.tb)))
let d4 = vecmax(abs(v(xp.xu3.xb)-v(xp.xu3.ta)))
let d5 = vecmax(abs(v(xp.xu1.ta)-v(xp.xu1.tb)))
let d6 = vecmax(abs(v(xp.xu3.ta)-v(xp.xu3.tb)))
let a1 = (m1+m2+abs(m1-m2))/2
let a2 = (m3+m4+abs(m3-m4))/2
let a3 = (m5+m6+abs(m5-m6))/2
let a4 = (m7+m8+abs(m7-m8))/2
let b1 = (a1+a2+abs(a1-a2))/2
let b2 = (a3+a4+abs(a3-a4))/2
let b3 = (b1+b2+abs(b1-b2))/2
let vnode_max_v = (b3+m9+abs(b3-m9))/2
let e1 = (d1+d2+abs(d1-d2))/2
let e2 = (d3+d4+abs(d3-d4))/2
let e3 = (d5+d6+abs(d5-d6))/2
let e4 = (e1+e2+abs(e1-e2))/2
let e5 = (e4+e3+abs(e4-e3))/2
let vstress_max_v = (vnode_max_v+e5+abs(vnode_max_v-e5))/2
echo "node max u1 ta tb xa xb: $&m1 $&m2 $&m3 $&m4 u3: $&m5 $&m6 $&m7 $&m8 vg: $&m9"
echo "diff max u1 xa-tb xb-ta: $&d1 $&d2 u3: $&d3 $&d4 ta-tb u1 u3: $&d5 $&d6"
echo "vnode_max_v = $&vnode_max_v"
echo "vstress_max_v = $&vstress_max_v"
.endc
.end
