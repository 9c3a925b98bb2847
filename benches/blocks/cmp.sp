cmp: kick, threshold shift, decision time and current

.param range_hi=1
.param vg0=2.05 vref0=1.0 vstep=2m
Vdd VDD 0 {vdd}

* Feed the three comparators' own supplies, so that copy A's current can be read
Vdda VDDA 0 {vdd}
Vddo VDDO 0 {vdd}

* Drive VG, RANGE and the replicas' EN
Vg vgs 0 {vg0}
Rg vgs VG 1k
Vrg rgs 0 {range_hi*vdd}
Rrg rgs RANGE 1k
Venr enrs 0 {vdd}
Renr enrs ENR 1k

* Enable the comparators until 290 ns, clock them at 50 MHz with 100 ps edges
Vens ens 0 PWL(0 {vdd} 290n {vdd} 290.15n 0)
Ren ens EN 1k
Vck cks 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
Rcka cks CKCA 50
Rckb cks CKCB 50
Rckc cks CKCC 50

* Step VREF by vstep around vref0, 1 ns after each decision from 45 to 205 ns
* The decisions alternate from 65 ns and UP holds from 225 ns. VREF falls again at 286 ns,
* so that only EN holds UP after 290 ns. Each copy has its own DC source in series, which
* the threshold search alters.
Vst vst 0 PWL(0 {-vstep} 46n {-vstep} 46.1n {vstep} 66n {vstep} 66.1n {-vstep}
+ 86n {-vstep} 86.1n {vstep} 106n {vstep} 106.1n {-vstep} 126n {-vstep} 126.1n {vstep}
+ 146n {vstep} 146.1n {-vstep} 166n {-vstep} 166.1n {vstep} 186n {vstep} 186.1n {-vstep}
+ 206n {-vstep} 206.1n {vstep} 286n {vstep} 286.1n {-vstep})
Vra vra vst {vref0}
Vrb vrb vst {vref0}
Vrc vrc vst {vref0}

* Copy A: VREF from 0 Ohm (1 Ohm)
xaa VDD VG VOUTA VREPA 0 rail_array
Rla VOUTA 0 {range_hi*120 + (1-range_hi)*480}
xra VREPA VFBA 0 RANGE ENR rail_replica
Rra vra VREFA 1
xca VDDA 0 CKCA VFBA VREFA EN UPA UPBA rail_cmp

* Copy B: VREF through 10 kOhm
xab VDD VG VOUTB VREPB 0 rail_array
Rlb VOUTB 0 {range_hi*120 + (1-range_hi)*480}
xrb VREPB VFBB 0 RANGE ENR rail_replica
Rrb vrb VREFB 10k
xcb VDDO 0 CKCB VFBB VREFB EN UPB_ UPBB rail_cmp

* Copy C: VREF from 1 Ohm, VFB's source 5% higher (4.17 kOhm more on 83.3 kOhm)
xac VDD VG VOUTC VREPC 0 rail_array
Rlc VOUTC 0 {range_hi*120 + (1-range_hi)*480}
xrc VREPC VFBRC 0 RANGE ENR rail_replica
Rmc VFBRC VFBC 4.17k
Rrc vrc VREFC 1
xcc VDDO 0 CKCC VFBC VREFC EN UPC UPBC rail_cmp

* Load each UP with three hv inverters and each UPB with two, plus 25 fF of wire
xa1 VDD UPA a1 inv1
xa2 VDD UPA a2 inv1
xa3 VDD UPA a3 inv1
xa4 VDD UPBA a4 inv1
xa5 VDD UPBA a5 inv1
xb1 VDD UPB_ b1 inv1
xb2 VDD UPB_ b2 inv1
xb3 VDD UPB_ b3 inv1
xb4 VDD UPBB b4 inv1
xb5 VDD UPBB b5 inv1
xc1 VDD UPC c1 inv1
xc2 VDD UPC c2 inv1
xc3 VDD UPC c3 inv1
xc4 VDD UPBC c4 inv1
xc5 VDD UPBC c5 inv1
CWUA UPA 0 25f
CWBA UPBA 0 25f
CWUB UPB_ 0 25f
CWBB UPBB 0 25f
CWUC UPC 0 25f
CWBC UPBC 0 25f
.subckt inv1 VDD A Y
XP Y A VDD VDD sg13_hv_pmos w=2u l=0.4u
XN Y A 0 0 sg13_hv_nmos w=1u l=0.45u
C1 Y 0 5f
.ends inv1

.control
save v(vdd) v(vg) v(vrepa) v(vfba) v(vrefb) v(vrb) v(ckca) v(upa) v(upba) v(en) v(upb_) v(upc) i(vdda)

* Find VG for VFB = 1.000 V
echo "cmp: DC sweep of VG"
dc Vg 1.7 2.6 2m
meas dc vgr find v(vg) when v(vfba)=1.0
set vgr_s = $&vgr
alterparam vg0 = $vgr_s
reset
op
let ratio = v(vfba)/v(vrepa)
let vfb_static = v(vfba)
set ratio_s = $&ratio
set vfb_s = $&vfb_static
alterparam vref0 = $vfb_s
reset

* Run decisions alternating with 2 mV at the input, a hold, then EN low
echo "cmp: transient, alternating decisions 65-205 ns, hold to 285 ns, EN low from 290 ns"
tran 0.1n 340n
meas tran vddv find v(vdd) at=1n
let vhv = vddv/2
set vh = $&vhv
meas tran up_en_low_v find v(upa) at=338n
meas tran upb_en_low_v find v(upba) at=338n

* Measure the decision time and the kick at each decision
let tdmax = 0
let kick_fb = 0
let kick_ref = 0
let n = 0
foreach k 4 5 6 7 8 9 10 11
  meas tran tck when v(ckca)=$vh rise=$k
  let tckv = tck
  set tck_s = $&tckv
  meas tran tx when v(upa)=v(upba) td=$tck_s
  meas tran vfbk find v(vfba) at=$tck_s
  meas tran vrpk find v(vrepa) at=$tck_s
  meas tran vrfk find v(vrefb) at=$tck_s
  meas tran vrsk find v(vrb) at=$tck_s
  let td = tx - tck
  if td > tdmax
    let tdmax = td
  end
  let kick_fb = kick_fb + vfbk - $ratio_s*vrpk
  let kick_ref = kick_ref + vrfk - vrsk
  let n = n + 1
end
let t_decide_ns = tdmax*1e9
let kick_vfb_mv = kick_fb/n*1e3
let kick_vref_mv = kick_ref/n*1e3
set t_decide_s = $&t_decide_ns
set kick_vfb_s = $&kick_vfb_mv
set kick_vref_s = $&kick_vref_mv

* Measure the current, toggling every cycle, holding, and with EN low
meas tran iqt avg i(vdda) from=65.05n to=225.05n
meas tran iqh avg i(vdda) from=245.05n to=285.05n
meas tran iqo avg i(vdda) from=320n to=338n
let i_cmp_ua = -iqt*1e6
let i_cmp_hold_ua = -iqh*1e6
let i_cmp_off_ua = -iqo*1e6
set i_cmp_s = $&i_cmp_ua
set i_hold_s = $&i_cmp_hold_ua
set i_off_s = $&i_cmp_off_ua
set up_en_s = $&up_en_low_v
set upb_en_s = $&upb_en_low_v

* Search each copy's threshold on VREF, four decisions a step
* UP after the decision at 65 ns means VREF is above that copy's threshold. Brackets are
* shell variables because every transient opens a new plot.
echo "cmp: threshold search, VREF = VFB -4 to +4 mV, ten steps"
alterparam vstep = 0
reset
let start = $vfb_s - 4m
let stop = $vfb_s + 4m
set low_a = $&start
set low_b = $&start
set low_c = $&start
set high_a = $&stop
set high_b = $&stop
set high_c = $&stop
setplot const
let step = 0
while step < 10
  let mid_a = ($low_a + $high_a)/2
  let mid_b = ($low_b + $high_b)/2
  let mid_c = ($low_c + $high_c)/2
  set mid_a_s = $&mid_a
  set mid_b_s = $&mid_b
  set mid_c_s = $&mid_c
  alter Vra dc = $mid_a_s
  alter Vrb dc = $mid_b_s
  alter Vrc dc = $mid_c_s
  tran 0.1n 70n
  meas tran upav find v(upa) at=69.9n
  meas tran upbv find v(upb_) at=69.9n
  meas tran upcv find v(upc) at=69.9n
  if upav > $vh
    set high_a = $mid_a_s
  else
    set low_a = $mid_a_s
  end
  if upbv > $vh
    set high_b = $mid_b_s
  else
    set low_b = $mid_b_s
  end
  if upcv > $vh
    set high_c = $mid_c_s
  else
    set low_c = $mid_c_s
  end
  setplot const
  let step = step + 1
end

* Refer the thresholds to VOUT (x1.2) against copy A's
let thr_a = ($low_a + $high_a)/2
let thr_b = ($low_b + $high_b)/2
let thr_c = ($low_c + $high_c)/2
let offset_sys_mv = ($vfb_s - thr_a)*1e3
let shift_r10k_mv = (thr_a - thr_b)*1.2e3
let shift_mismatch_mv = (thr_a - thr_c)*1.2e3

echo "vg_ref_v = $vgr_s"
echo "up_en_low_v = $up_en_s"
echo "upb_en_low_v = $upb_en_s"
echo "t_decide_ns = $t_decide_s"
echo "kick_vfb_mv = $kick_vfb_s"
echo "kick_vref_mv = $kick_vref_s"
echo "i_cmp_ua = $i_cmp_s"
echo "i_cmp_hold_ua = $i_hold_s"
echo "i_cmp_off_ua = $i_off_s"
echo "offset_sys_mv = $&offset_sys_mv"
echo "shift_r10k_mv = $&shift_r10k_mv"
echo "shift_mismatch_mv = $&shift_mismatch_mv"
.endc
.end
