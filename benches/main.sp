main: enable, start-up and high-range load steps of the whole circuit
.param range_hi=1
.include benches/stim.inc
.include spice/rail_top.sp
xdut VDD 0 VOUT VREF CLK EN RANGE PG rail_top
* Enable at 100 ns
VENS ENS 0 PWL(0 0 100n 0 100.2n {vdd})
REN ENS EN 1k

* Step 5 to 20 mA and back twice, from 9 us
* The steps start after the slowest start-up that the startup bench accepts (7.6 us)
* and PG's 64 cycles of qualification.
RLOAD VOUT 0 240
ISTEP VOUT 0 PWL(0 0 9.0u 0 9.0002u 15m 9.3u 15m 9.3002u 0 9.6u 0 9.6002u 15m
+ 9.9u 15m 9.9002u 0 10.2u 0)

* PG into the SoC's logic: one kit buffer input and its wire
XPGL PGL PG VOUT 0 sg13g2_buf_1
CWPG PG 0 10f
.include build/stress.inc

* Keep ngspice's truncation tolerance with the XSPICE bridges
* With any A device ngspice lowers trtol from 7 to 1, which doubles the time points here.
* The bridges and the logic integrate nothing, so the analog parts keep the tolerance
* that the other benches run at.
.option xtrtol=7

.control
save v(vout) v(vdd) v(en) v(range) v(xdut.vg) v(pg)
echo "main: transient to 10.2 us"
tran 0.5n 10.2u

* Keep the waveforms for tools/stress.py
write stress.raw

* Measure the largest deviation once started
meas tran vout_max_m max v(vout) from=7.6u to=10.2u
meas tran vout_min_m min v(vout) from=7.6u to=10.2u
let dev_hi = 1000*(vout_max_m - 1.2)
let dev_lo = 1000*(1.2 - vout_min_m)
if dev_hi gt dev_lo
  let vout_dev_mv = dev_hi
else
  let vout_dev_mv = dev_lo
end
print vout_dev_mv

* Find PG's first rise, and any fall after it or a low level at the first step
let pg_high = v(pg) gt 0.6
let n = length(time)
let idx = vector(n)
let first_high = vecmin(idx + n*(1 - pg_high))
if first_high lt n
  let pg_rise_us = 1e6*(time[first_high] - 100e-9)
  meas tran pg_at_steps find v(pg) at=9.0u
  let pg_drops = vecmax((1 - pg_high)*(idx gt first_high)) + (pg_at_steps lt 0.6)
  print pg_rise_us pg_drops
else
  echo "main: PG never rose"
end
.endc
.end
