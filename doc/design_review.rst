Design review
=============

Every finding of the reviews of rail is listed here with the case that failed, its
severity, the fix (or the reason for none) and the run that now covers it. Severity is
*high* where a limit of the specification or a device rating fails, *medium* where a
budget or the coverage of a row fails, and *low* for the form of the sources and
documents. A run named as ``bench`` is a bench of ``signoff/rail.toml`` at every corner
unless the row says otherwise, and ``array`` is ``signoff run signoff/array.toml``.

Review of the plan
------------------

These were found by reading and hand calculation, before any circuit existed.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 40 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Pump charging switches as a plain cross-coupled NMOS pair get VGS = VG - VIN_up
       (about 0.75 V) against a VT of 1.0-1.1 V at their source-bulk voltage, so the up
       packet shrinks to a fraction and start-up takes 20-30 us.
     - high
     - Up-level chargers gated by a bootstrapped auxiliary top plate, down-level chargers
       by the logic phase at VDD; VT taken at the device's own VSB.
     - pump bench (net charge a cycle at both clamp levels); startup row
   * - R2
     - Bottom-plate pull-ups from VIN have VSG = VIN_dn (about 0.72 V) against an abs(VTp)
       of 0.65-0.79 V, so down packets stall.
     - high
     - PMOS and NMOS pull-ups in parallel (a transmission gate from VIN).
     - pump bench at the down level; ripple row
   * - R3
     - A gap with both bottom plates low lets the falling side's output switch return
       charge from VG.
     - high
     - P1/P2 overlap high by 0.3-1 ns; inside the pump the output switches are gated by
       their own phase, so the pump's own short gap returns nothing.
     - seq bench (overlap at every corner); pump bench
   * - R4
     - StrongARM kickback onto VFB (83 kOhm source) against a 1 kOhm VREF source leaves
       tens of mV of output error.
     - high
     - Superseded by F1: the comparator sits behind a preamplifier.
     - cmp bench rows; dc_mean
   * - R5
     - The clamp's VG/2 divider (about 1 MOhm) loads VG more than the weakest up capacity.
     - high
     - 10 MOhm of rhigh with compensating cap_cmim; VG's load is 1/33 of the weakest up
       capacity (low range, ss_cold).
     - clamp bench (VG load); pump bench (up capacity)
   * - R6
     - BOOST set only by EN going low never arms after a re-enable or at power-up with EN
       high, and start-up without boost takes 20-70 us.
     - high
     - BOOST set while EN is low and after 8 UP decisions in a row, cleared by a clocked
       DOWN; the comparator's latch is forced UP while EN is low.
     - seq bench; reenable bench and its rows
   * - R7
     - A short on VOUT lets M1 carry amps; VREF far too high drives VOUT towards VDD.
     - medium
     - None in this version. Both are absolute maximum conditions in the datasheet until
       overload and overvoltage detection are added.
     - none
   * - R8
     - The clamp's cap engages only at ss, -40 C, 1.98 V, a corner the limits did not
       run, and the doubler could reach 3.36-3.46 V.
     - high
     - Cap at 1.5 V nominal; corner ss_cold_hv added; devices above 2.5 V at L 0.6 um
       (NMOS) and 0.5 um (PMOS).
     - device_stress, range_stress and reenable_stress rows
   * - R9
     - rail_seq's current budget left out the pump drivers and the clock tree.
     - medium
     - Budget re-cut; the iq bench prints each block's share.
     - iq rows
   * - R10
     - About 99 whole-circuit transients, each simulating start-up, take about 62 minutes.
     - medium
     - Only startup and main start from EN; the other benches start from presets.
     - CI log (see F8)
   * - R11
     - The comparator and clamp take longer than a half cycle, so the loop delay is 1.5
       cycles.
     - low
     - Limit cycle taken as 3 steps; ripple budget unchanged.
     - ripple row

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 40 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - A capacitance-only extraction hides the drop of M1's source strap, which carries
       the load and which the replica does not see.
     - medium
     - The array's netlist keeps the straps' resistances, computed from the drawn metal;
       M2's source strap is drawn at 187.5 times M1's resistance.
     - every row through the lumped extracted array; array row
   * - C2
     - The step rows simulate nominal devices, so a part at the DC band's edge could leave
       the window while every row passes.
     - medium
     - The step bench also prints its extremes shifted to the DC band's edges.
     - step_*_band rows
   * - C3
     - No settling time was stated after a RANGE change.
     - medium
     - t_range = 1.0 us at 5 mA in the port table; the range bench changes RANGE under
       load, then steps to the new range's extreme.
     - range_change rows

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 40 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - At one CPU-minute a microsecond of circuit the locked rows alone need about 490
       CPU-minutes, 61 minutes on 8 cores.
     - medium
     - A CPU budget a bench, presets near each corner's settled state, shorter runs,
       the KLU solver.
     - CI log: each bench's CPU-minutes and the whole time (F8)
   * - P2
     - Magic's extraction of the array holds about 3,000 PSP instances, too slow for the
       whole-circuit rows.
     - high
     - The whole-circuit rows simulate the project's own lumped extraction (M1 and M2 in
       a few segments, strap resistances from the drawn metal, Magic's wiring
       capacitance); the array's own row simulates Magic's full extraction. A ripple run
       at tt took 3 min 10 s with the lumped array against 2 min 47 s with the schematic.
     - rail and array configurations
   * - P3
     - A VFB source that recovers from the comparator's kick inside 10 ns needs 10.7 uA
       of divider current, 80% of the low range's replica current.
     - high
     - A preamplifier isolates the comparator; the 83 kOhm divider stays.
     - cmp bench rows; iq rows
   * - P4
     - The supervisor at 50 MHz from VOUT adds 18-21 uA, so iq_low reaches 152-155 uA.
     - medium
     - Budget lines for the preamplifier and the supervisor; iq_low held to 142 uA before
       the supervisor is added.
     - iq rows
   * - P5
     - A short EN pulse to set BOOST pulls VG down and lifts VFB, and the first DOWN
       decisions clear BOOST again.
     - medium
     - EN high from t = 0; BOOST's flip-flop and counter set by .ic in the preset
       benches, which print BOOST at t = 0.
     - dc, step, ripple, iq, psrr, range and reenable benches

Review of the first cut
-----------------------

Each finding below was shown by a run at one corner on the first cut.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 40 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The comparator's threshold rested on VFB's and VREF's 83 kOhm networks matching:
       a 3% longer VREF copy moved VOUT by 3.4 mV, and 5 fF more on VREF made it decide
       UP through a +-6 mV ramp.
     - high
     - A cascoded NMOS preamplifier (gain 7.5-7.8) ahead of a StrongARM isolates both
       inputs, so the kick at the decision is under 0.14 mV and no matched VREF network
       is needed; it was removed.
     - cmp_shift_mismatch row; cmp_offset_sigma row; dc_mean
   * - F2
     - The loop worked only with the bench's 1 kOhm reference source: through 10 kOhm
       the comparator decided UP at every edge.
     - high
     - The same preamplifier. VREF's source may be 0 to 10 kOhm (port table); the
       threshold moves by under 0.35 mV at VOUT across that range.
     - cmp_shift_r10k row
   * - F3
     - A RANGE change from low to high at ss_cold_hv switched BOOST back on and VIN
       overshot to 1.795 V, with two auxiliary top plates at 3.109 V.
     - high
     - Leg C's switch moved to the supply side, so its mirror's drain no longer charges
       to VDD while the leg is off; the up tap at 0.27 VG; the clamp's bias and VIN held
       low while EN is low. Device stress stays within rating (2.94 V at ss_cold_hv), but
       VIN still reaches 1.61 V there against the 1.55 V budget, after three attempts
       (doc/failures.md); that row is open.
     - range_stress, reenable_stress, range_vin and reenable_vin rows
   * - F4
     - rail_pump carried m=6 on its own subcircuit, and the pump bench set .ic on units
       that no longer existed.
     - medium
     - Segment 3 is repeated instances. The m=6 had dropped five of the six units'
       flying caps, so the first cut's BOOST pumped with about three units. With eight
       real units the clamp could not source their charge while VG was low and start-up
       stalled, so BOOST runs four units (segment 3 is two) and leg B runs under BOOST.
     - pump bench
   * - F5
     - The comparator was a double-tail latch where the specification names a clocked
       StrongARM.
     - medium
     - A clocked StrongARM (input pair, cross-coupled pair, clocked tail, output reset
       devices) behind the preamplifier, with equal buffers into a NOR latch.
     - cmp bench rows
   * - F6
     - The preset benches reached their limit cycle 0.14 us before their windows at
       ss_cold, and BOOST's state at t = 0 was left to the operating point.
     - medium
     - Presets from a table of each corner's settled VG and VIN, EN high from t = 0,
       BOOST's flip-flop and the UP counter cleared by .ic. The benches print boost_t0
       and t_lock_us, and rows hold the lock 0.3 us ahead of each window.
     - preset benches (boost_t0, t_lock_us)
   * - F7
     - With the clock stopped VG droops and the rail leaves the DC band, and nothing
       detects it.
     - medium
     - The supervisor's clock-presence detector in rail_ls pulls PG low within 1 us of
       the clock stopping (253 ns at tt, supervisor bench). The datasheet still states the
       hazard, since PG is a flag and nothing restarts the clock.
     - ls and supervisor benches (``make supervisor``, outside CI); ctrl_bench row
   * - F8
     - The whole sign-off took 54 minutes on 8 cores against the 30 minute aim, before
       the drawn array was added.
     - medium
     - The KLU solver, presets near each corner's settled state, shorter runs (dc 1.0
       us, ripple 1.5 us, startup 8.1 us, main's steps at 8 us), the array's
       configuration beside the whole circuit, and a print of each bench's CPU-minutes.
       The clean-clone run still took 60.8 minutes (398 CPU-minutes for the whole
       circuit, about 1.4 a microsecond of circuit), over the 60 minute ceiling. Later
       clean-clone runs took 36.6 minutes (3d617ba, before the supervisor), 47.9
       minutes (30b3f78, 317 CPU-minutes, with the supervisor's logic under d_cosim in
       the main and iq benches at ngspice's own truncation tolerance) and 54.0 minutes
       (8d58eee, docs only since, same figures). Trapezoidal integration, tried for a
       seventh less time a microsecond, stopped five runs (doc/failures.md). With the
       iq bench's logic as transistors under backward Euler (S4), 34 minutes a run, and
       the model's step at 0.8 us, the clean-clone run of 387c4bf took 65.8 minutes (432
       CPU-minutes); still over the 30 minute aim, open.
     - CI log
   * - F9
     - The sources opened with summaries, named plan findings and steps, held corner
       tables, and 61% of the main bench was generated text.
     - low
     - Sources rewritten to the house style; the main bench's device-stress check is a
       post script (tools/stress.py) that reads the run's waveforms.
     - none (style is not checked in CI)
   * - F10
     - The review table was kept outside doc/design_review.rst and had no severities.
     - low
     - This table.
     - none

Review of the supervisor
------------------------

Each finding below was shown by a run of the supervisor's blocks or of the whole circuit
with them wired in.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 40 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The specification holds the logic in reset while BOOST is high, and rail_seq
       re-arms BOOST after 8 UP decisions in a row. A load step gives such a run (9 at
       tt), so PG fell at the first step of the main bench and qualified again.
     - high
     - rail_ls passes BOOST to the logic's reset only once it has stayed high for 0.5 us
       or more (a starved source into 60 fF, released at once when BOOST falls). A load
       step's BOOST lasts at most 8 cycles before its run reaches 16, which drops PG by
       the lost-regulation rule anyway; the start-up and EN-low boosts last microseconds.
       The node's capacitor ties it to VOUT, so the logic comes up in reset with the rail.
     - main_pg_hold row; ls_filter_min and ls_filter_max rows (ls bench, every corner)
   * - S2
     - The main bench's load steps began at 8.0 us, before PG had qualified at ss_cold
       and ss_hot (8.6 us), so a hold check there would have passed without testing.
     - medium
     - The steps start at 9.0 us, and main.pg_drops also counts PG low at the first step.
     - main_pg_rise and main_pg_hold rows
   * - S3
     - The logic's event bridges (adc_bridge) double the time points of any deck that
       holds them, bridges alone or with the logic: the ripple bench at tt went from 1.5
       to 3.5 CPU-minutes, and the main bench from about 7.6 to 16 a corner. The cause is ngspice's, not the bridges': with
       any XSPICE A device it lowers its truncation tolerance trtol from 7 to 1.
     - medium
     - The supervisor with its logic under d_cosim sits in rail_top, which the main
       bench uses; the iq bench holds the logic as transistors (S4). The benches that
       measure regulation
       use rail_reg, the core and array without the supervisor, since PG does not act
       on the rail and the supervisor's 10 uA is under 1% of the lightest load. With
       its 3 to 8 fF of gates added on CLK, UPB and BOOST, 5 of 80 dc runs stopped
       ngspice (doc/failures.md), so rail_reg keeps the netlist those benches had.
       The main bench sets xtrtol=7, ngspice's own tolerance, since the
       bridges and the logic integrate nothing: main then took 10.7 CPU-minutes a
       corner in the clean-clone run of 30b3f78.
     - CI log (CPU-minutes by bench)
   * - S4
     - With the kit's standard cells as transistors, ngspice stopped with "timestep too
       small" near clock edges: the iq bench at the default tolerances, the ls bench at
       four of six corners.
     - medium
     - The ls and supervisor benches run at reltol 1e-4 with the Sparse solver. For the
       iq bench no tolerance, gmin or rshunt setting held both ranges, and trapezoidal
       integration stopped at once; backward Euler (maxord 1) runs both ranges to their
       end, so the iq bench holds the logic as the kit's standard cells, at about 34
       minutes a run.
     - ls bench, outside CI; iq_high and iq_low rows (logic as transistors)
   * - S5
     - rail_ls and rail_ctrl draw more than their budget of 8 uA in the low range.
     - medium
     - Not fixed (doc/failures.md): the logic's clock pins and its run counter take most
       of it. Listed in signoff/pending with its best figure.
     - iq bench (iq_supervisor_ua)

Review of the landed regulator, the supervisor's modes
------------------------------------------------------

Each finding below was shown by a run at one corner on commit 0eb05a8 (rail_top, logic
under d_cosim, PG loaded as in the main bench). F11 is fixed in the logic and rail_ls and
F12 in rail_ls; their whole-circuit rows, F18 and the rest of F19 stand in signoff/pending,
and the datasheet's Supervisor section states PG's behaviour as it is.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 40 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - F11
     - PG falls at every RANGE change while the rail regulates. RANGE high to low at
       5 mA, tt: 31 DOWN decisions in a row, PG low from 2.087 to 3.667 us with VOUT at
       1.169 to 1.225 V throughout (37 decisions at ff_hot); low to high at tt: 16 UP
       decisions, PG low from 2.067 to 3.347 us. The ranges' settled VG differ by 45 to
       64 mV at 1.7 to 1.8 mV a decision, so the 16-decision rule trips at every corner,
       and PG returns 1.55 to 1.87 us after the edge, later than the 1.0 us the RANGE
       protocol allows.
     - high
     - Fixed in the logic. rail_ls retimes RANGE to the logic's clock; a RANGE edge
       with PG high blanks the fall for 128 decisions (2.56 us), counted in the
       qualification counter, which is idle while PG is high; the fall count is 32, from
       the longest legitimate run (a 30 mV supply kick in the low range needs 18 to 19).
       The first fix, blanking 64 cycles, failed at ss_cold and ss_hot, where the loop
       takes 67 and 76 DOWN decisions at 1.62 V (doc/failures.md).
     - ctrl_bench (RANGE edges with re-settling runs of 76 and 127, a lost regulation
       of 128, RANGE during qualification) with the planted fault ctrl_no_range_blank,
       and ls_range_margin (ls bench, every corner). The whole-circuit row is not in CI:
       range_pg on rail_top, both directions at every corner, outside CI
       (PG drops 0 in nine of ten runs; ngspice stopped the tenth, ss_cold_hv from high to low, at 1.6 ns)
   * - F12
     - EN falling at 5 mA, tt: VOUT is below 1.08 V 79 ns after the edge, and PG stays
       above 0.6 V for another 210 ns, until VOUT is 0.72 V. PG waits for the 16th forced
       UP decision, and the BOOST reset filter needs 0.54 to 2.1 us. The logic meanwhile
       runs below the flow's 1.08 V corner.
     - high
     - rail_ls shifts EN into the VOUT domain, and its reset output is a NOR of the
       filter node and EN's inverted level, so EN low asserts the logic's reset within
       3.5 ns, through the two inverters that square its edge, and the logic clears PG
       asynchronously.
     - ls_en_reset row (ls bench, every corner, both ends of the rail's window) and
       ctrl_bench (PG cleared by the reset). The whole-circuit lead is not a row yet:
       with the first fix of F11 it was 35 to 89 ns under 20 mA at every corner,
       outside CI
   * - F18
     - The regulation benches hold rail_reg, which leaves the supervisor out, because
       its 3 to 8 fF of gate load moved ngspice's "timestep too small" stops into 5 of
       the dc bench's 80 runs; that is what hid F11 and F12. The iq bench integrates the
       logic's transistors by backward Euler at 34 minutes a run, the dc bench sets trtol
       10, and no setting held from one netlist to the next, so the cause is not found.
     - medium
     - Open, cause found. Every stop is a NaN in the Newton solution. The kit's PSP103
       has no Newton voltage limiting under OSDI, so an iteration that overshoots, where
       rail_seq's phase pair regenerates at a step near 0.1 ns, reaches voltages at which
       the model returns NaN, and ngspice retries each smaller step from that iterate,
       so no retry recovers. Node damping or a nodeset at the solution removes the NaN at
       the operating point. Four shared settings were tried: a 0.1 ns or 50 ps step limit
       runs every tried case but the iq bench's high range (not run to its end), at 2.7
       to 3.6 times the cost of a dc run (doc/failures.md), which the whole run cannot
       carry. No setting is adopted. On the present array (F21) four of the dc bench's
       80 mismatch runs stop, so dc_mean stands on the pending list.
     - none yet
   * - F19
     - The flow routes 51 cells re-synthesised from the RTL, while the transistor view,
       the d_cosim view and the gate-level benches use the project's own 44-cell netlist,
       and nothing ties the two. qual_clk is cut to a runt of about 0.23 ns at the fast
       corner when PG rises, since pg changes while the plain gate is open. rst_n is
       released after clk's rising edge, not on the falling edge the SDC assumes, about
       6 ns before the next edge at tt. The buffer on PG exists only in the d_cosim
       wrapper.
     - low
     - Partly fixed. PG moves at the rising edge after its decision and RANGE is
       retimed in rail_ls, so the qualification gate's enable changes only while clk is
       high, where the plain gate's output is low: no runt. The reset release is
       declared asynchronous in the SDC, since every register that can change at the
       first edge after it moves by one bit from its reset state. Open: the views still
       come from the project's own synthesis (66 cells) while the flow routes 75, and
       PG's buffer is only in the d_cosim wrapper.
     - ctrl_bench and ctrl_reset at RTL and gate level; ctrl_setup and ctrl_hold on the
       routed netlist; the views are listed in signoff/pending (rail-ctrl-views)

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 40 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - F20
     - The documents overstated the stopped clock's time in band, left out that the RTL
       needs delayed cell outputs, and gave the lumped array's step figures as the drawn
       array's.
     - low
     - Statements corrected.
     - runs outside CI

Review of the layout
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 40 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - F21
     - Rule M3.e (Mn.e of the kit's rules): a space of at least 0.24 um beside a Metal3
       line wider than 0.39 um over a run of more than 1.0 um. The Metal3 tap on one of
       M2's source strips lay 0.22 um from the VDD stripe at (148.31, 75.2), over the
       tap's 4.6 um run; the Check section of the specification asks for zero DRC
       errors.
     - high
     - rail_array places each M2 source tap (0.6 um of Metal3) so that it keeps
       0.24 um from the stripes on both sides of its channel. M2's centroid lies on
       M1's (offset 0.00 um, as the drawing script reports it).
     - array's drc runs the kit's deck, which does not flag this space: its Mn.e
       check finds nothing in the array either way, and no CI run covers the rule.
       The rule's text, read as a space check on Metal2 to Metal5 by a KLayout script
       outside the project, finds one space before the fix and none after it.
