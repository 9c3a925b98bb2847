iq: quiescent current at typical, 1.8 V, 27 C, schematic transistors
.param range_hi=1
.param iload={range_hi > 0.5 ? 5m : 1.25m}
.include benches/stim.inc
.include spice/rail_top.sp

* Supervisor, logic as the kit's standard-cell transistors
.subckt rail_sup VOUT VSS CLK UPB BOOST EN RANGE PG
RWL VOUT VSUP 0.5
xls VSUP VSS CLK UPB BOOST EN RANGE CKS UPS RSTB CKOK RNGS rail_ls
xctl VSUP VSS CKS UPS RSTB CKOK RNGS PG rail_ctrl
CWCKS CKS VSS 10f
CWUPS UPS VSS 10f
CWRSTB RSTB VSS 10f
CWCKOK CKOK VSS 5f
CWRNGS RNGS VSS 5f
.ends rail_sup

* The regulator with the array's schematic under its second name
.subckt rail_top_sch VDD VSS VOUT VREF CLK EN RANGE PG
xcore VDD VSS VOUT VREF CLK EN RANGE VG VREP UPB BOOST rail_core
xarr VDD VG VOUT VREP VSS rail_array_sch
xsup VOUT VSS CLK UPB BOOST EN RANGE PG rail_sup
.ends rail_top_sch

* PG is left without its load here: it holds still through the window, and the main
* bench loads it.
xdut VDD 0 VOUT VREF CLK EN RANGE PG rail_top_sch
VENS ENS 0 {vdd}
REN ENS EN 1k
ILOAD VOUT 0 {iload}
.include benches/preset.inc

* Integrate by backward Euler
* With the standard cells in the circuit, gear's second order stopped ngspice a few ns to
* 1 us after a clock edge under every setting tried ("timestep too small", doc/failures.md),
* and the first order ran both ranges to their end. The rows average over 1 us.
.option maxord=1

* Start the supervisor's logic from reset
* RG high holds it in reset at the operating point, and its switch clears RG in the first
* nanosecond, so PG qualifies from a known state and is high from about 1.4 us.
.ic v(xdut.xsup.xls.rg)=1.2


.control
* Pick this corner's presets
if $temp < 0
  alterparam cold=1
  reset
end

* Save after the reset, which clears the list
save v(vout) v(xdut.vg) v(xdut.xcore.up) v(xdut.boost) v(vpre) i(vsup)
save @r.xdut.xcore.rws[i] @r.xdut.xcore.rwc[i] @r.xdut.xcore.rwk[i] @r.xdut.xcore.rwp[i] @r.xdut.xcore.rwo[i]
save @n.xdut.xarr.xm2.nsg13_hv_nmos[ids] @r.xdut.xsup.rwl[i] v(pg)

echo "iq: transient to 3 us"
tran 1n 3u

* Stop if the preset was lost
* ngspice drops the .ic when the operating point fails, so the run is stopped instead of measured.
let vg_start = v(xdut.vg)[0]
let vg_preset = v(vpre)[0]
if abs(vg_start - vg_preset) gt 0.02
  echo "iq: preset lost, VG starts at $&vg_start V, not $&vg_preset V"
  quit 1
end

* Check BOOST at t = 0 and the lock
let boost_t0 = v(xdut.boost)[0] gt 0.8
meas tran t_lock when v(xdut.xcore.up)=0.8 cross=2
let t_lock_us = 1e6*t_lock

* Measure the supply current less the load, then each block's share
meas tran isup avg i(vsup) from=2u to=3u
let i_load = @iload[dc]
let idd_quiescent_ua = 1e6*(-isup - i_load)
meas tran i_seq avg @r.xdut.xcore.rws[i] from=2u to=3u
meas tran i_cmp avg @r.xdut.xcore.rwc[i] from=2u to=3u
meas tran i_clp avg @r.xdut.xcore.rwk[i] from=2u to=3u
meas tran i_pmp avg @r.xdut.xcore.rwp[i] from=2u to=3u
meas tran i_rep avg @n.xdut.xarr.xm2.nsg13_hv_nmos[ids] from=2u to=3u
meas tran i_sup avg @r.xdut.xsup.rwl[i] from=2u to=3u
let iq_seq_ua = 1e6*i_seq
let iq_cmp_ua = 1e6*i_cmp
let iq_clamp_ua = 1e6*i_clp
let iq_pump_ua = 1e6*i_pmp
let iq_replica_ua = 1e6*i_rep
let iq_supervisor_ua = 1e6*i_sup
meas tran pg_min min v(pg) from=2u to=3u
let pg_window_v = pg_min
let iq_r1_and_rest_ua = idd_quiescent_ua - iq_seq_ua - iq_cmp_ua - iq_clamp_ua - iq_pump_ua - iq_replica_ua - iq_supervisor_ua
print boost_t0 t_lock_us idd_quiescent_ua iq_seq_ua iq_cmp_ua iq_clamp_ua iq_pump_ua iq_replica_ua iq_supervisor_ua iq_r1_and_rest_ua pg_window_v
.endc
.end
