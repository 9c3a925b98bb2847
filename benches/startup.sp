startup: from enable to inside the DC band (1.165 to 1.235 V), both ranges
* EN rises at 100 ns (200 ps edge, through 1 kOhm) with the regulator fully off before
* it (VG pulled to VSS, BOOST set, latch forced UP). The load is a resistor for the
* mid-range current at 1.2 V (120 ohm high, 480 ohm low), so it falls to zero with the
* rail. t_settle_us runs from EN to the last exit from the DC band. If the last exit lies
* less than 0.5 us before the end of the 10 us run, the run prints only startup_settled = 0
* and no t_settle_us, so the row has no figure and fails (a start-up between 9.5 and the
* specification's 15 us is then reported as a miss, never as a pass).
.param range_hi=1
.param rload={range_hi > 0.5 ? 120 : 480}
.include benches/stim.inc
.include spice/rail_top.sp
xdut VDD 0 VOUT VREF CLK EN RANGE rail_top
VENS ENS 0 PWL(0 0 100n 0 100.2n {vdd})
REN ENS EN 1k
RLOAD VOUT 0 {rload}
.control
save v(vout) v(xdut.vg) v(xdut.xcore.vin) v(xdut.xcore.boost) v(xdut.xcore.up)
tran 1n 10.1u
* waveforms for the datasheet's plots (make plots), in the run's folder
write startup.raw v(vout) v(xdut.vg) v(xdut.xcore.vin) v(xdut.xcore.boost) v(xdut.xcore.up)
let inband = (v(vout) ge 1.165) & (v(vout) le 1.235)
let n = length(inband)
let idx = vector(n)
let last_out = vecmax((1 - inband)*idx)
let tt_ = time[last_out]
meas tran vout_end avg v(vout) from=9.6u to=10.1u
* settled: the last exit lies at least 0.5 us before the run's end
if tt_ le 9.6e-6
  let startup_settled = 1
  let t_settle_us = 1e6*(tt_ - 100e-9)
  print t_settle_us startup_settled
else
  let startup_settled = 0
  print startup_settled
end
.endc
.end
