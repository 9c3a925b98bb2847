step: load steps between a quarter of peak and peak, 200 ps edges, 300 ns per level
* High range 5 -> 20 -> 5 -> 20 -> 5 mA, low range 1.25 -> 5 -> 1.25 -> 5 -> 1.25 mA, from a
* PWL current sink with no added capacitance. Starts from presets (R10): the loop settles
* at the mid-range load (10 / 2.5 mA) until 1.5 us, where the mean is taken over the last
* 0.5 us; the steps follow. vout_min and vout_max are the rail's extremes through the
* steps. After the second review of the plan (case 2), the extremes are also shifted to
* the DC band's edges, as a part with the largest allowed DC error would show them:
* vout_min_band = vout_min - (mean - 1.165 V), vout_max_band = vout_max + (1.235 V - mean).
.param range_hi=1
.param imid={range_hi > 0.5 ? 10m : 2.5m}
.param ilo={range_hi > 0.5 ? 5m : 1.25m}
.param ihi={range_hi > 0.5 ? 20m : 5m}
.include benches/stim.inc
.include spice/rail_top.sp
xdut VDD 0 VOUT VREF CLK EN RANGE rail_top
VENS ENS 0 {vdd}
REN ENS EN 1k
ILOAD VOUT 0 PWL(0 {imid} 1.5u {imid} 1.5002u {ilo} 1.8u {ilo} 1.8002u {ihi}
+ 2.1u {ihi} 2.1002u {ilo} 2.4u {ilo} 2.4002u {ihi} 2.7u {ihi} 2.7002u {ilo} 3u {ilo})
.ic v(xdut.vg)=1.85
.control
save v(vout) v(xdut.vg)
tran 0.5n 3u
* The run must start from its preset: if the operating point failed, ngspice's transient
* fallback drops the .ic, and the run prints no figure (a failed run, never a wrong one).
let vg_start = v(xdut.vg)[0]
if abs(vg_start - 1.85) gt 0.02
  echo "preset lost: VG starts at $&vg_start V, not 1.85 V"
  quit 1
end
* waveforms for the datasheet's plots (make plots), in the run's folder
write step.raw v(vout) v(xdut.vg)
meas tran vout_mid_mean avg v(vout) from=1u to=1.5u
meas tran vout_min min v(vout) from=1.5u to=3u
meas tran vout_max max v(vout) from=1.5u to=3u
let vout_min_band = vout_min - (vout_mid_mean - 1.165)
let vout_max_band = vout_max + (1.235 - vout_mid_mean)
print vout_mid_mean vout_min_band vout_max_band
.endc
.end
