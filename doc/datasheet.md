# rail datasheet

rail is a capacitor-less 1.2 V on-die regulator for IHP SG13G2. It supplies the clocked
logic of a SerDes retimer from a 1.62 to 1.98 V supply, with no decoupling on the rail,
from -40 to 105 C. Every figure below names the run that made it and whether it comes
from the schematic, the extracted layout or the model. In the whole-circuit rows the
output array is simulated through its lumped extraction and every other block as
schematic transistors with estimated wire loads. There each of M1's four segments is one
device of 750 fingers, to which the kit's model gives a single gate-contact resistance
where the drawn fingers have one each, so the step and deviation figures are pessimistic
against the drawn array.

## Function

An NMOS source follower (M1, 3,000 fingers of 10 um at L 0.45 um) drives VOUT. Its gate
VG sits near 2.0 V at tt and is held by a 103 pF cap_cmim. A replica M2, 16 fingers of
the same unit drawn among M1's rows, carries 1/187.5 of the mid-range load into an rppd
load and an rhigh divider. Twice a clock cycle a clocked comparator compares the divider's
tap VFB with VREF. The pump then moves VG by a small packet up or down, so the replica's
source, and with it VOUT, settles at 1.2 V.

The loop is slow and does not answer load steps. Between the ends of a range the rail
moves by the change of M1's gate-source voltage, about 70 mV in the high range.

### Blocks

| block | what it contains |
|---|---|
| rail_array | M1 and M2 in one drawn array, M2 in common centroid with dummies at each row end |
| rail_out | C1 on VG, the rppd bias R1 on VOUT with its RANGE segment, the VG pull-down for EN low |
| rail_replica | M2's rppd load, the six-unit rhigh divider (VFB at 5/6 of VREP), RANGE and EN switches |
| rail_cmp | a cascoded NMOS preamplifier (gain 7.5-7.8), a StrongARM, equal buffers and a NOR latch; UP is forced high while EN is low |
| rail_clamp | sets the pump input VIN to an up level (about VG/2 + VT/2, floor 1.25 V, cap 1.55 V) or a down level (about VG/2 - VT/2) from rhigh taps of VG |
| rail_pump | eight capacitive-doubler units of 0.25 pF; one runs in the low range, two in the high range and all eight under BOOST |
| rail_seq | the clock buffer, CKC, the P1/P2 phases that overlap high, the BOOST flip-flop and its counter of UP decisions, and the segment enables |

BOOST is set while EN is low and after eight UP decisions in a row, and a DOWN decision
clears it. Start-up therefore runs on all eight pump units until the rail first reaches
its target.

## Ports

| port | kind | level | use |
|---|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V, 0 | VSS is the substrate |
| VOUT | out | 1.2 V | the rail, 5-20 mA (RANGE high) or 1.25-5 mA (RANGE low), no decoupling |
| VREF | in | 1.000 V | source impedance 0 to 10 kOhm |
| CLK | in | 0/VDD, 50 MHz | benches drive it through 50 Ohm with 100 ps edges |
| EN | in | 0/VDD | high runs the regulator; low pulls VG to VSS |
| RANGE | in | 0/VDD | high selects 5-20 mA, low 1.25-5 mA |
| PG | out | 0/VOUT | power good, from a kit buffer on VOUT; benches load it with a buffer input and 10 fF |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.80 | 1.98 | V |
| temperature | -40 | 27 | 105 | C |
| reference VREF | | 1.000 | | V |
| VREF source impedance | 0 | | 10 | kOhm |
| clock CLK, 0/VDD | | 50 | | MHz |
| load, RANGE high | 5 | | 20 | mA |
| load, RANGE low | 1.25 | | 5 | mA |
| load held at 5 mA after a RANGE change (t_range) | 1.0 | | | us |

## Absolute maximum conditions

The following are not protected in this version, so you must keep the regulator out of
them:

- a short on VOUT, which the replica does not see, so M1 would carry amps;
- VREF far above 1.000 V, which drives VOUT towards VDD;
- a stopped clock. VG then droops, and the rail leaves the DC band within tens of
  microseconds (in less than 25 us at the slow, hot corner at 1.62 V, schematic with the
  lumped array, a 10 mA run with the clock stopped, outside CI). PG falls within 1 us of
  the stop, but nothing restarts the clock.

## Main figures

The README's table of results holds every row of the specification and of the project,
with its limit and the worst figure at each corner, and names its runs. The table below
comes from the whole run of commit 387c4bf (`make test` on a clean clone), except
where a row names another run.

| parameter | min | typ (tt) | max | unit | source, run |
|---|---|---|---|---|---|
| mean DC output, 10 mA or 2.5 mA, 80 runs with mismatch | 1.191 | 1.208 | 1.214 | V | schematic with lumped array, dc bench run alone at every corner |
| output, high-range steps 5 to 20 mA | 1.123 | | 1.255 | V | schematic with lumped array, step bench |
| output, low-range steps 1.25 to 5 mA | 1.162 | | 1.236 | V | schematic with lumped array, step bench |
| ripple at the range floor | 1.6 | 8.3 (high) | 10.9 | mV pp | schematic with lumped array, ripple bench |
| start-up from EN to the DC band | 2.5 | 3.8 (high) | 7.1 | us | schematic with lumped array, startup bench |
| recovery after a 100 ns EN-low pulse at 20 mA | 0.64 | 0.75 | 0.85 | us | schematic with lumped array, reenable bench |
| largest deviation from 1.2 V, start-up then steps | | 66 | 76 | mV | schematic with lumped array, main bench |
| highest voltage across any device | | 2.70 | 2.94 | V | schematic with lumped array, main, range and reenable benches |
| comparator offset, input-referred, 30 samples | | 1.80 (sigma) | | mV | schematic, cmp_offset bench |
| comparator decision time | 1.10 | 1.29 | 2.20 | ns | schematic, cmp bench |
| supply rejection at 100 MHz, 10 mA | | 18.4 | | dB | schematic with lumped array, psrr bench |
| M2 against M1 gate-source voltage, 30 samples | -1.63 | 0.19 | 3.11 | mV | extracted layout (Magic), track bench, whole run of ab6268f |

The min and max columns are the extremes over the five corners and both ranges.

On the present array, 4 of the dc bench's 80 mismatch runs stop with "timestep too small"
(whole run of ab6268f); its other runs give 1.191 to 1.214 V. The four, rerun outside CI by
backward Euler, give 1.193 to 1.204 V. The row dc_mean stands on the pending list.

## Quiescent current by block

The currents below were simulated with the iq bench at tt, 1.8 V and 27 C, with the load at
the floor of each range, in the whole run of commit 1d91fee. The array is its schematic here,
since the quiescent-current rows are judged on schematic transistors, and the supervisor's
logic is the kit's standard-cell transistors, integrated by backward Euler (see
Supervisor). Each block's share is the current in its VDD feed, except for the replica,
where it is the drain current of M2. The last row holds R1 and leakage.

| block | high range, uA | low range, uA |
|---|---|---|
| rail_seq (clock buffer, phases, BOOST counter) | 26.0 | 25.8 |
| rail_pump drivers | 24.6 | 14.9 |
| rail_cmp with its preamplifier | 20.6 | 20.4 |
| rail_clamp, with the pump charge drawn through it | 79.6 | 45.3 |
| replica branch (M2) | 53.5 | 13.4 |
| supervisor's VOUT feed: rail_ls and rail_ctrl | 9.9 | 10.0 |
| R1 and the rest | 40.6 | 10.4 |
| total (iq_high, iq_low) | 254.8 | 140.2 |

The supervisor draws from VOUT and so from VDD; its share is the current in its VOUT
feed. PG is left unloaded in this bench, since it holds still through the window.

## Model

The Python model in model/ predicts the rail from the blocks' own simulations at the same
corner, and reaches records that no transient can, such as a 1 ms random load profile. The
model bench (`make sim BENCH=model CORNER=tt`) simulates, through the netlist that
signoff supplies (the lumped extraction of the array, schematic transistors elsewhere):
the array's gate-source voltage against current for M1 and M2, the preamplifier's gain
and offset, C_G and Cgs, the pump's packet at both clamp levels, the output stage's
response to a 200 ps edge, and .noise of the output stage. It then fits the model and runs
the whole circuit through one high-range step from 5 to 20 mA, whose minimum the model
must match within 15 mV (model_agreement).

The DC point is VREF times the divider's ratio plus M2's gate-source voltage at its
current, less M1's at the load. Its spread is taken from the kit's mismatch constants and
the devices' sizes (comparator pair, divider, M1 against M2). The loop makes one decision
a cycle and lands a packet on each clock edge. The noise figure is an estimate from .noise
of the output stage with VG held, because ngspice has no periodic noise analysis and its
devices are silent in transient.

The figures below come from the model bench in the whole run of commit 387c4bf (`make test`
on a clean clone), where the transistors' step comes 0.8 us after the preset; the model's
own rows are the same as in the runs of 3d617ba and 30b3f78, whose step came at 1.2 us.
The transistor rows are the whole circuit with the array's lumped
extraction. The DC error's worst case is the systematic error plus three sigma of the
mismatch terms, at 10 mA in the high range. The profile holds steps between 5 and 20 mA
with 200 ps edges for 1 ms of loop time (seed 20261223).

| figure | tt | ss_cold | ss_hot | ss_cold_hv | ff_hot | unit | source |
|---|---|---|---|---|---|---|---|
| minimum after the 5 to 20 mA step, model | 1.133 | 1.139 | 1.122 | 1.137 | 1.137 | V | model |
| minimum after the 5 to 20 mA step, transistors | 1.134 | 1.139 | 1.124 | 1.135 | 1.134 | V | schematic with lumped array |
| difference (model_agreement, at most 15) | 0.5 | 0.2 | 1.5 | 1.5 | 3.4 | mV | model against schematic |
| DC output at 10 mA | 1.200 | 1.198 | 1.196 | 1.198 | 1.205 | V | model |
| DC error sigma from mismatch | 2.82 | 2.83 | 2.92 | 2.78 | 2.82 | mV | model |
| DC error, worst case (model_dc_band, at most 35) | 8.5 | 10.9 | 13.1 | 10.7 | 13.9 | mV | model |
| droop, 5 to 20 mA | 90.8 | 80.6 | 101.9 | 81.4 | 97.1 | mV | model |
| ripple, high range | 9.6 | 5.2 | 5.3 | 10.1 | 11.4 | mV pp | model |
| output noise, estimate | 24 | 22 | 26 | 22 | 26 | uV rms | model, from .noise |
| 1 ms random profile, lowest | 1.126 | 1.135 | 1.119 | 1.131 | 1.131 | V | model |
| 1 ms random profile, highest | 1.248 | 1.242 | 1.245 | 1.242 | 1.251 | V | model |

The model's ripple is set by one cycle of loop delay, which is not fitted to the
transistors' limit cycle, so it reads 9.6 mV at tt where the ripple bench shows at most
8.3 mV.

## Supervisor

PG is a flag of the loop, not a monitor of VOUT: it never senses the rail. rail_ls brings
CLK, UP, BOOST and EN into the VOUT domain through hv inverters, retimes RANGE to the
logic's clock through a master-slave pair of clocked inverters, holds a clock-presence
detector (CKOK) and passes BOOST to the logic's reset only once BOOST has stayed high for
0.55 to 2.02 us (ls_filter_min and ls_filter_max), so a boost that a load step re-arms
does not reset it. EN low asserts the reset within 1.32 to 3.43 ns (ls_en_reset), and two inverters give the reset an edge of under a nanosecond. rail_ctrl
(rtl/rail_ctrl.sv, powered from VOUT) rises PG after 64 decisions with no run of more
than 8 equal decisions, and drops it after 32 equal decisions in a row (lost regulation:
supply too low, or VG at its limit), or at once when CKOK falls or the reset asserts.
The RTL relies on the delay of the decision latch's output, so you must simulate it with
the cells' register and latch outputs delayed, as the logic bench does. With zero-delay
cell models the run counter never clears and PG stays low. The synthesised netlist passes
the logic bench with either set of models.
After a RANGE edge with PG high, the loop moves VG to the other range's level in one run
of up to 76 decisions (ss_cold and ss_hot at 1.62 V), so the fall is blanked for the next
128 decisions (2.56 us at 50 MHz); a run still going on when the blank ends drops PG at
once. PG moves at the rising edge of the logic's clock after the decision that sets or
clears it. The transistor and d_cosim views are the project's own 66-cell synthesis of
the RTL; the flow's timing rows judge a 75-cell re-synthesis of the same RTL (design
review F19).

PG in each mode of this version:

| mode | PG |
|---|---|
| start-up from EN | rises 4.1 to 8.7 us after EN (schematic, main bench, high range, every corner) |
| load steps within a range | stays high (schematic, main bench, high range, every corner) |
| RANGE change | stays high through the re-settling, the new range's extreme load 1.0 us after the edge and the blank's end (schematic, logic under d_cosim, range_pg bench on rail_top at 5 mA, outside CI: PG drops 0 both ways at every corner but ss_cold_hv from high to low, where ngspice stopped at 1.6 ns, design review F18; that case held on the netlist before the reset's inverters; VOUT 1.123 to 1.254 V) |
| EN falling | falls at once: rail_ls resets the logic 1.32 to 3.43 ns after EN falls (schematic, ls bench, every corner at 1.08 and 1.32 V) and the reset clears PG asynchronously (ctrl_bench). VOUT leaves 1.08 V 79 ns after EN falls at 5 mA and tt. No whole-circuit row measures the lead yet |
| clock stops | falls within 1 us: CKOK falls 146 to 661 ns after the clock stops high or low (schematic, ls bench, every corner at 1.08 and 1.32 V) and clears PG at once (ctrl_bench) |
| supply below its range | falls after 32 equal decisions, once VG is at its limit (RTL and gate level, ctrl_bench; no whole-circuit run) |

A RANGE change while a load step's run is still going on is outside the RANGE protocol:
the blank starts at the edge whatever the loop is doing, so you must hold the load at
5 mA from before the edge until t_range after it.

| figure | min | typ (tt) | max | unit | source, run |
|---|---|---|---|---|---|
| PG rise after EN, high range, 240 ohm and steps | 4.11 | 5.29 | 8.65 | us | schematic, logic under d_cosim, main bench at every corner |
| PG falls during the main bench's load steps | | 0 | 0 | times | schematic, logic under d_cosim, main bench at every corner |
| PG after reset release | | 64.4 | | cycles | schematic, logic as transistors, supervisor bench, tt |
| PG fall after the clock stops | | 253 | | ns | schematic, logic as transistors, supervisor bench, tt |
| rail_ls and rail_ctrl, PG high, 1.2 V | | 9.6 | | uA | schematic, logic as transistors, supervisor bench, tt |
| rail_ls and rail_ctrl while PG qualifies, 64 cycles | | 26.6 | | uA | schematic, logic as transistors, supervisor bench, tt |
| CKOK fall after the clock stops, high or low (ls_clock_stop_high, ls_clock_stop_low) | 146 | | 661 | ns | schematic, ls bench, every corner at VOUT 1.08 and 1.32 V, `signoff sim` outside CI on this version's netlist |
| logic reset after BOOST rises (ls_filter_min, ls_filter_max) | 550 | | 2016 | ns | schematic, ls bench, as above |
| logic reset after EN falls (ls_en_reset) | 1.32 | | 3.43 | ns | schematic, ls bench, as above |
| reset release after a 100 ns EN pulse ends | 1.7 | | 5.2 | ns | schematic, ls bench, as above |
| reset line's lowest level under a 180 ns BOOST (a load step's) | 1.079 | | 1.318 | V | schematic, ls bench, as above (the level is VOUT) |
| rail_ls current, its own | 0.47 | | 0.76 | uA | schematic, ls bench, as above |
| RANGE retimed: RNGS after the capturing edge of CKS | 1.63 | | 5.51 | ns | schematic, ls bench, as above |
| RANGE retimed: RNGS settled before CKS falls (ls_range_margin) | 3.24 | | 8.10 | ns | schematic, ls bench, as above |
| rail_ls and rail_ctrl, PG high, low range | | 10.9 | | uA | schematic, logic as transistors, iq bench at tt, `signoff sim` outside CI on this version's netlist |
| rail_ls and rail_ctrl, PG high, high range | | 10.4 | | uA | schematic, logic as transistors, iq bench at tt, as above |
| logic bench failures (ctrl_bench) | | 0 | | | RTL and gate level in Icarus, the kit's cell models with register and latch outputs delayed 0.1 ns, whole sign-off run |
| unknown outputs after reset (ctrl_reset) | | 0 | | | RTL and gate level in Icarus, whole sign-off run |
| routing violations (ctrl_route) | | 0 | | | kit's OpenROAD flow, whole sign-off run |
| worst setup slack, slow corner, 5% derate (ctrl_setup) | | 3.54 | | ns | routed netlist, `signoff sim` of ctrl_flow on this version |
| worst hold slack, fast corner, 5% derate (ctrl_hold) | | 0.095 | | ns | routed netlist, as above |

The main bench's PG figures come from the whole run of commit 387c4bf, and the ls bench's
from `signoff sim` of this version at every corner, as CI runs it with the logic's pin
capacitances as its loads. The supervisor bench's figures come from `make supervisor` at
tt, outside CI, on this version. The benches that measure regulation (dc, step, ripple, psrr, range, reenable,
startup and the model's step) hold the core and array without the supervisor (rail_reg):
PG does not act on the rail, and these benches keep the netlist that ran whole at every
corner before the supervisor, so the supervisor's 3 to 8 fF of gates on CLK, UPB and
BOOST are left out there.
The main bench holds the supervisor with its logic under d_cosim. The iq bench holds the
logic as the kit's standard-cell transistors and integrates by backward Euler: under
ngspice's default second order, and under every tolerance setting tried, ngspice stopped
one range or the other with "timestep too small", as doc/failures.md records.

The supervisor draws 10.9 uA in the low range against its 8 uA budget, which is on the
pending list: the logic's clock pins and the run counter, which must see every decision,
take most of it, and RANGE's retimer adds about 0.3 uA.

## Curves

The plots below were drawn by tools/plots.py at tt from the whole run of commit 387c4bf.

- Start-up from EN in the high range (startup bench). VG rises under BOOST until the
  first DOWN decision, then the loop enters its limit cycle.
  ![start-up](plots/startup_tt.png)
- Start-up with PG, then four load steps of 5 to 20 mA (main bench). PG rises 64 cycles
  after the first DOWN decision and stays high through the steps.
  ![start-up with PG](plots/startup_pg_tt.png)
- The model's 1 ms random profile of high-range steps against the window (model bench,
  parameters fitted at tt).
  ![model profile](plots/model_profile_tt.png)
- The limit cycle at the low range's floor, 1.25 mA (ripple bench).
  ![ripple](plots/ripple_low_tt.png)
- High-range load steps 5 to 20 to 5 mA with 200 ps edges (step bench).
  ![steps](plots/step_high_tt.png)
- The output array as drawn (layout/rail_array.py).
  ![layout](plots/rail_array.png)

## Area

Area is reported and not binding. The output array is 165.7 x 238.6 um (39,538 um2,
extracted layout, `signoff run signoff/array.toml`), of which M1's core is 0.030 mm2. The
rest is estimated from the schematic's devices and is not drawn yet: C1 is 14 cap_cmim of
70 x 70 um (0.069 mm2), and the pump's flying caps and the other blocks take about 0.015
mm2.
