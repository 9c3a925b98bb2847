dc: mean DC output at the mid-range load (10 mA high, 2.5 mA low)
.param range_hi=1
.param iload={range_hi > 0.5 ? 10m : 2.5m}
.include benches/stim.inc
.include spice/rail_reg.sp
xdut VDD 0 VOUT VREF CLK EN RANGE rail_reg
VENS ENS 0 {vdd}
REN ENS EN 1k
ILOAD VOUT 0 {iload}
.include benches/preset.inc

* Relax the truncation-error check for this bench
* Two ff_hot mismatch samples in the low range stopped with "timestep too small" at the
* default trtol of 7. With 10, sample 5 finishes within 0.1 mV of a run at reltol 1e-4.
.option trtol=10

.control
* Pick this corner's presets
if $temp < 0
  alterparam cold=1
  reset
end

* Save after the reset, which clears the list
save v(vout) v(xdut.vg) v(xdut.xcore.up) v(xdut.xcore.boost) v(vpre)

echo "dc: transient to 1.0 us"
tran 1n 1.0u

* Stop if the preset was lost
* ngspice drops the .ic when the operating point fails, so the run is stopped instead of measured.
let vg_start = v(xdut.vg)[0]
let vg_preset = v(vpre)[0]
if abs(vg_start - vg_preset) gt 0.02
  echo "dc: preset lost, VG starts at $&vg_start V, not $&vg_preset V"
  quit 1
end

* Check BOOST at t = 0 and the lock
let boost_t0 = v(xdut.xcore.boost)[0] gt 0.8
meas tran t_lock when v(xdut.xcore.up)=0.8 cross=2
let t_lock_us = 1e6*t_lock

* Measure over the last 0.5 us
meas tran vout_mean avg v(vout) from=0.5u to=1.0u
meas tran vg_mean avg v(xdut.vg) from=0.5u to=1.0u
meas tran vout_pp_dc pp v(vout) from=0.5u to=1.0u
let vout_pp_mv_dc = 1000*vout_pp_dc
let vout_dev_mv_dc = 1000*(vout_mean - 1.2)
print boost_t0 t_lock_us vout_mean vg_mean vout_dev_mv_dc vout_pp_mv_dc
.endc
.end
