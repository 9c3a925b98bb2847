model step: whole circuit, high range, one 5 to 20 mA step
.param range_hi=1
.include benches/stim.inc
.include spice/rail_reg.sp
xdut VDD 0 VOUT VREF CLK EN RANGE rail_reg
VENS ENS 0 {vdd}
REN ENS EN 1k
ILOAD VOUT 0 PWL(0 5m @T_STEP@ 5m @T_EDGE@ 20m)
.include benches/preset.inc

.control
* Pick this corner's presets
if $temp < 0
  alterparam cold=1
  reset
end

* Save after the reset, which clears the list
save v(vout) v(xdut.vg) v(xdut.xcore.up) v(vpre)

echo "model step: transient to @T_STOP@"
tran 0.5n @T_STOP@

* Stop if the preset was lost
let vg_start = v(xdut.vg)[0]
let vg_preset = v(vpre)[0]
if abs(vg_start - vg_preset) gt 0.02
  echo "model step: preset lost, VG starts at $&vg_start V, not $&vg_preset V"
  quit 1
end
set filetype=binary
write step.raw v(vout) v(xdut.vg) v(xdut.xcore.up)
.endc
.end
