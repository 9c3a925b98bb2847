main: enable, start-up and high-range load steps of the whole circuit
.param range_hi=1
.include benches/stim.inc
.include spice/rail_top.sp
xdut VDD 0 VOUT VREF CLK EN RANGE rail_top
* Enable at 100 ns
VENS ENS 0 PWL(0 0 100n 0 100.2n {vdd})
REN ENS EN 1k

* Step 5 to 20 mA and back twice, from 8 us
* The steps start right after the slowest start-up that the startup bench accepts (7.6 us).
RLOAD VOUT 0 240
ISTEP VOUT 0 PWL(0 0 8.0u 0 8.0002u 15m 8.3u 15m 8.3002u 0 8.6u 0 8.6002u 15m
+ 8.9u 15m 8.9002u 0 9.2u 0)
.include build/stress.inc

.control
save v(vout) v(vdd) v(en) v(range) v(xdut.vg)
echo "main: transient to 9.2 us"
tran 0.5n 9.2u

* Keep the waveforms for tools/stress.py
write stress.raw

* Measure the largest deviation once started
meas tran vout_max_m max v(vout) from=7.6u to=9.2u
meas tran vout_min_m min v(vout) from=7.6u to=9.2u
let dev_hi = 1000*(vout_max_m - 1.2)
let dev_lo = 1000*(1.2 - vout_min_m)
if dev_hi gt dev_lo
  let vout_dev_mv = dev_hi
else
  let vout_dev_mv = dev_lo
end
print vout_dev_mv
.endc
.end
