supervisor: level shifters with the logic as transistors
.param vout0=1.2
.param tr=200p

* Use the Sparse solver and a tighter relative tolerance
* With KLU, or at the default tolerance, the time step stalled shortly after a clock edge
* at random corners, with trouble reported on VOUT, once the kit's cells were loads.
.option sparse reltol=1e-4

* Supplies
* The event-driven view is run in the main bench: beside the transistors here, ngspice
* stopped at a clock edge.
Vdd VDD 0 {vdd}
Vouts VOUTS 0 {vout0}
Rout VOUTS VOUT 10
Cout VOUT 0 100p

* Clock through 50 Ohm with 100 ps edges, stopped high at 3.405 us
* Two sources in series: 170 pulses, then a level that holds CLK high.
VCKA CLKS CK1 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n 170)
VCKH CK1 0 PWL(0 0 3.405u 0 {3.405u+100p} {vdd})
Rclk CLKS CLK 50

* Load CLK with rail_seq's input stage and the pad wire
XLCN LCK CLK 0 0 sg13_hv_nmos w=1u l=0.45u
XLCP LCK CLK VDD VDD sg13_hv_pmos w=2u l=0.4u
CLCK LCK 0 2f
CWCLK CLK 0 30f

* Decisions 3 ns after each clock rise
* Stream A (runs of 2 and 3) qualifies PG up to 2.2 us. Stream B (runs of 1, 2 and 3)
* follows up to the clock stop, and both are low at each change-over. UPB is VDD less
* the UP pulses of both streams, which are sources in series.
VUPH UPBS U1 {vdd}
VPA U1 U2 PULSE(0 {-vdd} 8n {tr} {tr} {40n-tr} 100n 22)
VPB1 U2 U3 PULSE(0 {-vdd} {2.2u+8n} {tr} {tr} {20n-tr} 240n 5)
VPB2 U3 U4 PULSE(0 {-vdd} {2.2u+68n} {tr} {tr} {60n-tr} 240n 5)
VPB3 U4 0 PULSE(0 {-vdd} {2.2u+148n} {tr} {tr} {40n-tr} 240n 5)
Rup UPBS UPB 1k

* BOOST holds the logic in reset until 0.3 us
Vbst BSTS 0 PWL(0 {vdd} 300n {vdd} {300n+tr} 0)
Rbst BSTS BOOST 1k
CWBST BOOST 0 25f
CWUPB UPB 0 25f

* EN and RANGE held high through 1 kOhm
Vens ENS 0 {vdd}
Ren ENS EN 1k
Vrng RNGA 0 {vdd}
Rrng RNGA RANGE 1k

* Transistor view
xls VOUT 0 CLK UPB BOOST EN RANGE CKS UPS RSTB CKOK RNGS rail_ls
xctl VOUT 0 CKS UPS RSTB CKOK RNGS PG rail_ctrl
CWCKS CKS 0 10f
CWUPS UPS 0 10f
CWRSTB RSTB 0 10f
CWCKOK CKOK 0 5f
CWRNGS RNGS 0 5f
CLPG PG 0 50f

.control
save v(CLK) v(UPB) v(BOOST) v(CKS) v(UPS) v(RSTB) v(CKOK) v(PG) v(VOUT) i(Vouts)
echo "supervisor: transient to 4.6 us, clock stopped high at 3.405 us"
tran 20p 4.6u 0 0.5n

meas tran vdd_v find v(CLK) at=9n
meas tran vout_v avg v(VOUT) from=0.6u to=1.6u
let vh = vdd_v/2
let vo = vout_v/2

* Count the cycles from the reset's release to PG
meas tran t_release when v(RSTB)=vo rise=1
meas tran t_pg when v(PG)=vo rise=1
let pg_cycles = (t_pg - t_release)/20n

* Check that PG holds through stream B
meas tran pg_min_b min v(PG) from=2.2u to=3.405u

* Measure PG's fall after the clock stops
meas tran t_stop when v(CLK)=vh rise=last from=3.3u to=4.5u
meas tran t_pg_off when v(PG)=vo fall=1 from=3.3u
let t_pg_fall_ns = (t_pg_off - t_stop)*1e9

* Measure the VOUT current in both streams
meas tran iq avg i(Vouts) from=0.6u to=1.6u
meas tran ir avg i(Vouts) from=2.2u to=3.16u
let i_supervisor_qualify_ua = -iq*1e6
let i_supervisor_ua = -ir*1e6

echo "pg_cycles = $&pg_cycles"
echo "pg_min_run_v = $&pg_min_b"
echo "t_pg_fall_ns = $&t_pg_fall_ns"
echo "i_supervisor_qualify_ua = $&i_supervisor_qualify_ua"
echo "i_supervisor_ua = $&i_supervisor_ua"
.endc
.end
