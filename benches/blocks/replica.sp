replica: VG at which VFB reaches VREF
.param range_hi=1
.param imid={range_hi*10m + (1-range_hi)*2.5m}
Vdd VDD 0 {vdd}
Vg vgs 0 2.1
Rg vgs VG 1k
* RANGE and EN: static logic levels through 1 kOhm.
Vrg rgs 0 {range_hi*vdd}
Rrg rgs RANGE 1k
Ven ens 0 {vdd}
Ren ens EN 1k
* rail_out's EN is held high on its own, so that the EN-low check below opens the
* replica's switches alone (rail_out would also pull VG down).
Veno enos 0 {vdd}
Reno enos ENO 1k
xa VDD VG VOUT VREPA 0 rail_array
* Ammeters (0 V): M2's current into the replica, M1's current into the output load.
Vam2 VREPA VREP 0
Vam1 VOUT VOUTL 0
xr VREP VFB 0 RANGE EN rail_replica
xo VDD VG VOUTL 0 RANGE ENO rail_out
Il VOUTL 0 {imid}
* Probe for VFB's Thevenin resistance: 0 A, then 100 nA drawn in a second operating point.
Ipr VFB 0 0
.control
save v(vg) v(vout) v(vrep) v(vfb) i(vam2) i(vam1) @n.xr.xmsd.nsg13_hv_nmos[ids]
dc Vg 1.8 2.6 0.5m
meas dc vg_at_ref find v(vg) when v(vfb)=1.0
meas dc vfb_v find v(vfb) when v(vfb)=1.0
meas dc vrep_v find v(vrep) when v(vfb)=1.0
meas dc vout_at_vfb_ref_v find v(vout) when v(vfb)=1.0
meas dc im2 find i(vam2) when v(vfb)=1.0
meas dc im1 find i(vam1) when v(vfb)=1.0
meas dc idiv find @n.xr.xmsd.nsg13_hv_nmos[ids] when v(vfb)=1.0
echo "vg_v = $&vg_at_ref"
echo "vfb_v = $&vfb_v"
echo "vrep_v = $&vrep_v"
let i_m2_ua = im2*1e6
let i_m1_over_n_ua = im1*1e6/187.5
let i_m2_err_pct = 100*(im2/(im1/187.5)-1)
let i_div_ua = idiv*1e6
let i_div_share_pct = 100*idiv/im2
let vout_err_mv = (vout_at_vfb_ref_v - 1.2)*1000
echo "i_m2_ua = $&i_m2_ua"
echo "i_m1_over_n_ua = $&i_m1_over_n_ua"
echo "i_m2_err_pct = $&i_m2_err_pct"
echo "i_div_ua = $&i_div_ua"
echo "i_div_share_pct = $&i_div_share_pct"
echo "vout_at_vfb_ref_v = $&vout_at_vfb_ref_v"
echo "vout_err_mv = $&vout_err_mv"
* Operating point at that VG, then VFB's Thevenin resistance: 100 nA drawn from VFB.
set vgref = $&vg_at_ref
alter Vg dc = $vgref
op
* The replica's draw from VDD is M2's drain current (the switches' gates draw none).
let i_replica_ua = i(vam2)*1e6
echo "i_replica_ua = $&i_replica_ua"
set vfb0 = $&v(vfb)
alter Ipr dc = 100n
op
let r_thev_vfb_kohm = ($vfb0 - v(vfb))/100n/1000
echo "r_thev_vfb_kohm = $&r_thev_vfb_kohm"
* EN low opens the branch: M2's current at the same VG (leakage into VREP's caps only).
alter Ipr dc = 0
alter Ven dc = 0
op
let i_replica_off_ua = i(vam2)*1e6
echo "i_replica_off_ua = $&i_replica_off_ua"
.endc
.end
