ripple: output ripple at a constant range-floor load (5 mA high, 1.25 mA low)
.param range_hi=1
.param iload={range_hi > 0.5 ? 5m : 1.25m}
.include benches/stim.inc
.include spice/rail_reg.sp
xdut VDD 0 VOUT VREF CLK EN RANGE rail_reg
VENS ENS 0 {vdd}
REN ENS EN 1k
ILOAD VOUT 0 {iload}
.include benches/preset.inc

.control
* Pick this corner's presets
if $temp < 0
  alterparam cold=1
  reset
end

* Save after the reset, which clears the list
save v(vout) v(xdut.vg) v(xdut.xcore.vin) v(xdut.xcore.up) v(xdut.xcore.boost) v(vpre)

echo "ripple: transient to 1.5 us"
tran 1n 1.5u

* Stop if the preset was lost
* ngspice drops the .ic when the operating point fails, so the run is stopped instead of measured.
let vg_start = v(xdut.vg)[0]
let vg_preset = v(vpre)[0]
if abs(vg_start - vg_preset) gt 0.02
  echo "ripple: preset lost, VG starts at $&vg_start V, not $&vg_preset V"
  quit 1
end

* Check BOOST at t = 0 and the lock
let boost_t0 = v(xdut.xcore.boost)[0] gt 0.8
meas tran t_lock when v(xdut.xcore.up)=0.8 cross=2
let t_lock_us = 1e6*t_lock

* Keep the waveforms for the datasheet's plots
write ripple.raw v(vout) v(xdut.vg) v(xdut.xcore.vin) v(xdut.xcore.up)

* Measure peak to peak over the last microsecond
meas tran vout_max_r max v(vout) from=0.5u to=1.5u
meas tran vout_min_r min v(vout) from=0.5u to=1.5u
meas tran vg_pp pp v(xdut.vg) from=0.5u to=1.5u
let vout_pp_mv = 1000*(vout_max_r - vout_min_r)
let vg_pp_mv = 1000*vg_pp
print boost_t0 t_lock_us vout_pp_mv vg_pp_mv
.endc
.end
