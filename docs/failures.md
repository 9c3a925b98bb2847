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
Run: cmp bench, tt. Cause: the StrongARM's cross-coupled NMOS pulls the winning side's
input drain to VSS first; that drain's charge kicks the winning gate (83 kOhm, ~0.1 pF)
down by more than the input. Fix: a double-tail latch (an integrating input stage that
drives the regenerative stage through gates only), with the same NMOS input pair and the
matched VREF network. This departs from the specification's "StrongARM": see the review.

## rail_cmp: supply current over its share
Run: cmp bench, tt. Seen: 26.9 uA. Cause: oversized clock inverter, tails and reset PMOS.
Fix: downsized; 22.8 uA toggling every cycle, 18.0 uA holding.

## rail_cmp: larger output stages made ss_hot slower
Run: cmp bench, ss_hot. Seen: 3.24 ns against 3.15 ns before. Cause: they load the
regenerative stage's outputs. Fix: reverted; ss_hot stays at 3.15 ns (limit 3 ns, open).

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
parallel (m = 6), ngspice's default reltol with gear, a 1 ns output step (0.5 ns where
steps are judged), and shorter preset runs (dc 1.5 us, ripple and iq 2 us, startup
10 us): about 1 minute a microsecond. The whole sign-off is still above the 30 minute aim.

