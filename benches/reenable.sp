reenable: EN low for 100 ns, then for 3 us, under 20 mA in the high range
.param range_hi=1
.include benches/stim.inc
.include spice/rail_reg.sp
xdut VDD 0 VOUT VREF CLK EN RANGE rail_reg

* EN low 0.5-0.6 us and 2.6-5.6 us, 200 ps edges
VENS ENS 0 PWL(0 {vdd} 0.5u {vdd} 0.5002u 0 0.6u 0 0.6002u {vdd} 2.6u {vdd} 2.6002u 0
+ 5.6u 0 5.6002u {vdd})
REN ENS EN 1k
ILOAD VOUT 0 20m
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
save v(vout) v(vdd) v(en) v(range) v(xdut.xcore.up) v(xdut.xcore.boost) v(xdut.xcore.vin) v(vpre)

echo "reenable: transient to 6.1 us"
tran 0.5n 6.1u

* Stop if the preset was lost
* ngspice drops the .ic when the operating point fails, so the run is stopped instead of measured.
let vg_start = v(xdut.vg)[0]
let vg_preset = v(vpre)[0]
if abs(vg_start - vg_preset) gt 0.02
  echo "reenable: preset lost, VG starts at $&vg_start V, not $&vg_preset V"
  quit 1
end

* Keep the waveforms for tools/stress.py
write stress.raw

* Check BOOST at t = 0 and the lock
let boost_t0 = v(xdut.xcore.boost)[0] gt 0.8
meas tran t_lock when v(xdut.xcore.up)=0.8 cross=2
let t_lock_us = 1e6*t_lock
meas tran vin_max max v(xdut.xcore.vin) from=0 to=6.1u
print boost_t0 t_lock_us vin_max

* Time back to the level before the 100 ns pulse
* The DC band belongs to the mid-range load, and at 20 mA the rail sits near its lower edge
* at ss_hot, so recovery is judged against the rail's own level before the pulse. A run
* whose rail has not stayed within 15 mV of it for the last 0.3 us before 2.6 us prints
* reenable_settled = 0 and no time, so its row has no figure.
meas tran vout_pre avg v(vout) from=0.3u to=0.5u
let after = (time ge 0.6e-6) & (time le 2.6e-6)
let outside = after & (abs(v(vout) - vout_pre) gt 15e-3)
let idx = vector(length(time))
let last_out = vecmax(outside*idx)
let t_out = time[last_out]
if t_out le 2.3e-6
  let reenable_settled = 1
  let t_reenable_us = 1e6*(t_out - 0.6e-6)
  print reenable_settled t_reenable_us
else
  let reenable_settled = 0
  print reenable_settled
end
.endc
.end
