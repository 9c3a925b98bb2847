step: load steps between a quarter of peak and peak, 200 ps edges, 300 ns per level
.param range_hi=1
.param imid={range_hi > 0.5 ? 10m : 2.5m}
.param ilo={range_hi > 0.5 ? 5m : 1.25m}
.param ihi={range_hi > 0.5 ? 20m : 5m}
.include benches/stim.inc
.include spice/rail_reg.sp
xdut VDD 0 VOUT VREF CLK EN RANGE rail_reg
VENS ENS 0 {vdd}
REN ENS EN 1k
ILOAD VOUT 0 PWL(0 {imid} 1.1u {imid} 1.1002u {ilo} 1.4u {ilo} 1.4002u {ihi}
+ 1.7u {ihi} 1.7002u {ilo} 2.0u {ilo} 2.0002u {ihi} 2.3u {ihi} 2.3002u {ilo} 2.6u {ilo})
.include benches/preset.inc

.control
* Pick this corner's presets
if $temp < 0
  alterparam cold=1
  reset
end

* Save after the reset, which clears the list
save v(vout) v(xdut.vg) v(xdut.xcore.up) v(xdut.xcore.boost) v(vpre)

echo "step: transient to 2.6 us"
tran 0.5n 2.6u

* Stop if the preset was lost
* ngspice drops the .ic when the operating point fails, so the run is stopped instead of measured.
let vg_start = v(xdut.vg)[0]
let vg_preset = v(vpre)[0]
if abs(vg_start - vg_preset) gt 0.02
  echo "step: preset lost, VG starts at $&vg_start V, not $&vg_preset V"
  quit 1
end

* Check BOOST at t = 0 and the lock
let boost_t0 = v(xdut.xcore.boost)[0] gt 0.8
meas tran t_lock when v(xdut.xcore.up)=0.8 cross=2
let t_lock_us = 1e6*t_lock

* Keep the waveforms for the datasheet's plots
write step.raw v(vout) v(xdut.vg)

* Measure the mean, then the extremes through the steps
* The band figures shift the extremes to the DC band's edges, as a part with the largest
* allowed DC error would show them.
meas tran vout_mid_mean avg v(vout) from=0.6u to=1.1u
meas tran vout_min min v(vout) from=1.1u to=2.6u
meas tran vout_max max v(vout) from=1.1u to=2.6u
let vout_min_band = vout_min - (vout_mid_mean - 1.165)
let vout_max_band = vout_max + (1.235 - vout_mid_mean)
print boost_t0 t_lock_us vout_mid_mean vout_min_band vout_max_band
.endc
.end
