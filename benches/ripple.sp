ripple: output ripple at a constant range-floor load (5 mA high, 1.25 mA low)
* Starts from presets (R10) as the dc bench; peak to peak over the last microsecond of a
* 2 us run, which holds the loop's limit cycle and the pump's packets on both clock edges.
.param range_hi=1
.param iload={range_hi > 0.5 ? 5m : 1.25m}
.include benches/stim.inc
.include spice/rail_top.sp
xdut VDD 0 VOUT VREF CLK EN RANGE rail_top
VENS ENS 0 {vdd}
REN ENS EN 1k
ILOAD VOUT 0 {iload}
.ic v(xdut.vg)=1.85
.control
save v(vout) v(xdut.vg) v(xdut.xcore.vin) v(xdut.xcore.up)
tran 1n 2u
* The run must start from its preset: if the operating point failed, ngspice's transient
* fallback drops the .ic, and the run prints no figure (a failed run, never a wrong one).
let vg_start = v(xdut.vg)[0]
if abs(vg_start - 1.85) gt 0.02
  echo "preset lost: VG starts at $&vg_start V, not 1.85 V"
  quit 1
end
* waveforms for the datasheet's plots (make plots), in the run's folder
write ripple.raw v(vout) v(xdut.vg) v(xdut.xcore.vin) v(xdut.xcore.up)
meas tran vout_max_r max v(vout) from=1u to=2u
meas tran vout_min_r min v(vout) from=1u to=2u
meas tran vg_pp pp v(xdut.vg) from=1u to=2u
let vout_pp_mv = 1000*(vout_max_r - vout_min_r)
let vg_pp_mv = 1000*vg_pp
print vout_pp_mv vg_pp_mv
.endc
.end
