# Design failures

Each failure met while designing rail, with its cause and fix, a few lines each. Figures
name the run that showed them (bench, corner, range) and come from the schematic.

## rail_seq: P1/P2 overlap near its floor at ff_hot
Run: seq bench, ff_hot, range high. Seen: 0.36 ns of overlap (floor 0.3 ns) with the phase
NANDs' NMOS at 1 um and no wire load. Cause: the overlap is the NAND's fall delay into its
load, and nothing else sets it. Fix: NMOS 0.9 um in the stack of two, with the contract
load (three pump inputs and 5 fF of wire) on each phase; 0.44-0.48 ns at ff_hot.

## rail_seq: overlap too long at ss_hot
Run: seq bench, ss_hot, range high. Seen: 1.05-1.11 ns with NMOS 0.6 um (ceiling 1 ns).
Cause: ss_hot is ~2.2 times slower than ss_cold_hv, so a pull-down sized for the fast end
overshoots at the slow one. Fix: NMOS 0.9 um centres the overlap at 0.38-0.86 ns across
the five corners. The overlap depends on the phase load: with one inverter input it falls
to 0.26 ns at ss_cold_hv, so the pump keeps three inputs on each phase.

## rail_pump: the down level pumped nothing
Run: pump bench, tt, range high, first topology. Seen: q_net_dn ~0. Cause: the
cross-coupled down-level charging NMOS was turned on by the falling top plate (VG - VIN_dn,
~1.5 V), so the unit latched with its low side held at VG. Fix: that charger is gated by
the other side's logic phase at VDD (VGS = VDD - VIN_dn).

## rail_pump: up packet a third of its ideal size
Run: pump bench, tt, range high. Seen: 138 fC a swap against ~455 fC ideal. Cause: the
cross-coupled PMOS output switch stops conducting when VSG falls to VG - VIN_up ~0.55 V,
stranding ~0.15 V on each top plate. Fix: each output PMOS is gated by its own side's
phase (0/VDD), well at VG.

## rail_pump: charge from VG to VIN at every swap
Run: pump bench, tt. Seen: shoot-through at each P1/P2 swap. Cause: with overlap-high
phases a rising top plate's chargers were still on while its output switch opened. Fix:
the pump derives its own short both-low gap from P1/P2 (Q1 = P1 and not P2, Q2 = P2 and not
P1); with phase-gated output switches that gap returns no charge from VG (R3 still holds).

## rail_pump: an idle auxiliary top plate reached 3.15 V
Run: pump bench, ss_cold_hv, boost. Cause: an idle unit's auxiliary top floated up and was
lifted by VIN when its segment started. Fix: its charger is gated by its own phase, so an
idle auxiliary top is held at VIN; the clamp's up tap moved to 0.30 VG. Highest node 3.02 V.

## rail_clamp: the floor device set the up level
Run: clamp bench, tt. Seen: VIN_up 1.44 V. Cause: the 20 um clamp PMOS needed VSG ~0.9 V
at 90 uA. Fix: 40 um clamp devices and the floor gate lowered to 0.45 V.

## rail_clamp: low-range VIN move too slow
Run: clamp bench, tt and ss_cold, range low. Seen: 11.5 ns (limit 8 ns). Cause: a 60 um
cap PMOS well and doubled boost-leg switches loaded VIN. Fix: 30 um and single devices;
8-12 ns at tt, 12-15 ns at ss_cold, still over 8 ns (open; see the review table).

## rail_cmp: the StrongARM decided a +4 mV input wrongly
Run: cmp bench, tt, first cut. Cause: the StrongARM's cross-coupled NMOS pulled the
winning side's input drain to VSS first, and that drain's charge kicked the winning gate
(83 kOhm, ~0.1 pF) down by more than the input. Fix at the time: a double-tail latch with
a matched copy of VFB's network on VREF. That left the threshold resting on two kicked
83 kOhm networks matching, so the comparator is now a StrongARM behind a cascoded
preamplifier (below).

## rail_cmp: the StrongARM's kick reached VFB through the preamplifier
Run: rail_cmp with its first preamplifier, VFB through 83.3 kOhm, tt. Seen: VFB kicked
by 20-30 mV at each edge. Cause: the StrongARM's input gates moved the preamplifier's
outputs by 0.3 V, and the 40 um input pair's Cgd carried that to VFB. Fix: cascodes with
their gates at VDD. The kick at the decision is now under 0.14 mV.

## rail_cmp: the latch state set the decision
Run: same, tt, +-2 mV at the input. Seen: UP on every cycle. Cause: the StrongARM's
outputs drove the latch inputs directly, whose gate capacitance depends on the state
held. Fix: equal NAND2 buffers between the StrongARM and the latch.

## rail_cmp: offset 2.5 mV sigma
Run: cmp_offset bench, tt, 10 samples, first sizing. Cause: the StrongARM's own offset
(about 10 mV) over a preamplifier gain of 5.3. Fix: preamplifier loads 136 to 200 um
(gain 7.5-7.8) and latch devices 3 to 4 um. Now 1.80 mV over 30 samples.

## rail_cmp: decision 2.88 ns at ss_hot
Run: cmp bench, ss_hot. Cause: CKC gated by EN, three buffer stages and a NAND latch.
Fix: CKC drives the tail directly with an EN device in series, one buffer stage, a NOR
latch. Now 2.20 ns.

## cmp_offset bench: 12 s a sample
Cause: `tran 20p` also caps ngspice's internal step at 20 ps. Fix: a 0.1 ns output step.
The offset moved by 16 uV and a sample takes 4 s.

## rail_cmp: wrong decisions just after EN at ss_cold
Run: cmp bench, ss_cold. Cause: when the preamplifier turns on, its input pair's channel
charge pulls VFB down by 40 mV, which recovers over about 60 ns. Fix: none in the
circuit, since only the first three or four decisions after EN are affected, while
BOOST is set. The bench keeps EN high from t = 0 and checks EN low at its end.

## rail_replica: replica current 0.5% low
Run: replica bench, tt, range high. Cause: the switches' drops. Fix: RH trimmed from
115.5 to 114.7 um; I_M2 = 53.55 uA against (10 mA + 40 uA)/187.5 = 53.55 uA.

## Whole circuit: the operating point failed with NaN on every node
Run: dc bench, tt, range high, first integration. Cause: the idle pump units' top plates
have no DC path (every device on them is off), so the matrix is singular at the operating
point. Fix: rshunt in the configuration's ngspice options (10 GOhm from every node to
ground, 0.2 nA at 2 V, far below every current of the loop; VG's weakest up capacity is
4.8 uA).

## Whole circuit: the rail settled 70 mV low through the comparator's kickback
Run: dc bench (1 us), tt, range high. Seen: VOUT 1.13 V with VG 1.966 V; VFB kicked by
-400 / +370 mV at each comparator edge, VREF's matched copy by -500 / +510 mV. Cause: the
top level added 20 fF of wire on VFB that the comparator's VREF network did not carry
(VFB's local wire is already in rail_replica, matched by VREFI's in rail_cmp), so the two
inputs recovered from the kick at different rates and the decision carried 60 mV of
offset. Fix: the extra VFB wire load removed from rail_top; VOUT 1.1996 V at tt. The
kickback itself is large (the 20 um2 input pair's gates against an 83 kOhm source): the
loop holds only because the two networks match.

## Whole circuit: one mismatch sample started from the wrong state
Run: dc bench, tt, range high, sample 3 of 8. Seen: VG stayed near 1 V and VOUT near
1.03 V after 1.5 us. Cause: that sample's operating point failed, and ngspice's transient
fallback drops the .ic, so VG started at 0.99 V instead of its 1.85 V preset and the loop
had not climbed by the end of the run. Fix: rshunt 10 GOhm (1 TOhm before) lets the
operating point converge with the preset held; and every preset bench now checks VG at
t = 0 and prints no figure if the preset was lost, so such a run fails instead of
reporting a wrong value.

## Whole circuit: simulation time
Run: dc bench, tt. Seen: 10 minutes for 3 us of circuit (about 360 PSP transistors,
reltol 1e-4, 100 ps steps). Fix: the pump's six boost units as one instance of six in
parallel (m = 6, later found to drop their caps), ngspice's default reltol with gear, a 1 ns output step (0.5 ns where
steps are judged), and shorter preset runs (dc 1.5 us, ripple and iq 2 us, startup
10 us): about 1 minute a microsecond. The whole sign-off is still above the 30 minute aim.


## rail_pump: m=6 on a unit dropped five units' flying caps
Run: a small deck of one pump unit with m=6 against six units, tt. Seen: 1.29 times one
unit's charge instead of 6. Cause: ngspice multiplied the MOS devices inside the unit but
not the cap_cmim subcircuits, so the first cut's BOOST pumped with about three units'
caps. Fix: the segment's units are repeated instances. The start-up that the first cut
showed therefore rested on fewer units than the plan names (see the start-up note below).

## rail_clamp: VIN reached 1.68 V when BOOST set
Run: range bench, ss_cold_hv, low to high range. Seen: 1.786 V in the first cut, 1.677 V
with leg C halved. Cause: leg C's switch sat between its mirror and VIN, so the mirror's
drain charged to VDD while the leg was off and dumped into VIN inside the swap gap. Fix:
the switch moved to the supply side, so the drain stays on VIN. VIN then peaked at 1.526 V
with eight boost units. With the four units that start-up needs (below) it peaks at 1.608 V
at ss_cold_hv, over the 1.55 V budget, with device stress at 2.94 V. That budget row stays
open after three attempts: leg C halved (1.677 V), the switch at the supply side with eight
units (1.526 V, start-up stalled), four units with leg B under BOOST (1.608 V).

## rail_clamp: VIN reached 1.95 V while EN was low
Run: reenable bench, ss_cold_hv. Cause: with EN low the bias chain stops, PB rises only in
weak inversion, and the source legs kept charging a VIN that had no clamp path. Fix: EN
low pulls PB to VDD and NB to VSS and parks VIN at VSS. VIN then peaked at 1.529 V with
eight boost units, and peaks at 1.605 V with four, when BOOST re-arms after EN returns.

## rail_clamp: up level 1.56 V at ss_cold_hv
Run: range bench, ss_cold_hv, high range. Cause: the up tap at 0.28 VG. Fix: 0.27 VG, with
the divider resized to keep 10.1 MOhm.

## rail_clamp: low-range VIN move 13.6 ns at tt
Run: clamp bench, tt, low range. Cause: leg C's mirror drain now sits on VIN in every
range and adds its capacitance there. Not fixed: the move still ends within the 20 ns
cycle and the ripple rows hold, but it is over the plan's 8 ns (14.3 ns at ss_cold in the
crossings run).

## Clamp bench: .ic on pump units that no longer exist
Run: `make crossings`, clamp bench, every crossing. Seen: ngspice stopped on an .ic syntax
error. Cause: the bench still preset units 5 to 8 after BOOST went down to four units.
Fix: those lines removed, and the clamp bench rerun alone (build/crossings_clamp).

## Benches: a reset cleared the saves
Run: range bench, ss_cold_hv. Seen: the stress script refused the run, four device nodes
not saved. Cause: `reset` after `alterparam` clears the control block's save list. Fix:
the preset benches save after the reset.

## Whole circuit: start-up stalled with eight real boost units
Run: startup bench, ss_cold, both ranges. Seen: VOUT 0.34 V (low range) and 0.81 V (high
range) at 8 us. Cause: once the pump's m=6 was replaced by six real units, BOOST ran eight
units, which draw more than the clamp's legs can source while VG is low, so VIN collapsed
to 0.2 V. More leg C current raised VIN to 1.58-1.64 V in the swap gap once VG had
settled. Fix: BOOST runs four units (segment 3 is two), leg B also runs under BOOST, and
an NMOS follower feeds VIN from VDD while it is low. Start-up now takes 7.0 us (high) and
6.8 us (low) at ss_cold.

## Whole circuit: two dc runs stopped at ff_hot
Run: dc bench, ff_hot, low range, mismatch samples 5 and 7, in the whole sign-off run.
Seen: ngspice stopped with "timestep too small" at 0.73 us and 0.59 us, naming node vdd,
so dc_mean had no figure. Rerunning sample 5's deck alone showed that it completes with
reltol 1e-4 (1.2029 V), with trapezoidal integration (1.2028 V) or with trtol 10
(1.2029 V), but not without KLU. Fix: trtol 10 in the dc bench alone. The dc bench then
completes all 80 runs at every corner, 1.191 to 1.214 V (`signoff sim signoff/rail.toml
dc`); the whole sign-off has not been run again since.

## Crossings: no net up charge at ff, 105 C and 1.62 V in the low range
Run: pump bench at ff_hot_lv (ff, 1.62 V, 105 C), low range (`make crossings`). Seen:
-25 fC a cycle at the up level. Cause: the up level is 0.27 VG plus one PMOS VSG, which is
small when fast and hot, so VIN_up is 1.13 V, while the bench holds VG at 2.05 V, above
that crossing's settled VG (1.875 V from the replica bench). The packet 2 VIN_up - VG is
then 0.21 V, and the switches' losses exceed it. At the settled VG the packet would be
0.38 V. Not mended yet: the whole circuit has not been run at this crossing, and the case
is listed here rather than kept as a row.

## Supply rejection at 100 MHz short of the stretch goal
Run: psrr bench, tt, range high (schematic). Seen: 16.9 dB against 20 dB. Three attempts
were made, each with the whole circuit and with the output stage alone (M1, C1 and a
10 mA load, VG held through 1 MOhm, ngspice AC analysis at 100 MHz).

| attempt | output stage alone | whole circuit |
|---|---|---|
| as built: M1 at L 0.45 um, C1 103 pF | 21.5 dB | 16.9 dB |
| M1 at L 0.6 um, same width (VGS 54 mV higher) | 22.8 dB | 17.7 dB |
| C1 doubled to 206 pF | 25.0 dB | 17.2 dB |

Cause: the output stage alone already meets 20 dB, and neither its drain conductance nor
its gate's coupling to VDD through Cgd moves the whole circuit by more than 0.8 dB. The
other 4-5 dB come from the loop: the ripple is at twice the clock, where the pump's
packets land, so it changes the decision pattern, and the bench's difference of two runs
then holds part of the limit cycle's own 100 MHz content. Fix: none in this version. M1
stays at L 0.45 um, since 0.6 um costs headroom at ss_cold for 0.8 dB. The stretch row
stays missed with its best figure.

## Supervisor: PG falls at the first load step
Run: main bench at tt with rail_ls and the logic under d_cosim in rail_top (a trial outside
CI, not committed as wiring). Seen: PG rose at 5.29 us after EN and fell at 8.08 us, 80 ns
after the first 5 to 20 mA step, and stayed low. Cause: the step pulls VG through M1's
Cgs, the loop answers with a run of 9 UP decisions, and rail_seq sets BOOST after 8. BOOST
holds the logic in reset (its reset line fell to 0 V at 8.08 us in a rerun that saved the logic's
inputs, while CKOK stayed above 1.15 V), so PG falls and must qualify again. Fix: rail_ls
holds the logic in reset only once BOOST has stayed high for 0.5 us or more (0.88 us at
tt, ls bench), through a starved source into 60 fF. A load step's BOOST lasts at most 8
cycles before its run of UP decisions reaches 16, which drops PG by the lost-regulation
rule anyway. The capacitor ties the node to VOUT, so the logic comes up in reset with the
rail. Main bench at tt with the fix: PG rose at 5.31 us and stayed high through the four
steps.

## Supervisor: ngspice stops with "timestep too small"
Runs: ls bench at every corner; iq and supervisor benches at tt with the logic as
transistors. Seen: the time step collapses a few ns after a clock edge, with the trouble
reported on VOUT, VDD or CLK, under KLU and under the Sparse solver: the ls bench stopped at
four of six corners, the iq bench at 1.97 us. Without the kit's standard cells as loads,
the ls bench ran at every tested corner in seconds, so the cells' fast internal edges are
the trigger. In the iq bench every stop came at a rising edge of CLK, and which edge
moved with every setting. Tried at tt with reltol 1e-4, abstol 1e-11 and vntol 1e-7 as a
base: alone, the low range ran to the end and the high range stopped at 2.65 us; with
maxord 2, the Sparse solver or reltol 5e-5, runs stopped; with rshunt 1e12 the low range
ran and the high range stopped at 0.23 us, with itl4 100 as well; with gmin 1e-13 the high range ran
and the low range stopped at 1.97 us; trapezoidal integration stopped at once. Without
rshunt the ls bench still stopped at ss_cold. The pair of settings that had run both
ranges (the base, with gmin 1e-13 in the high range) then stopped the low range at 1.97 us
once the deck gained a condition and an unused subcircuit, so no setting holds from one
netlist to the next. Fix for the ls and supervisor benches: reltol 1e-4 with the Sparse
solver, which ran the ls bench at every corner. Not mended for the iq bench: it holds the
logic under d_cosim, like rail_top, and its supervisor share is rail_ls and PG's buffer
only. The runs that reached their end with the logic as transistors gave 139.3 and 139.9
uA in the low range (9.7 and 9.8 uA for the supervisor) and 255.2 uA in the high range
(9.7 uA), within the 150 and 300 uA limits. Listed in signoff/pending.

Since the d_cosim view had run every time at ngspice's lowered tolerance (trtol 1;
see "Supervisor: event bridges double the run time"), the transistor view was tried
again at tt on commit e2abd43 with trtol 1, with trtol 1 and reltol 1e-4, and at the
defaults. The low range stopped under all three (at 12 ns, 125 ns and 876 ns), and so did
the high range at the defaults (13 ns) and at trtol 1 with reltol 1e-4 (1.93 us, at a
rising edge of CLK); the high range at trtol 1 alone ran to its end in about 20 minutes,
with 255.2 uA (9.7 uA for the supervisor). No setting runs both ranges, so the iq bench
keeps the logic under d_cosim.

Tried again at tt on commit 8a6ca19, each run to 3 us: gmin 1e-10 (stopped at 0.88 us low
range and 0.72 us high range), gmin 1e-10 with abstol 1e-10 (13 ns, 76 ns), gmin 1e-10
with reltol 5e-4 (low range 1.02 us; the high range ran, 255.4 uA), rshunt 1e9 (0.40 us,
0.16 us) and trapezoidal integration (12 ns, 26 ns). Backward Euler (`.option maxord=1`)
ran both ranges to their end, by hand and through `signoff sim signoff/rail.toml iq
--corner tt`, with the same figures: 140.0 uA in the low range (10.0 uA for the
supervisor) and 254.7 uA in the high range (9.8 uA), in about 34 minutes a run against
5 with the logic under d_cosim. Fix: the iq bench holds the logic as the kit's standard
cells again and integrates by backward Euler, with 60 minutes allowed a run.

## Supervisor: current over its budget
Runs: supervisor bench at tt, 1.2 V, 50 MHz, logic as transistors; iq bench at tt. Seen:
rail_ls and rail_ctrl draw 9.8 uA with PG high in the low range (iq bench, tt) and 22 uA
while qualifying, against the 8 uA low-range budget. rail_ls itself draws 0.2 to 0.4 uA,
and the charge into the logic's clock and data pins adds 2.2 uA. Three versions of the
logic were tried, and the figures of the first two were not kept. The first had all its
flip-flops on the free-running clock. The third, the present one, gates the high run
bits, holds the last decision in a latch and counts qualification on a gated
falling-edge clock. The run counter must see every
decision, so its two low bits, the latch and the clock gates switch at 50 MHz. Not mended;
on the pending list with its best figure.

A breakdown by cell (supervisor bench at tt with a 0 V source in each cell's supply, on
commit 8a6ca19; 9.2 uA in all with PG high): the two low run bits' flip-flops 1.9 and 1.5
uA, the XOR 0.8 uA, four more gates (an inverter, a NOR2, an A21OI and a NAND3B) 0.8 uA
together, the other 34 instrumented cells 0.05 uA; the rest,
about 4.1 uA, is the latch, the two clock gates (not instrumented), rail_ls and the charge
into CKS's wires and pins. The iq bench with the logic as transistors (whole run of 387c4bf) gives
10.0 uA in the low range and 9.8 uA in the high range.

## Supervisor: event bridges double the run time
Run: ripple bench at tt, high range, with the supervisor in rail_top (a trial). Seen: 3.6
CPU-minutes against 1.5 without the supervisor, 1.9 with rail_ls alone, 3.5 with the logic
as XSPICE gates in place of d_cosim and 3.8 with the bridges alone (twice the time points).
The main bench went from 7.6 to about 16 CPU-minutes a corner. Fix: only the main and iq
benches hold the supervisor with its logic; the benches that measure regulation use
rail_reg (spice/rail_reg.sp), the core and array without the supervisor.

The cause was found later. With any XSPICE A device in a deck, ngspice lowers its
truncation tolerance trtol from 7 to 1, whatever the deck sets for trtol; its log says
"Reducing trtol to 1 for xspice 'A' devices". A two-resistor test with one adc_bridge on a
DC node gave 2972 time points against 2416 without it, and the same 2972 without the
bridge at trtol=1. In the ripple bench at tt the bridges alone gave 23019 time points
against 10648 with rail_ls only. The clean-clone run of 70f0172, which shared the
machine with other simulations, took 25.5 CPU-minutes a main run. Fix: main (and iq, while it held the logic under d_cosim) set `.option xtrtol=7`, which keeps ngspice's
default tolerance for the analog parts; the bridges and the logic integrate nothing.
Main then took 11 to 13 minutes a corner (main bench, five corners side by side), and
10.7 CPU-minutes a run in the clean-clone run of 30b3f78.

## Regulation benches: ngspice stops once their netlist changes
Run: the whole sign-off on a clean clone of commit 101f56f, where rail_reg loaded CLK,
UPB and BOOST with the supervisor's gate capacitance (8, 3 and 3 fF) and the core had
UPB and BOOST as ports. Seen: 5 of the dc bench's 80 runs stopped with "timestep too
small" on VDD (four at ff_hot, one at ss_hot, 0.17 to 0.89 us), where the netlist before
the supervisor had run all 80. The other regulation benches ran. Cause: as with the
standard cells, where the time step fails moves with any change to the netlist. Fix:
rail_reg keeps the netlist that the regulation benches had before the supervisor, so
their CLK, UPB and BOOST loads leave out its 3 to 8 fF of gates against 25 to 30 fF of
wire.

## Raw files: a truncated binary file read as whole
Run: the raw reader's tests, with spicelib's RawRead. Seen: a binary file cut exactly at
a point boundary passed, because spicelib reads traces only when they are asked for.
Fix: the wrapper in model/rawfile.py reads every trace at once, checks the point count
against the header and rejects values that are not finite. tests/test_rawfile.py keeps
the case.

## Range and re-enable benches: the stress script found a net not saved
Run: the whole sign-off on a clean clone of commit 70f0172 (CI). Seen: every run of the
range and re-enable benches gave no value: tools/stress.py stopped with "1 device nodes
not saved, first: xdut.xcore.upb". Cause: commit 6882f70 moved these benches to rail_reg,
where UPB and BOOST are nets inside the core, while their save list (build/stress.inc)
was still made from the main bench, where rail_top brings both out of the core. The dc
bench, rerun for that commit, saves no stress nets, so it did not show the fault. Fix:
make writes build/stress_reg.inc from the range bench's netlist, and both benches
include it; the range bench then ran at every corner and both ranges with its stress
figures (2.47 to 2.94 V).

## Whole circuit: trapezoidal integration stops where gear runs
Run: the whole sign-off on a clean clone of a trial commit that set `method=trap` for
every whole-circuit bench (and the dc bench back at trtol 7), to shorten the run, which
took 45.5 minutes in CI on landing against the 37.5 of the run before the supervisor.
Seen: five of the first 110 runs stopped with "timestep too small", the trouble named at
VDD (dc: ff_hot and ss_cold_hv high range, ss_hot low range, one sample each; step at tt,
high range, at 1.886 us; ripple at ss_cold, low range); the run was stopped there. A run
of the step bench at tt beside one under gear, on an otherwise idle machine, had looked
40% faster, but it was the run that had stopped at 1.886 us: per microsecond of circuit
trap took 52 s against gear's 60 s (9211 time points with 9.2 Newton iterations each,
against 19112 with 3.9), so it saves about a seventh. The dc bench at tt gave 4332 time
points against 5933, 38.9 s against 42.7. Not adopted: gear stays, with trtol 10 in the
dc bench. A capacitance of 50 pF on VDD cleared one of the stops and not the iq bench's
with the logic as transistors, which moved by 1 ns, so VDD is only the first node that
ngspice checks, not the cause.

## Whole circuit: the time step fails on a NaN, not on VDD
Runs: the iq bench at tt, low range, with `.option maxord=1` removed (through `signoff
sim` and then by hand); the dc bench at ff_hot without trtol 10, both ranges with their
mismatch samples (`signoff sim signoff/rail.toml dc --corner ff_hot -j 3`). Seen: the iq
bench stopped at 0.876 us. The dc bench stopped at samples 5 and 7 of the low range (0.726
and 0.586 us) and gave 1.197 to 1.214 V in its other 16 runs, 14.3 CPU-minutes for all 18
(about 0.8 a microsecond). Every stop named node vdd at a time step of 1.25e-21 s, a fixed
delay after a CLK edge (0.70 to 0.73 ns at tt, 1.15 ns at ff_hot), while the sequencer's
phases and the pump's gate drivers switch. Rerun by hand with `set ngdebug` and `.option
noopiter` (so that the operating point's own warnings do not use up ngspice's limit of
ten), sample 5 printed "non-convergence, node vdd is nan" at the stop. The Newton solution
had become NaN, and every retry down to the smallest step failed. vdd is only the first
node that ngspice checks after the source node. Cause: not found. Some device evaluation
returns NaN. No node without capacitance was found: the kit's cell netlists give every lv
device its junction areas, and the supply and block feeds end on device junctions. The
operating point's first Newton iteration gives NaN as well, with any one block left out
and with only the array, the sequencer or the pump beside rail_out, while one hv inverter
or one device alone does not, so that NaN was not traced to a device either. Not mended:
the iq bench keeps backward Euler and the dc bench trtol 10.

## iq bench: capacitance on the logic and the supply only moved the stop
Runs: the iq bench at tt, low range, under gear, by hand, with added loads. Seen: 50 fF
from the logic's supply (VSUP) to VSS stopped it at 0.956 us and 100 fF at 0.636 us. The
50 fF with 200 fF on each of the core's five supply feeds stopped at 0.876 us, the time of
the unchanged deck. 0.2 fF on every internal node of the kit's cells stopped it at 0.166
us, and at 0.196 us with the 100 fF as well. The supply as an SoC grid (1 nH and 50 mOhm
to a 1 nF grid capacitance, 0.2 Ohm to the pin, 20 pF on VDD), added to the 50 fF and the
feeds' 200 fF, stopped it at 12 ns, naming the node between the inductance and its
resistance. Cause: as in the entry above, the stop is a NaN in the Newton solution, and
these loads only change which clock edge meets it. Fix: none of these loads was kept.

## Whole circuit: a 0.1 ns step limit ran the dc stops, not the iq bench's low range
Runs: the dc bench at ff_hot, low range, samples 5 and 7, by hand, with itl4 50, and with
the maximum step (the tran line's fourth field) at 0.1 ns instead of 1 ns; the iq bench at
tt under gear with the same limit. Seen: itl4 50 stopped sample 5 at the same 0.726 us, so
more Newton iterations do not recover once the solution is NaN. With the 0.1 ns limit
samples 5 and 7 ran to their end (1.2029 and 1.1992 V) and sample 3 gave 1.2144 V against
1.2143 V at 1 ns, in about 72 s a run against 48 s. The iq bench's low range stopped at
1.248 us, after 5.2 CPU-minutes. Its high range ran to its end in 11.0 CPU-minutes, with
254.5 uA (9.6 uA for the supervisor) against 254.7 uA by backward Euler. Cause: a shorter
step avoids the Newton iteration that diverges across the clock edge in the dc bench, but
not in every run of the iq bench. Fix: not adopted, because it is a per-bench setting that
costs half as much time again and does not run the iq bench.

## Whole circuit: the NaN comes from a Newton step that overshoots
Runs: the operating point of the dc bench's deck at ff_hot, low range, sample 5, cut down
to rail_seq and rail_pump beside the sources (about 0.3 s a run), by hand. Seen: the
first Newton iterations gave NaN under KLU and under the Sparse solver, and leaving out
any one of the four pump units, or rail_seq, removed it. `.option nodedamping`, which
scales down Newton steps of more than 10 V (ngspice applies it to operating points only),
removed the NaN, and so did a `.nodeset` of every node at the converged solution. One
sg13_hv_nmos alone gave finite currents up to 1e6 V across it and failed at 1e20 V. Cause:
the kit's PSP103 Verilog-A has no `$limit`, so the OSDI devices get no Newton voltage
limiting, and an iteration that overshoots reaches voltages at which the model returns
NaN. ngspice's OSDI load evaluates every device at the last Newton iterate, and after a
failed time step ngspice retries with a step eight times smaller without going back to the
last accepted solution, so a NaN iterate is met again by every retry down to 1.25e-21 s.
This is why no setting or load held from one netlist to the next: each only changes which
step meets the overshoot. Fix: none in the circuit; the entries below try shared settings.

## Whole circuit: the NaN step falls on the sequencer's phase pair
Runs: the dc bench at ff_hot, low range, sample 5, without trtol 10, by hand, saving P1,
P2, the pump's Q1 and Q2 and the comparator's UP and UPB. The same deck was then run with
2 fF more on P1 and on P2 only (CWP1 and CWP2 at 37 fF), and with 2 fF more on CKC only.
Seen: the unchanged deck stopped at 0.726 us. At its last accepted point P1 was rising
through 1.50 V, P2 had begun to fall (1.80 V) and Q2 was falling through 1.06 V, while UP
and UPB were still. The steps there were 0.07 to 0.12 ns. With 2 fF more on P1 and P2 the
run stopped at 0.326 us, 20 clock cycles earlier, at the same point of the edge (P1 at
1.48 V, P2 at 1.81 V, Q2 at 1.11 V). With 2 fF more on CKC it ran to its end with 1.20287
V, the figure of the run at trtol 10. Both stops end at a step of 1.25e-21 s on "timestep
too small". ngspice prints at most ten NaN warnings, and the operating point's first
Newton iterations use them all (with `.option noopiter` as well), so the transient showed
only the stop.
Cause: the stop falls where the NAND pair that makes P1 and P2 regenerates and drives the
pump's NOR, and only the step sequence at that edge decides whether it is met. This fits
the regenerative-stage singularity: for a step near 0.1 ns, C/h of these nodes is close to
the pair's gm, so the Newton step can overshoot to a voltage at which the PSP model gives
NaN. The retries point to the poisoned restart. At 1.25e-21 s, C/h dominates every node and
Newton from the last accepted point would converge, so the retries must start from the
diverged iterate that ngspice's OSDI load keeps.
Fix: none in the netlist. The loads that move the edge only move the stop.

## Whole circuit: gear with reltol 1e-4 stops the iq bench's low range
Runs: the decks that `signoff sim` wrote, by hand, with `reltol=1e-4` added to the [spice]
options, dc's trtol 10 and iq's maxord 1 removed, and the tran lines unchanged. The
figures are set against the present settings (gear with trtol 10 for dc, backward Euler
for iq, 140.0 and 254.7 uA in about 34 minutes a run).

| bench | corner | range | sample | present | reltol 1e-4 |
|---|---|---|---|---|---|
| dc | ff_hot | low | 5 | 1.202871 V | 1.202916 V, 111 s |
| dc | ff_hot | low | 7 | 1.199210 V | 1.199312 V, 122 s |
| dc | tt | low | none | 1.199132 V, 51 s | 1.199248 V, 132 s |
| iq | tt | low | none | 140.0 uA | stopped at 1.965 us, 876 s |
| iq | tt | high | none | 254.7 uA | not at its end after 1289 s, stopped by hand |

Seen: the dc stops ran, at 2.2 to 2.6 times the 51 s of the tt run at trtol 10, and two
of the three figures moved by 0.10 and 0.12 mV. The iq bench's low range stopped on
"timestep too small" at 1.965 us, naming node clk. Cause: the smaller tolerance only
moves the iteration that diverges. Fix: not adopted.

## Whole circuit: a 0.1 ns step limit with reltol 1e-4
Runs: as for reltol 1e-4 alone, with the maximum step (the tran line's fourth field) at
0.1 ns as well.

| bench | corner | range | sample | present | 0.1 ns, reltol 1e-4 |
|---|---|---|---|---|---|
| dc | ff_hot | low | 5 | 1.202871 V | 1.202902 V, 149 s |
| dc | ff_hot | low | 7 | 1.199210 V | 1.199178 V, 175 s |
| dc | tt | low | none | 1.199132 V, 51 s | 1.199224 V, 182 s |
| iq | tt | low | none | 140.0 uA | 139.6 uA (9.8 uA for the supervisor), 1659 s |
| iq | tt | high | none | 254.7 uA | not at its end after 963 s, stopped by hand |

Seen: every dc run and the iq bench's low range reached their end (the high range was not
run to its end), and every dc figure is
within 0.1 mV of the present one. A dc run costs 3.6 times the run at trtol 10. Cause: the
shorter step keeps the phase pair's edge away from the steps that diverge, and the smaller
tolerance does the same in the iq bench's low range, where the limit alone had stopped at
1.248 us. Fix: not adopted. With the whole circuit at 1.05 to 1.16 CPU-minutes a
microsecond, one shared option that makes a dc run 3.6 times dearer takes the 80 dc runs
alone from about 68 to about 245 CPU-minutes, and the other whole-circuit benches would
take it as well, against a whole run that must stay within 372 CPU-minutes.

## Whole circuit: a 50 ps step limit under gear
Runs: as above, with the maximum step at 50 ps and ngspice's default tolerances (reltol
1e-3, trtol 7).

| bench | corner | range | sample | present | 50 ps |
|---|---|---|---|---|---|
| dc | ff_hot | low | 5 | 1.202871 V | 1.202944 V, 142 s |
| dc | ff_hot | low | 7 | 1.199210 V | 1.199178 V, 125 s |
| dc | tt | low | none | 1.199132 V, 51 s | 1.199212 V, 138 s |
| iq | tt | low | none | 140.0 uA | 140.1 uA (9.9 uA for the supervisor), 1308 s |
| iq | tt | high | none | 254.7 uA | not at its end after 756 s, stopped by hand |

Seen: the dc runs reached their end within 0.1 mV of the present figures at 2.7 times
the cost of a run at trtol 10, and the iq bench's low range ran as well (the high range
was not run to its end), at about two
thirds of a backward-Euler run. Cause: as with the 0.1 ns limit, the step stays short
through the phase pair's edge. Fix: not adopted, for the cost, as with the 0.1 ns limit.

## Whole circuit: backward Euler for every bench
Runs: as above, with `maxord=1` in the [spice] options and the tran lines unchanged.

| bench | corner | range | sample | present | maxord 1 |
|---|---|---|---|---|---|
| dc | ff_hot | low | 5 | 1.202871 V | 1.202923 V, 222 s |
| dc | ff_hot | low | 7 | 1.199210 V | 1.199333 V, 214 s |
| dc | tt | low | none | 1.199132 V, 51 s | 1.199379 V, 238 s |

Seen: the dc runs reached their end at 4.2 to 4.7 times the cost of a run at trtol 10,
and two of the three figures moved by 0.12 and 0.25 mV, beyond the 0.1 mV that the
other settings agree within. The iq bench already integrates by backward Euler and runs
both ranges at about 34 minutes a run. Cause: backward Euler is first order and takes more,
shorter steps for the same truncation error. The shift was not traced. Fix:
not adopted, for the cost and the shifted figures.

## Supervisor: the reworked logic over its current and run-time budgets
Runs: on a branch that brought EN and RANGE into rail_ls, blanked the run rule for 64
cycles after each RANGE edge, raised the fall count to 32, synchronised the reset release
through the kit's clock gate and made every logic view from the routed netlist (58
cells, 21 flip-flops, four sg13g2_lgcp_1, three clock-tree buffers on the qualification
clock): the iq bench at tt, the main bench at tt, the ls bench at every corner, and the
range and re-enable benches on rail_top at every corner with the logic under d_cosim.
Seen: the main bench met its rows (PG rose at 5.31 us and held through the steps), the
ls bench met the reset filter (0.58 to 2.14 us) and the EN reset (0.73 to 1.86 ns), and
PG led VOUT's fall through 1.08 V by 35 to 89 ns with EN falling under 20 mA. But the
supervisor drew 18.1 uA in the low range with PG high (iq 148.2 uA against the 150 uA
limit), the iq bench's high range had not finished after signoff's 60 minutes, and PG
fell 1.29 us after a high to low RANGE change at ss_cold and ss_hot, where the loop lowers
VG in one run of 67 and 76 DOWN decisions at 1.62 V against the 64 blanked. Moving the
range and re-enable benches to rail_top, with their edges after PG's rise from the
presets, took them from 52.2 to 78.5 CPU-minutes. From the presets the logic under
d_cosim also needs RG set high at t = 0, or its registers stay unknown. Cause: four clock
gates, two latches and the clock inverter switch at 50 MHz, the logic's transistor view
is larger and slower to integrate by backward Euler, and the blanking was sized from the
corners at 1.8 V. Fix: not landed. Only the EN reset, which needs no change to the logic,
went into rail_ls (below).

## Supervisor: EN low resets the logic at once
Run: ls bench at every corner, EN low for 100 ns, rail_ls driving the kit's cells as
loads. Seen before: PG waited for the 16th forced UP decision or the reset filter's 0.54
to 2.1 us after EN fell, while VOUT left 1.08 V 79 ns after the edge at 5 mA (design
review F12). Fix: rail_ls shifts EN into the VOUT domain and its output stage became a NOR
of the filter node and EN's inverted level, so EN low asserts the logic's reset one stage
after its shifter, and the logic clears PG asynchronously. A short EN pulse releases the
reset as EN rises, as BOOST's fall does. The ls bench now runs in CI at every corner
with its rows (ls_en_reset 0.76 to 1.91 ns). With the kit's cells as its loads it took 24
CPU-minutes for its ten runs, so the cells became their Liberty pin capacitances, which
took 2.5 CPU-minutes and moved every row's figure by at most 0.2 ns and 0.03 us.

## Supervisor: a 128-decision blank in the run counter doubled the logic
Run: the RTL with the run counter widened to 7 bits (fall at 32 equal decisions, at 128
while a RANGE edge is blanked) and the qualification clock through sg13g2_lgcp_1,
synthesised (74 cells, 15 flip-flops), and its transistor view alone at tt, 1.2 V, 50 MHz,
3 us by backward Euler beside the landed 44-cell view, outside CI. Seen: 3 min 55 s
against 2 min 19 s for the same 3 us, and 8.39 uA against 6.26 uA from VOUT. Cause: the
wider counter's compares and incrementer, and the clock gate's internal clock inverters,
which switch in every cycle. Fix: the blank is counted in the qualification counter,
which is idle while PG is high (one more bit, 7 bits), the run counter saturates at 31,
and the plain NOR gate stays, made glitch-free by moving PG to the rising edge after its
decision; RANGE is retimed in rail_ls so that it too changes only while clk is high.
66 cells, 6.22 uA and 3 min 5 s in the same run.

## iq bench: the stop moved to the logic's reset release
Run: iq bench at tt, low range, with RANGE retimed in rail_ls and the 66-cell logic as
transistors; then the same deck by hand with the retimer's nodes set by .ic, with gear's
second order, with the Sparse solver in place of KLU, and with 0.1 ns steps to 12 ns
printing RSTB. Seen: "timestep too small" at 10.2 to 10.9 ns, trouble on VDD, in every
variant run to 3 us; the .ic deck passed when run to 40 ns only, and stopped at 10.2 ns
when run to 3 us, so the first step sequence alone decides. RSTB, released when the
presets' BOOST clears RG, rose at 0.1 V/ns through the pull-up of the reset NOR and
crossed the cells' threshold at 10.3 ns, the point of every stop. Cause: the seven
RESET_B pins sat at their threshold together for several nanoseconds, the overshooting
Newton step of the sections above. Fix: rail_ls squares the reset with two inverters, so
the pins see an edge of well under a nanosecond, and the retimer's four stack nodes got
their 0.2 fF wire estimates. The low range then ran to its end (iq_low 140.93 uA, tt).
The same deck with the wire estimates alone also ran to its end (140.92 uA), so these
runs do not show that the slow edge was the cause: the stop still moves with the step
sequence (design review F18).

## Main bench: the retimer stopped ff_hot
Run: main bench at every corner, high range, with RANGE retimed in rail_ls. Seen: tt,
ss_cold, ss_hot and ss_cold_hv met every row; ff_hot stopped with "timestep too small"
at 6.93 us, "cause unrecorded". The same run with the Sparse solver in place of KLU, and
with the 0.2 fF wire estimates on the retimer's stack nodes under KLU, ran to its end
with the same figures (PG at 4.118 us, 65.94 mV). Cause: the NaN step of the sections
above, moved by the new nodes. Fix: the wire estimates, which the schematic lacked; the
solver stays KLU, since Sparse ran the dc bench's ff_hot sample 5 into its stop at
0.726 us without trtol 10 as KLU does, and stopped the iq bench's low range at 10.4 ns.

## Datasheet: the stopped clock's droop taken from an estimate
Run: rail_reg with the lumped array at 10 mA, VREF 1.000 V, CLK at 50 MHz through 50 ohm
stopped low at 2.195 us, run to 32 us, tt and ss_hot (a throwaway deck outside CI, not
committed). Seen: VG fell 1.62 mV/us at tt from 2.3 to 27.2 us, and at ss_hot 2.3 mV/us
over the first 2.7 us and 1.9 mV/us from 17.2 to 27.2 us. VOUT crossed 1.165 V 26.7 us
after the stop at tt and 14.6 us after it at ss_hot. Cause: the datasheet's 1 mV/us and
25 to 35 us came from an estimate in the design review, which no bench checked. Fix: the datasheet,
README and design review F7 give no rate, and state the band exit as within tens of
microseconds, under 25 us at ss_hot.

## Datasheet: the RTL needs delayed cell outputs
Run: ctrl_tb in Icarus on rtl/rail_ctrl.sv with the kit's cell models as the logic bench
copies them but without its 0.1 ns on Q and Q_N, then on the synthesised netlist with the
same models (outside CI). Seen: 1294 mismatches on the RTL, with PG never high, and 0 on
the netlist. ctrl_reset_tb gave 0 unknown outputs either way. Cause: last_latch opens on
the clk edge that clocks the high run bits through run_gate, so at zero delay those flops
read the new decision and the run counter never clears. Fix: the datasheet's Supervisor
section says that the RTL must be simulated with the cells' register and latch outputs
delayed, and the ctrl_bench row names those models.

## Datasheet: the lumped M1 segments carry one gate-contact resistance each
Read: layout/lump.py, which writes each of M1's four segments as one sg13_hv_nmos of
750 fingers, and the kit's PSP103 source, whose gate resistance is RSHG's term plus NF
times RGO per finger with the current scaled by MULT times NF. With the hv NMOS card's
RGO of 35 ohm, a 750-finger instance sees about 35 ohm in its gate, where the drawn
fingers, one device each, see RGO shared among 750. Not run here: no step was simulated
with another netlist of the array. Cause: the lumped netlist merges the fingers that the
model treats as one gate contact. Fix: the README and datasheet say that the step and
deviation figures are pessimistic against the drawn array. The netlist is unchanged.

## iq bench: both runs past signoff's 60-minute time-out
Run: `.ci/run` on a clean clone of 16d92f7 (documents changed since 2502e08, netlists
and benches the same), 8 cores, empty HOME; then the iq bench alone at tt, high range,
on the same machine with nothing else running. Seen: the clean-clone run ended SIGNOFF
FAIL for the whole circuit, because iq_high and iq_low had not finished after 60
minutes. The other rows passed or failed as in the run of 2502e08 (range_vin and
reenable_vin unmet and pending, faults 4 of 4, array SIGNOFF PASS), in 97.3 minutes and
597 CPU-minutes of process time. The run alone took 58.9 minutes and gave 255.4 uA, the
figure of 2502e08's run, where a run took about 36 minutes. Cause: a slower machine, as
the figure is unchanged, and in CI the load of the other runs. The time steps were not
counted. Fix: none yet. The bench's cost is the open item of the run's budget, and no
time-out is raised.
