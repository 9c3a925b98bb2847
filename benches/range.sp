range: a RANGE change under load, then the new range's extreme load
.param range_hi=1
.param rng_after={range_hi > 0.5 ? 0 : 1}
.param iext={range_hi > 0.5 ? 1.25m : 20m}
.include benches/stim.inc
.include spice/rail_reg.sp
xdut VDD 0 VOUT VREF CLK EN RANGE2 rail_reg

* RANGE changes at 1.0 us, the new range's extreme load follows 1.0 us later
* The shared stimulus's RANGE net is left unused, since this RANGE changes under load.
VRNG2 RNG2S 0 PWL(0 {range_hi*vdd} 1.0u {range_hi*vdd} 1.0002u {rng_after*vdd})
RRNG2 RNG2S RANGE2 1k
VENS ENS 0 {vdd}
REN ENS EN 1k
ILOAD VOUT 0 PWL(0 5m 2.0u 5m 2.0002u {iext} 2.3u {iext} 2.3002u 5m 2.6u 5m)
.include benches/preset.inc
* Save list for rail_reg's nets, whose names differ from rail_top's
.include build/stress_reg.inc

.control
* Pick this corner's presets
if $temp < 0
  alterparam cold=1
  reset
end

* Save after the reset, which clears the list
save v(vout) v(vdd) v(en) v(range2) v(xdut.xcore.up) v(xdut.xcore.boost) v(xdut.xcore.vin) v(vpre)

echo "range: transient to 2.6 us"
tran 0.5n 2.6u

* Stop if the preset was lost
* ngspice drops the .ic when the operating point fails, so the run is stopped instead of measured.
let vg_start = v(xdut.vg)[0]
let vg_preset = v(vpre)[0]
if abs(vg_start - vg_preset) gt 0.02
  echo "range: preset lost, VG starts at $&vg_start V, not $&vg_preset V"
  quit 1
end

* Keep the waveforms for tools/stress.py
write stress.raw

* Check BOOST at t = 0 and the lock
let boost_t0 = v(xdut.xcore.boost)[0] gt 0.8
meas tran t_lock when v(xdut.xcore.up)=0.8 cross=2
let t_lock_us = 1e6*t_lock

* Measure the rail and VIN from the RANGE change on
meas tran vout_min min v(vout) from=1.0u to=2.6u
meas tran vout_max max v(vout) from=1.0u to=2.6u
meas tran vout_before avg v(vout) from=0.6u to=1.0u
meas tran vin_max max v(xdut.xcore.vin) from=0 to=2.6u
print boost_t0 t_lock_us vout_min vout_max vout_before vin_max
.endc
.end
