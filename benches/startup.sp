startup: from enable to inside the DC band, both ranges
.param range_hi=1
.param rload={range_hi > 0.5 ? 120 : 480}
.include benches/stim.inc
.include spice/rail_top.sp
xdut VDD 0 VOUT VREF CLK EN RANGE rail_top

* Enable at 100 ns from a fully-off regulator
VENS ENS 0 PWL(0 0 100n 0 100.2n {vdd})
REN ENS EN 1k

* Load the rail with the mid-range current at 1.2 V
* A resistor, so the load falls with the rail during start-up.
RLOAD VOUT 0 {rload}

.control
save v(vout) v(xdut.vg) v(xdut.xcore.vin) v(xdut.xcore.boost) v(xdut.xcore.up)
echo "startup: transient to 8.1 us"
tran 1n 8.1u
write startup.raw v(vout) v(xdut.vg) v(xdut.xcore.vin) v(xdut.xcore.boost) v(xdut.xcore.up)

* Find the last exit from the DC band
let inband = (v(vout) ge 1.165) & (v(vout) le 1.235)
let n = length(inband)
let idx = vector(n)
let last_out = vecmax((1 - inband)*idx)
let t_last = time[last_out]
meas tran vout_end avg v(vout) from=7.6u to=8.1u

* Report only a start-up that ends 0.5 us before the run does
* A later last exit prints no t_settle_us, so the row fails rather than passes.
if t_last le 7.6e-6
  let startup_settled = 1
  let t_settle_us = 1e6*(t_last - 100e-9)
  print t_settle_us startup_settled
else
  let startup_settled = 0
  print startup_settled
end
.endc
.end
