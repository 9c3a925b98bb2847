range: a RANGE change under load, then the new range's extreme load
* After the second review of the plan (case 3). The loop settles in the range that
* range_hi names at 5 mA (the load both ranges share); at 1.0 us RANGE changes to the
* other range (200 ps edge, through 1 kOhm); the datasheet's settling time after a RANGE
* change, t_range = 1.0 us, later the load steps to the new range's extreme (20 mA into
* high, 1.25 mA into low) for 300 ns, then back to 5 mA for 300 ns. vout_min and vout_max
* are the rail's extremes from the RANGE change to the end.
.param range_hi=1
.param rng_after={range_hi > 0.5 ? 0 : 1}
.param iext={range_hi > 0.5 ? 1.25m : 20m}
.include benches/stim.inc
.include spice/rail_top.sp
xdut VDD 0 VOUT VREF CLK EN RANGE2 rail_top
* RANGE here changes under load: the shared stimulus's RANGE net is left unused.
VRNG2 RNG2S 0 PWL(0 {range_hi*vdd} 1.0u {range_hi*vdd} 1.0002u {rng_after*vdd})
RRNG2 RNG2S RANGE2 1k
VENS ENS 0 {vdd}
REN ENS EN 1k
ILOAD VOUT 0 PWL(0 5m 2.0u 5m 2.0002u {iext} 2.3u {iext} 2.3002u 5m 2.6u 5m)
.ic v(xdut.vg)=1.85
.control
save v(vout) v(xdut.vg)
tran 0.5n 2.6u
* The run must start from its preset: if the operating point failed, ngspice's transient
* fallback drops the .ic, and the run prints no figure (a failed run, never a wrong one).
let vg_start = v(xdut.vg)[0]
if abs(vg_start - 1.85) gt 0.02
  echo "preset lost: VG starts at $&vg_start V, not 1.85 V"
  quit 1
end
meas tran vout_min min v(vout) from=1.0u to=2.6u
meas tran vout_max max v(vout) from=1.0u to=2.6u
meas tran vout_before avg v(vout) from=0.6u to=1.0u
print vout_min vout_max vout_before
.endc
.end
