iq: quiescent current at typical, 1.8 V, 27 C, schematic transistors
* The regulator at its range-floor load (5 mA high, 1.25 mA low, a constant current sink),
* from presets (R10). iq.idd_quiescent_ua is the supply current less the load current,
* averaged over the last microsecond of a 2 us run; the reference and the clock come from
* their own sources and are excluded. The output array is rail_array_sch: the array's
* schematic under a second name, so this row keeps schematic transistors once the array
* is drawn. Each block's share comes from the current in its VDD feed wire (R9).
.param range_hi=1
.param iload={range_hi > 0.5 ? 5m : 1.25m}
.include benches/stim.inc
.include spice/rail_top.sp
xdut VDD 0 VOUT VREF CLK EN RANGE VG VREP rail_core
xarr VDD VG VOUT VREP 0 rail_array_sch
VENS ENS 0 {vdd}
REN ENS EN 1k
ILOAD VOUT 0 {iload}
.ic v(vg)=1.85
.control
save v(vout) v(vg) i(vsup) @r.xdut.rws[i] @r.xdut.rwc[i] @r.xdut.rwk[i] @r.xdut.rwp[i] @r.xdut.rwo[i]
save @n.xarr.xm2.nsg13_hv_nmos[ids]
tran 1n 2u
* The run must start from its preset: if the operating point failed, ngspice's transient
* fallback drops the .ic, and the run prints no figure (a failed run, never a wrong one).
let vg_start = v(vg)[0]
if abs(vg_start - 1.85) gt 0.02
  echo "preset lost: VG starts at $&vg_start V, not 1.85 V"
  quit 1
end
meas tran isup avg i(vsup) from=1u to=2u
let i_load = @iload[dc]
let idd_quiescent_ua = 1e6*(-isup - i_load)
meas tran i_seq avg @r.xdut.rws[i] from=1u to=2u
meas tran i_cmp avg @r.xdut.rwc[i] from=1u to=2u
meas tran i_clp avg @r.xdut.rwk[i] from=1u to=2u
meas tran i_pmp avg @r.xdut.rwp[i] from=1u to=2u
meas tran i_rep avg @n.xarr.xm2.nsg13_hv_nmos[ids] from=1u to=2u
let iq_seq_ua = 1e6*i_seq
let iq_cmp_ua = 1e6*i_cmp
let iq_clamp_ua = 1e6*i_clp
let iq_pump_ua = 1e6*i_pmp
let iq_replica_ua = 1e6*i_rep
let iq_r1_and_rest_ua = idd_quiescent_ua - iq_seq_ua - iq_cmp_ua - iq_clamp_ua - iq_pump_ua - iq_replica_ua
print idd_quiescent_ua iq_seq_ua iq_cmp_ua iq_clamp_ua iq_pump_ua iq_replica_ua iq_r1_and_rest_ua
.endc
.end
