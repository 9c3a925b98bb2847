ls: supervisor level shifters, reset filter and clock detector
.param vout0=1.2
.param tr=200p

* Use the Sparse solver and a tighter relative tolerance
* With KLU, or at the default tolerance, the time step stalled shortly after a clock edge
* at random corners, with trouble reported on VOUT, once the kit's cells were loads.
.option sparse reltol=1e-4

* Supplies
* i_vout_ua is the block's own current, including what it takes to charge the logic's
* inputs. The rail's capacitance stands for the logic that it feeds.
Vdd VDD 0 {vdd}
Vouts VOUTS 0 {vout0}
Rout VOUTS VOUT 10
Cout VOUT 0 100p

* Clock through 50 Ohm with 100 ps edges
* Three sources in series: 100 pulses, a level that holds CLK high from 2.005 us to
* 3.515 us, then 50 more pulses, the last falling at 4.515 us.
VCKA CLKS CK1 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n 100)
VCKH CK1 CK2 PWL(0 0 2.005u 0 {2.005u+100p} {vdd} 3.515u {vdd} {3.515u+100p} 0)
VCKB CK2 0 PULSE(0 {vdd} 3.525u 100p 100p 9.9n 20n 50)
Rclk CLKS CLK 50

* Load CLK with rail_seq's input stage and the pad wire
XLCN LCK CLK 0 0 sg13_hv_nmos w=1u l=0.45u
XLCP LCK CLK VDD VDD sg13_hv_pmos w=2u l=0.4u
CLCK LCK 0 2f
CWCLK CLK 0 30f

* Decisions 3 ns after each clock rise, reversing after 1, 2 or 3 cycles
Vup UPBS 0 PWL(0 0
+ 48n 0 {48n+tr} {vdd} 68n {vdd} {68n+tr} 0 128n 0 {128n+tr} {vdd} 168n {vdd} {168n+tr} 0
+ 188n 0 {188n+tr} {vdd} 248n {vdd} {248n+tr} 0 288n 0 {288n+tr} {vdd} 308n {vdd} {308n+tr} 0
+ 1008n 0 {1008n+tr} {vdd} 1028n {vdd} {1028n+tr} 0 1088n 0 {1088n+tr} {vdd} 1128n {vdd} {1128n+tr} 0
+ 1148n 0 {1148n+tr} {vdd} 1208n {vdd} {1208n+tr} 0 1248n 0 {1248n+tr} {vdd} 1268n {vdd} {1268n+tr} 0
+ 1328n 0 {1328n+tr} {vdd} 1368n {vdd} {1368n+tr} 0 1388n 0 {1388n+tr} {vdd} 1448n {vdd} {1448n+tr} 0
+ 1488n 0 {1488n+tr} {vdd} 1508n {vdd} {1508n+tr} 0 1568n 0 {1568n+tr} {vdd} 1608n {vdd} {1608n+tr} 0
+ 1628n 0 {1628n+tr} {vdd} 1688n {vdd} {1688n+tr} 0 1728n 0 {1728n+tr} {vdd} 1748n {vdd} {1748n+tr} 0
+ 1808n 0 {1808n+tr} {vdd} 1848n {vdd} {1848n+tr} 0 1868n 0 {1868n+tr} {vdd} 1928n {vdd} {1928n+tr} 0)
Rup UPBS UPB 1k

* BOOST high until 0.5 us, as after enable; from 0.701 us to 0.9 us, set by EN low; for
* 180 ns from 2.6 us, as after a load step; and from 4.0 us to the end, as with EN low.
* rail_seq sets BOOST 1 ns after EN falls and clears it on a clocked DOWN.
Vbst BSTS 0 PWL(0 {vdd} 500n {vdd} {500n+tr} 0 701n 0 {701n+tr} {vdd} 900n {vdd} {900n+tr} 0
+ 2.6u 0 {2.6u+tr} {vdd} 2.78u {vdd} {2.78u+tr} 0 4.0u 0 {4.0u+tr} {vdd})
Rbst BSTS BOOST 1k
CWBST BOOST 0 25f

* EN low for 100 ns from 0.7 us
Ven ENS 0 PWL(0 {vdd} 700n {vdd} {700n+tr} 0 800n 0 {800n+tr} {vdd})
Ren ENS EN 1k
CWEN EN 0 30f

* RANGE falls at 1.503 us and rises at 1.663 us, 2 ns before CLK rises
Vrng RNGA 0 PWL(0 {vdd} 1.503u {vdd} {1.503u+tr} 0 1.663u 0 {1.663u+tr} {vdd})
Rrng RNGA RANGE 1k
CWRNG RANGE 0 30f

xdut VOUT 0 CLK UPB BOOST EN RANGE CKS UPS RSTB CKOK RNGS rail_ls

* Wire from rail_cmp and the clamp's inputs on UPB, as in the core
CWUPB UPB 0 25f

* Next stages: the logic's input pins on each output, with estimated wire
* The pins are the kit's Liberty capacitances (typical, 1.2 V) of the cells that each
* output drives: two flip-flop clocks, the latch's gate and two clock gates on CKS, the
* latch's input and an XOR on UPS, six resets and an AND on RSTB, an AND on CKOK, an XOR
* and a MUX on RNGS. Capacitors stand in for the cells, whose internal edges made each
* run seven times dearer. CKS and UPS reach them through 0 V sources, which read the
* charge that they take.
Vmcks CKS CKSL 0
Vmups UPS UPSL 0
CPCK CKSL 0 12.9f
CPUP UPSL 0 7.9f
CPRS RSTB 0 30.9f
CPOK CKOK 0 2.5f
CPRG RNGS 0 8.6f
CWCKS CKSL 0 10f
CWUPS UPSL 0 10f
CWRSTB RSTB 0 10f
CWCKOK CKOK 0 5f
CWRNGS RNGS 0 5f

.control
save v(CLK) v(CKS) v(UPB) v(UPS) v(BOOST) v(EN) v(RSTB) v(CKOK) v(VOUT) v(RANGE) v(RNGS) i(Vouts) i(Vmcks) i(Vmups) v(xdut.DA) v(xdut.DB)
echo "ls: transient to 6.5 us, clock stopped high at 2 us and low at 4.5 us"
tran 20p 6.5u 0 0.5n

meas tran vdd_v find v(CLK) at=9n
meas tran vout_v avg v(VOUT) from=1u to=2u
let vh = vdd_v/2
let vo = vout_v/2

* Find the last clock edge before each stop
meas tran t_stop_high when v(CLK)=vh rise=last from=1.9u to=3.4u
meas tran t_stop_low when v(CLK)=vh fall=last from=4.4u to=5.9u

* Measure the trip time after each stop
meas tran t_trip_high when v(CKOK)=vo fall=1 from=2u
meas tran t_trip_low when v(CKOK)=vo fall=1 from=4.5u
let t_ckok_high_ns = (t_trip_high - t_stop_high)*1e9
let t_ckok_low_ns = (t_trip_low - t_stop_low)*1e9

* Check CKOK while the clock runs, and after the restart
meas tran ckok_min1 min v(CKOK) from=0.2u to=2.005u
meas tran ckok_min2 min v(CKOK) from=3.7u to=4.515u
let ckok_min_run_v = min(ckok_min1, ckok_min2)
meas tran t_recover when v(CKOK)=vo rise=1 from=3.51u
let t_ckok_recover_ns = (t_recover - 3.515u)*1e9

* Measure the delays at cycle 60
meas tran tclk_fall when v(CLK)=vh fall=60
meas tran tcks_rise when v(CKS)=vo rise=60
meas tran tclk_rise when v(CLK)=vh rise=60
meas tran tcks_fall when v(CKS)=vo fall=60
let delay_cks_ns = (tcks_rise - tclk_fall)*1e9
let delay_cks_fall_ns = (tcks_fall - tclk_rise)*1e9
meas tran tupb when v(UPB)=vh rise=1 from=1u
meas tran tups when v(UPS)=vo fall=1 from=1u
let delay_ups_ns = (tups - tupb)*1e9
meas tran tbst when v(BOOST)=vh fall=1
meas tran trstb when v(RSTB)=vo rise=1
let delay_rstb_ns = (trstb - tbst)*1e9

* Check that a short BOOST leaves the reset off, and time the reset filter
meas tran rstb_min_short min v(RSTB) from=2.6u to=3.0u
let rstb_short_v = rstb_min_short
meas tran trst when v(RSTB)=vo fall=1 from=4.0u
let t_filter_us = (trst - 4.0u)*1e6

* Time the reset from EN falling, and its release as EN rises
meas tran ten when v(EN)=vh fall=1 from=0.6u
meas tran tenr when v(RSTB)=vo fall=1 from=0.6u
let t_en_reset_ns = (tenr - ten)*1e9
meas tran tenu when v(EN)=vh rise=1 from=0.75u
meas tran trstu when v(RSTB)=vo rise=1 from=0.75u
let t_en_release_ns = (trstu - tenu)*1e9

* Time RNGS against the logic's clock: the capturing rising edge of CKS, the RNGS edge
* and the next falling edge of CKS, for RANGE falling and rising
meas tran tcr1 when v(CKS)=vo rise=1 from=1.503u
meas tran trn1 when v(RNGS)=vo fall=1 from=1.5u
meas tran tcf1 when v(CKS)=vo fall=1 from=$&trn1
meas tran tcr2 when v(CKS)=vo rise=1 from=1.663u
meas tran trn2 when v(RNGS)=vo rise=1 from=1.66u
meas tran tcf2 when v(CKS)=vo fall=1 from=$&trn2
let t_range_delay_ns = max(trn1 - tcr1, trn2 - tcr2)*1e9
let t_range_margin_ns = min(tcf1 - trn1, tcf2 - trn2)*1e9

* Measure the VOUT current while the clock runs
meas tran iv avg i(Vouts) from=1u to=2u
let i_vout_ua = -iv*1e6

* Take out the charge that the next stages' inputs draw
let iload = i(Vmcks)*(i(Vmcks) gt 0) + i(Vmups)*(i(Vmups) gt 0)
meas tran il avg iload from=1u to=2u
let i_load_ua = il*1e6
let i_vout_own_ua = i_vout_ua - i_load_ua

echo "t_ckok_high_ns = $&t_ckok_high_ns"
echo "t_ckok_low_ns = $&t_ckok_low_ns"
echo "ckok_min_run_v = $&ckok_min_run_v"
echo "t_ckok_recover_ns = $&t_ckok_recover_ns"
echo "delay_cks_ns = $&delay_cks_ns"
echo "delay_cks_fall_ns = $&delay_cks_fall_ns"
echo "delay_ups_ns = $&delay_ups_ns"
echo "delay_rstb_ns = $&delay_rstb_ns"
echo "rstb_short_v = $&rstb_short_v"
echo "t_filter_us = $&t_filter_us"
echo "t_en_reset_ns = $&t_en_reset_ns"
echo "t_en_release_ns = $&t_en_release_ns"
echo "t_range_delay_ns = $&t_range_delay_ns"
echo "t_range_margin_ns = $&t_range_margin_ns"
echo "i_vout_ua = $&i_vout_ua"
echo "i_load_ua = $&i_load_ua"
echo "i_vout_own_ua = $&i_vout_own_ua"
.endc
.end
