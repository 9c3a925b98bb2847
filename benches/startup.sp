startup: from enable to inside the DC band (1.165 to 1.235 V), both ranges
* EN rises at 100 ns (200 ps edge, through 1 kOhm) with the regulator fully off before
* it (VG pulled to VSS, BOOST set, latch forced UP). The load is a resistor for the
* mid-range current at 1.2 V (120 ohm high, 480 ohm low), so it falls to zero with the
* rail. t_settle_us runs from EN to the last exit from the DC band; if the rail is still
* outside the band at the end of the 10 us run, the run prints startup_settled = 0 and
* t_settle_us as the run's length after EN, a lower bound.
.param range_hi=1
.param rload={range_hi > 0.5 ? 120 : 480}
.include benches/stim.inc
.include spice/rail_top.sp
xdut VDD 0 VOUT VREF CLK EN RANGE rail_top
VENS ENS 0 PWL(0 0 100n 0 100.2n {vdd})
REN ENS EN 1k
RLOAD VOUT 0 {rload}
.control
save v(vout) v(xdut.vg)
tran 1n 10.1u
let inband = (v(vout) ge 1.165) & (v(vout) le 1.235)
let n = length(inband)
let idx = vector(n)
let last_out = vecmax((1 - inband)*idx)
let tt_ = time[last_out]
if last_out eq n - 1
  let startup_settled = 0
else
  let startup_settled = 1
end
let t_settle_us = 1e6*(tt_ - 100e-9)
meas tran vout_end avg v(vout) from=9.6u to=10.1u
print t_settle_us startup_settled
.endc
.end
