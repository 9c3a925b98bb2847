range_pg: PG through a RANGE change under load, the new range's extreme load and the blank's end
.param range_hi=1
.param rng_after={range_hi > 0.5 ? 0 : 1}
.param iext={range_hi > 0.5 ? 1.25m : 20m}
.include benches/stim.inc
.include spice/rail_top.sp
xdut VDD 0 VOUT VREF CLK EN RANGE2 PG rail_top

* RANGE changes at 1.7 us, once PG is high; the new range's extreme load follows 1.0 us
* later, and the blank of 128 decisions ends at 4.26 us
* The shared stimulus's RANGE net is left unused, since this RANGE changes under load.
VRNG2 RNG2S 0 PWL(0 {range_hi*vdd} 1.7u {range_hi*vdd} 1.7002u {rng_after*vdd})
RRNG2 RNG2S RANGE2 1k
VENS ENS 0 {vdd}
REN ENS EN 1k
ILOAD VOUT 0 PWL(0 5m 2.7u 5m 2.7002u {iext} 3.0u {iext} 3.0002u 5m 4.6u 5m)
.include benches/preset.inc

* PG into the SoC's logic: one kit buffer input and its wire
XPGL PGL PG VOUT 0 sg13g2_buf_1
CWPG PG 0 10f

* Start the supervisor's logic from reset
* RG high holds it in reset at the operating point, and BOOST, cleared by the presets,
* clears RG in the first nanosecond, so PG qualifies from a known state.
.ic v(xdut.xsup.xls.rg)=1.2


* Keep ngspice's truncation tolerance with the XSPICE bridges, as in the main bench
.option xtrtol=7

.control
* Pick this corner's presets
if $temp < 0
  alterparam cold=1
  reset
end

* Save after the reset, which clears the list
save v(vout) v(vdd) v(range2) v(xdut.vg) v(pg) v(vpre)

echo "range_pg: transient to 4.6 us"
tran 0.5n 4.6u

* Stop if the preset was lost
* ngspice drops the .ic when the operating point fails, so the run is stopped instead of measured.
let vg_start = v(xdut.vg)[0]
let vg_preset = v(vpre)[0]
if abs(vg_start - vg_preset) gt 0.02
  echo "range_pg: preset lost, VG starts at $&vg_start V, not $&vg_preset V"
  quit 1
end

* PG before the edge, and any fall after its first rise
meas tran pg_before min v(pg) from=1.6u to=1.7u
let pg_high = v(pg) gt 0.6
let n = length(time)
let idx = vector(n)
let first_high = vecmin(idx + n*(1 - pg_high))
if first_high lt n
  let pg_rise_us = 1e6*time[first_high]
  let pg_drops = vecmax((1 - pg_high)*(idx gt first_high))
else
  echo "range_pg: PG never rose"
  let pg_rise_us = 1e6*time[n - 1]
  let pg_drops = 1
end

* The rail from the edge on
meas tran vout_min min v(vout) from=1.7u to=4.6u
meas tran vout_max max v(vout) from=1.7u to=4.6u
print pg_before pg_rise_us pg_drops vout_min vout_max
.endc
.end
