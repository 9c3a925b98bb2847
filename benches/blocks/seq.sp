seq: rail_seq phases, BOOST and segment enables
.param range_hi=1
.param tr=200p

* rail_seq's own supply, and a separate one for the loads, so i_seq_ua is the block's
Vdds VDDS 0 {vdd}
Vddl VDDL 0 {vdd}

* clock through 50 Ohm, 100 ps edges
Vclk clks 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
Rclk clks CLK 50

* EN: low 0-100 ns, then high (200 ps edges) through 1 kOhm
Ven ens 0 PWL(0 0 100n 0 {100n+tr} {vdd})
Ren ens EN 1k

* RANGE from the range parameter through 1 kOhm
Vrg rgs 0 {range_hi*vdd}
Rrg rgs RANGE 1k

* UP pattern: value of cycle k from 8 + 20k ns (3 ns after the rise), 200 ps edges
* k <= 12 UP; k = 13 DOWN; 14..20 UP; 21 DOWN; 22..76 UUUDD (D at k = 25,26, 30,31, ...); 77.. UP
Vup ups 0 PWL(0 {vdd}
+ 268n {vdd} {268n+tr} 0  288n 0 {288n+tr} {vdd}
+ 428n {vdd} {428n+tr} 0  448n 0 {448n+tr} {vdd}
+ 508n {vdd} {508n+tr} 0  548n 0 {548n+tr} {vdd}
+ 608n {vdd} {608n+tr} 0  648n 0 {648n+tr} {vdd}
+ 708n {vdd} {708n+tr} 0  748n 0 {748n+tr} {vdd}
+ 808n {vdd} {808n+tr} 0  848n 0 {848n+tr} {vdd}
+ 908n {vdd} {908n+tr} 0  948n 0 {948n+tr} {vdd}
+ 1008n {vdd} {1008n+tr} 0  1048n 0 {1048n+tr} {vdd}
+ 1108n {vdd} {1108n+tr} 0  1148n 0 {1148n+tr} {vdd}
+ 1208n {vdd} {1208n+tr} 0  1248n 0 {1248n+tr} {vdd}
+ 1308n {vdd} {1308n+tr} 0  1348n 0 {1348n+tr} {vdd}
+ 1408n {vdd} {1408n+tr} 0  1448n 0 {1448n+tr} {vdd}
+ 1508n {vdd} {1508n+tr} 0  1548n 0 {1548n+tr} {vdd})
Rup ups UP 1k

Xs VDDS 0 CLK EN RANGE UP CKC P1 P2 BOOST SEG1 SEG2 SEG3 rail_seq

* contract loads: P1, P2, SEG1-3 three hv inverters (Wn 1 / Wp 2 um) each; BOOST two (clamp);
* CKC the gates of Wn 8 + Wp 8 um (rail_cmp). Load outputs float on 1 fF.
.subckt seq_ldinv a vdd vss
Xn y a vss vss sg13_hv_nmos w=1u l=0.45u
Xp y a vdd vdd sg13_hv_pmos w=2u l=0.4u
Cy y vss 1f
.ends seq_ldinv
Xlp1a P1 VDDL 0 seq_ldinv
Xlp1b P1 VDDL 0 seq_ldinv
Xlp1c P1 VDDL 0 seq_ldinv
Xlp2a P2 VDDL 0 seq_ldinv
Xlp2b P2 VDDL 0 seq_ldinv
Xlp2c P2 VDDL 0 seq_ldinv
Xls1a SEG1 VDDL 0 seq_ldinv
Xls1b SEG1 VDDL 0 seq_ldinv
Xls1c SEG1 VDDL 0 seq_ldinv
Xls2a SEG2 VDDL 0 seq_ldinv
Xls2b SEG2 VDDL 0 seq_ldinv
Xls2c SEG2 VDDL 0 seq_ldinv
Xls3a SEG3 VDDL 0 seq_ldinv
Xls3b SEG3 VDDL 0 seq_ldinv
Xls3c SEG3 VDDL 0 seq_ldinv
Xlba BOOST VDDL 0 seq_ldinv
Xlbb BOOST VDDL 0 seq_ldinv
* CKC into rail_cmp: gates of Wn 8 um + Wp 8 um (drains on a 1 fF node)
Xlcn ckl CKC 0 0 sg13_hv_nmos w=8u l=0.45u
Xlcp ckl CKC VDDL VDDL sg13_hv_pmos w=8u l=0.4u
Clc ckl 0 1f

.control
save v(CLK) v(CKC) v(P1) v(P2) v(BOOST) v(EN) v(UP) v(RANGE) v(SEG1) v(SEG2) v(SEG3) i(Vdds) v(VDDS)
tran 10p 1780n 0 20p
let vh = mean(v(VDDS))/2
* ---- P1/P2 overlap at every swap (both above VDD/2) ----
* CLK rise n: P1 rises, P2 falls. CLK fall n: P2 rises, P1 falls.
let ovmin = 1
let ovmax = -1
let nsw = 0
let n = 1
while n <= 88
  meas tran tr1 when v(P1)=vh rise=$&n
  meas tran tf2 when v(P2)=vh fall=$&n
  meas tran tr2 when v(P2)=vh rise=$&n
  meas tran tf1 when v(P1)=vh fall=$&n
  let oa = (tf2 - tr1)*1e9
  let ob = (tf1 - tr2)*1e9
  if oa < ovmin
    let ovmin = oa
  end
  if ob < ovmin
    let ovmin = ob
  end
  if oa > ovmax
    let ovmax = oa
  end
  if ob > ovmax
    let ovmax = ob
  end
  let nsw = nsw + 2
  let n = n + 1
end
* ---- gap: total time with both phases below VDD/2 (from 20 ns) ----
let both_low = (v(P1) lt vh) and (v(P2) lt vh)
let gapv = integ(both_low)
meas tran gap0 find gapv at=20n
meas tran gap1 find gapv at=1775n
let gap_ns = (gap1 - gap0)*1e9
* ---- BOOST checks ----
meas tran b_enlow find v(BOOST) at=95n
meas tran b_8up find v(BOOST) at=273n
meas tran b_clr find v(BOOST) at=285n
meas tran b_clrmax max v(BOOST) from=285n to=1690n
meas tran b_set find v(BOOST) at=1705n
let boost_after_en = (b_enlow gt vh) and (b_8up gt vh)
let boost_cleared = b_clr lt vh
let boost_stays_clear_7 = b_clrmax lt vh
let boost_set_8 = b_set gt vh
* ---- segment enables: EN low, and clear / boost states ----
meas tran s1_off find v(SEG1) at=95n
meas tran s2_off find v(SEG2) at=95n
meas tran s3_off find v(SEG3) at=95n
meas tran s1_on find v(SEG1) at=1000n
meas tran s2_clr find v(SEG2) at=1000n
meas tran s3_clr find v(SEG3) at=1000n
meas tran s2_bst find v(SEG2) at=200n
meas tran s3_bst find v(SEG3) at=200n
let seg_ok = (s1_off lt vh) and (s2_off lt vh) and (s3_off lt vh) and (s1_on gt vh) and (s3_clr lt vh) and (s2_bst gt vh) and (s3_bst gt vh)
* SEG2 in the clear state follows RANGE
meas tran rng find v(RANGE) at=1000n
let seg2_follows_range = (s2_clr gt vh) eq (rng gt vh)
* ---- supply current of rail_seq over 50 cycles of the steady UUUDD window ----
meas tran iavg avg i(Vdds) from=505n to=1505n
let i_seq_ua = -iavg*1e6
* ---- CLK to CKC delay (rise, at cycle 40) ----
meas tran tck1 when v(CLK)=vh rise=40
meas tran tck2 when v(CKC)=vh rise=40
meas tran tcf1 when v(CLK)=vh fall=40
meas tran tcf2 when v(CKC)=vh fall=40
let t_ckc_ns = (tck2 - tck1)*1e9
let t_ckc_fall_ns = (tcf2 - tcf1)*1e9
echo "overlap_min_ns = $&ovmin"
echo "overlap_max_ns = $&ovmax"
echo "swaps_measured = $&nsw"
echo "gap_ns = $&gap_ns"
echo "boost_after_en = $&boost_after_en"
echo "boost_cleared = $&boost_cleared"
echo "boost_stays_clear_7 = $&boost_stays_clear_7"
echo "boost_set_8 = $&boost_set_8"
echo "seg_ok = $&seg_ok"
echo "seg2_follows_range = $&seg2_follows_range"
echo "i_seq_ua = $&i_seq_ua"
echo "t_ckc_ns = $&t_ckc_ns"
echo "t_ckc_fall_ns = $&t_ckc_fall_ns"
.endc
.end
