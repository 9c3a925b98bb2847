startup: from enable to inside the DC band, both ranges
.param range_hi=1
.param rload={range_hi > 0.5 ? 120 : 480}
.include benches/stim.inc
.include spice/rail_reg.sp
xdut VDD 0 VOUT VREF CLK EN RANGE rail_reg

* Enable at 100 ns from a fully-off regulator
VENS ENS 0 PWL(0 0 100n 0 100.2n {vdd})
REN ENS EN 1k

* Load the rail with the mid-range current at 1.2 V
* A resistor, so the load falls with the rail during start-up.
RLOAD VOUT 0 {rload}

.control
save v(vout) v(xdut.vg) v(xdut.xcore.vin) v(xdut.xcore.boost) v(xdut.xcore.up)

* Run until the rail has stayed in the DC band for 1 us, or to 9.1 us
* The run pauses every 0.25 us to look for the last exit, so fast corners end early.
echo "startup: transient to at most 9.1 us"
let t_check = 1.0e-6
stop when time > $&t_check
tran 1n 9.1u
let settled_for = 0
while settled_for lt 1.0e-6
  let n = length(time)
  let t_now = time[n - 1]
  if t_now ge 9.09e-6
    break
  end
  let inband = (v(vout) ge 1.165) & (v(vout) le 1.235)
  let idx = vector(n)
  let last_out = vecmax((1 - inband)*idx)
  let settled_for = t_now - time[last_out]
  if settled_for lt 1.0e-6
    let t_check = t_now + 0.25e-6
    delete all
    stop when time > $&t_check
    echo "startup: at $&t_now s, in band for $&settled_for s"
    resume
  end
end
write startup.raw v(vout) v(xdut.vg) v(xdut.xcore.vin) v(xdut.xcore.boost) v(xdut.xcore.up)

* Find the last exit from the DC band
let n = length(time)
let t_end = time[n - 1]
let inband = (v(vout) ge 1.165) & (v(vout) le 1.235)
let idx = vector(n)
let last_out = vecmax((1 - inband)*idx)
let t_last = time[last_out]

* Report only a start-up followed by 1 us in the band
* A later last exit prints no t_settle_us, so the row fails rather than passes.
if t_end - t_last ge 1.0e-6
  let startup_settled = 1
  let t_settle_us = 1e6*(t_last - 100e-9)
  print t_settle_us startup_settled
else
  let startup_settled = 0
  print startup_settled
end
.endc
.end
