dc: mean DC output at the mid-range load (10 mA high, 2.5 mA low)
* Starts from presets (R10): EN high, VG below every corner's settled value (1.85 V), so
* the loop climbs under BOOST, then holds its limit cycle. The mean is taken over the
* last 0.5 us (about four limit cycles) of a 1.5 us run. Samples draw mismatch (signoff's fixed seeds).
.param range_hi=1
.param iload={range_hi > 0.5 ? 10m : 2.5m}
.include benches/stim.inc
.include spice/rail_top.sp
xdut VDD 0 VOUT VREF CLK EN RANGE rail_top
VENS ENS 0 {vdd}
REN ENS EN 1k
ILOAD VOUT 0 {iload}
.ic v(xdut.vg)=1.85
.control
save v(vout) v(xdut.vg)
tran 1n 1.5u
* The run must start from its preset: if the operating point failed, ngspice's transient
* fallback drops the .ic, and the run prints no figure (a failed run, never a wrong one).
let vg_start = v(xdut.vg)[0]
if abs(vg_start - 1.85) gt 0.02
  echo "preset lost: VG starts at $&vg_start V, not 1.85 V"
  quit 1
end
meas tran vout_mean avg v(vout) from=1u to=1.5u
meas tran vg_mean avg v(xdut.vg) from=1u to=1.5u
meas tran vout_pp_dc pp v(vout) from=1u to=1.5u
let vout_pp_mv_dc = 1000*vout_pp_dc
let vout_dev_mv_dc = 1000*(vout_mean - 1.2)
print vout_mean vg_mean vout_dev_mv_dc vout_pp_mv_dc
.endc
.end
