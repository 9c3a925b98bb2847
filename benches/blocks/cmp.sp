cmp block bench: rail_cmp between the replica network (VFB) and VREF, clocked at 50 MHz, loaded per the contract
* VFB comes from rail_array's M2 with rail_replica, VG from a source through 1 kOhm (M1
* loaded with the range's mid current); VREF from a 1.000 V source through 1 kOhm; CKC a
* 50 MHz clock with 100 ps edges through 50 Ohm; EN through 1 kOhm.  UP carries three hv
* inverter inputs (1u/2u: two in rail_clamp, one in rail_seq), UPB two (rail_clamp).
* Timeline (CKC rises at 5 + 20k ns):
*   0-30 ns     EN low: UP must be held high.
*   46-206 ns   VREF alternates 1.000 +-2.5 mV, stepped 1 ns after each decision, so the
*               decisions alternate with ~2 mV at the input: t_decide, both directions.
*   206-2020 ns VG ramps VFB from -6 to +6 mV over 40 cycles, then back: the flip points,
*               averaged over both ramps (VFB's lag cancels), give the input-referred
*               offset that the kickback leaves with the matched VREF network.
.param range_hi=1
.param vg0=2.05 gk=1.2
Vdd VDD 0 {vdd}
* The comparator's own supply, to measure its current (its load inverters are on VDD).
Vddc VDDC 0 {vdd}
Vg vgs 0 PWL(0 {vg0} 206n {vg0} 207n {vg0-6m*gk} 260n {vg0-6m*gk} 1060n {vg0+6m*gk}
+ 1140n {vg0+6m*gk} 1940n {vg0-6m*gk} 2020n {vg0-6m*gk})
Rg vgs VG 1k
Vrg rgs 0 {range_hi*vdd}
Rrg rgs RANGE 1k
Vens ens 0 PWL(0 0 30n 0 30.15n {vdd})
Ren ens EN 1k
* The replica's EN is held high from the start so that VFB is there before the
* comparator is enabled (in rail_top both share EN; VFB then settles with VG).
Venr enrs 0 {vdd}
Renr enrs ENR 1k
Vck cks 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
Rck cks CKC 50
Vrf vrfs 0 PWL(0 1.0025 46n 1.0025 46.1n 0.9975 66n 0.9975 66.1n 1.0025 86n 1.0025 86.1n
+ 0.9975 106n 0.9975 106.1n 1.0025 126n 1.0025 126.1n 0.9975 146n 0.9975 146.1n 1.0025
+ 166n 1.0025 166.1n 0.9975 186n 0.9975 186.1n 1.0025 206n 1.0025 206.1n 1)
Rrf vrfs VREF 1k
* The replica network: M2 (and M1, loaded by a resistor at the range's mid current).
xa VDD VG VOUT VREP 0 rail_array
Rl VOUT 0 {range_hi*120 + (1-range_hi)*480}
xr VREP VFB 0 RANGE ENR rail_replica
xc VDDC 0 CKC VFB VREF EN UP UPB rail_cmp
* Contract loads: hv inverters (Wn 1u / Wp 2u) on VDD, each driving ~5 fF.
xu1 VDD UP u1 inv1
xu2 VDD UP u2 inv1
xu3 VDD UP u3 inv1
xb1 VDD UPB b1 inv1
xb2 VDD UPB b2 inv1
.subckt inv1 VDD A Y
XP Y A VDD VDD sg13_hv_pmos w=2u l=0.4u
XN Y A 0 0 sg13_hv_nmos w=1u l=0.45u
C1 Y 0 5f
.ends inv1
.control
save v(vdd) v(vg) v(vrep) v(vfb) v(vref) v(xc.vrefi) v(ckc) v(up) v(upb) v(en) i(vddc)
* 1. VG at which VFB = 1.000 V, and dVG/dVFB (static; comparator held in reset).
dc Vg 1.7 2.5 1m
meas dc vgr find v(vg) when v(vfb)=1.0
meas dc vgp find v(vg) when v(vfb)=1.006
meas dc vgm find v(vg) when v(vfb)=0.994
meas dc vrepr find v(vrep) when v(vfb)=1.0
let gkv = (vgp-vgm)/0.012
let ratio = 1.0/vrepr
set vgr_s = $&vgr
set gk_s = $&gkv
set ratio_s = $&ratio
echo "vg_ref_v = $vgr_s"
alterparam vg0 = $vgr_s
alterparam gk = $gk_s
reset
* 2. The transient.
tran 10p 2020n
meas tran vddv find v(vdd) at=1n
let vhv = vddv/2
set vh = $&vhv
* EN low holds UP high.
meas tran up_en_low_v find v(up) at=28n
meas tran upb_en_low_v find v(upb) at=28n
* t_decide: CKC (at the pin) 50% to the UP/UPB crossing, edges at 65-205 ns.
let tdmax = 0
let tdsum = 0
let vinmin = 1
let n = 0
foreach k 4 5 6 7 8 9 10 11
  meas tran tck when v(ckc)=$vh rise=$k
  let tckv = tck
  set tck_s = $&tckv
  meas tran tx when v(up)=v(upb) td=$tck_s
  meas tran vdi find v(vfb) at=$tck_s
  meas tran vri find v(xc.vrefi) at=$tck_s
  let td = tx - tck
  let vin = abs(vdi - vri)
  let tdsum = tdsum + td
  if td > tdmax
    let tdmax = td
  end
  if vin < vinmin
    let vinmin = vin
  end
  let n = n + 1
end
let t_decide_ns = tdmax*1e9
let t_decide_mean_ns = tdsum/n*1e9
let vin_min_mv = vinmin*1e3
echo "t_decide_ns = $&t_decide_ns"
echo "t_decide_mean_ns = $&t_decide_mean_ns"
echo "vin_at_decide_min_mv = $&vin_min_mv"
* Supply current, outputs toggling every cycle (46-206 ns) and holding (ramp, 300-600 ns).
meas tran iqt avg i(vddc) from=45.05n to=205.05n
meas tran iqh avg i(vddc) from=305.05n to=605.05n
let i_cmp_ua = -iqt*1e6
let i_cmp_hold_ua = -iqh*1e6
echo "i_cmp_ua = $&i_cmp_ua"
echo "i_cmp_hold_ua = $&i_cmp_hold_ua"
* Flip points of the two ramps. The decision that flips UP is on the last CKC edge before
* the flip; the threshold lies between it and the edge before, so VFB's static value is
* taken 10 ns before that edge, from VG through the static relation of step 1
* (VFB = 1.000 V + (VG - vg_ref)/gk), against VREF's static 1.000 V.
meas tran tfu when v(up)=$vh fall=1 td=250n
meas tran tfd when v(up)=$vh rise=1 td=1080n
let teu = 5.05n + 20n*floor((tfu - 5.05n)/20n) - 10n
let ted = 5.05n + 20n*floor((tfd - 5.05n)/20n) - 10n
set teu_s = $&teu
set ted_s = $&ted
meas tran vgu find v(vg) at=$teu_s
meas tran vgd find v(vg) at=$ted_s
let thu = (vgu - $vgr_s)/$gk_s
let thd = (vgd - $vgr_s)/$gk_s
let offset_kick_mv = (thu + thd)/2*1e3
let offset_kick_out_mv = offset_kick_mv*1.2
let ramp_split_mv = (thu - thd)*1e3
echo "offset_kick_mv = $&offset_kick_mv"
echo "offset_kick_out_mv = $&offset_kick_out_mv"
echo "ramp_split_mv = $&ramp_split_mv"
* Kickback disturbance at the decision instants (100 ps before each CKC edge) over both
* ramps: VFB's deviation from its static value, alone (the offset it would leave if VREF
* recovered through its 1 kOhm pin), and less VREFI's deviation (what the match leaves).
let sfb = 0
let sref = 0
let m = 0
foreach k 16 20 24 28 32 36 40 44 48 60 64 68 72 76 80 84 88 92
  let tsv = 5.05n + 20n*($k - 1) - 0.1n
  set ts_s = $&tsv
  meas tran a1 find v(vfb) at=$ts_s
  meas tran a2 find v(vrep) at=$ts_s
  meas tran a3 find v(xc.vrefi) at=$ts_s
  meas tran a4 find v(vref) at=$ts_s
  let sfb = sfb + (a1 - $ratio_s*a2)
  let sref = sref + (a3 - a4)
  let m = m + 1
end
let dv_fb_kick_mv = sfb/m*1e3
let dv_ref_kick_mv = sref/m*1e3
let dv_kick_resid_mv = dv_fb_kick_mv - dv_ref_kick_mv
echo "dv_fb_kick_mv = $&dv_fb_kick_mv"
echo "dv_ref_kick_mv = $&dv_ref_kick_mv"
echo "dv_kick_resid_mv = $&dv_kick_resid_mv"
.endc
.end
