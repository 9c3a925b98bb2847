# rail datasheet

rail is a capacitor-less 1.2 V on-die regulator for IHP SG13G2. It supplies the clocked
logic of a SerDes retimer from a 1.62 to 1.98 V supply, with no decoupling on the rail,
from -40 to 105 C. Every figure below names the run that made it and whether it comes
from the schematic, the extracted layout or the model. In the whole-circuit rows the
output array is simulated through its lumped extraction and every other block as
schematic transistors with estimated wire loads. There is no model yet.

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
- a stopped clock, since VG then droops by about 1 mV/us and the rail leaves the DC band
  after 25 to 35 us with nothing to flag it.

## Main figures

The README's table of results holds every row of the specification and of the project,
with its limit and the worst figure at each corner, from the last whole sign-off run
(`make test`). The figures in the sections below come from the same run.

| parameter | min | typ (tt) | max | unit | source, run |
|---|---|---|---|---|---|
| mean DC output, 10 mA or 2.5 mA, 80 runs with mismatch | 1.191 | 1.208 | 1.214 | V | schematic with lumped array, dc bench run alone at every corner |
| output, high-range steps 5 to 20 mA | 1.123 | | 1.255 | V | schematic with lumped array, step bench |
| output, low-range steps 1.25 to 5 mA | 1.162 | | 1.236 | V | schematic with lumped array, step bench |
| ripple at the range floor | 1.6 | 8.3 (high) | 10.9 | mV pp | schematic with lumped array, ripple bench |
| start-up from EN to the DC band | 2.5 | 3.8 (high) | 7.1 | us | schematic with lumped array, startup bench |
| recovery after a 100 ns EN-low pulse at 20 mA | 0.64 | 0.75 | 0.85 | us | schematic with lumped array, reenable bench |
| largest deviation from 1.2 V, start-up then steps | | 66 | 74 | mV | schematic with lumped array, main bench |
| highest voltage across any device | | 2.70 | 2.94 | V | schematic with lumped array, main, range and reenable benches |
| comparator offset, input-referred, 30 samples | | 1.80 (sigma) | | mV | schematic, cmp_offset bench |
| comparator decision time | 1.10 | 1.29 | 2.20 | ns | schematic, cmp bench |
| supply rejection at 100 MHz, 10 mA | | 18.4 | | dB | schematic with lumped array, psrr bench |
| M2 against M1 gate-source voltage, 30 samples | -1.56 | 0.19 | 2.43 | mV | extracted layout (Magic), track bench |

The min and max columns are the extremes over the five corners and both ranges.

## Quiescent current by block

The currents below were simulated with the iq bench at tt, 1.8 V and 27 C, with the load at
the floor of each range, in the last whole sign-off run. The array is its schematic here,
since the quiescent-current rows are judged on schematic transistors. Each block's share is
the current in its VDD feed, except for the replica, where it is the drain current of M2.
The last row holds R1 and leakage.

| block | high range, uA | low range, uA |
|---|---|---|
| rail_seq (clock buffer, phases, BOOST counter) | 25.7 | 25.7 |
| rail_pump drivers | 24.8 | 15.1 |
| rail_cmp with its preamplifier | 20.4 | 20.5 |
| rail_clamp, with the pump charge drawn through it | 80.1 | 44.7 |
| replica branch (M2) | 53.5 | 13.4 |
| R1 and the rest | 40.5 | 10.3 |
| total (iq_high, iq_low) | 244.9 | 129.7 |

The total leaves 20 uA of the 150 uA low-range limit for the supervisor, which is not built
yet.

## Curves

The plots below were drawn by `make plots` from the last whole sign-off run, at tt.

- Start-up from EN in the high range (startup bench). VG rises under BOOST until the
  first DOWN decision, then the loop enters its limit cycle.
  ![start-up](plots/startup_tt.png)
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
