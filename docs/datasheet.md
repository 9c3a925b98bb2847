# rail datasheet: capacitor-less 1.2 V on-die regulator, IHP SG13G2

Preliminary: first-cut circuit. Every figure says where it comes from: **schematic**
(ngspice on the kit's models, every block as transistors with estimated wire loads and
junction areas), **model** (none yet: the Python model is the third step) or **extracted
layout** (none yet: the array is drawn in the second step). Each names its run.

## Function

A 1.2 V rail from a 1.62-1.98 V supply for a SerDes retimer's clocked logic, with no
decoupling on the rail, -40 to 105 C. An NMOS source follower (30 mm at L 0.45 um) drives
the rail; a bang-bang loop at 50 MHz sets its gate through a clamped bidirectional
capacitive-doubler charge pump, so that a matched replica (1/187.5 of the follower, at the
mid-range current) sits at 1.2 V. The loop does not answer load steps: the rail moves by
the follower's change in gate-source voltage across the range.

## Operating conditions

| parameter | value |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | -40 to 105 C |
| reference VREF | 1.000 V (source impedance up to 1 kOhm) |
| clock CLK | 50 MHz, 0/VDD |
| load, RANGE high | 5 to 20 mA |
| load, RANGE low | 1.25 to 5 mA |
| after a RANGE change | load held at 5 mA for t_range = 1.0 us |

## Absolute maximum conditions

Not protected in this version: a short on VOUT (M1 would carry amps) and VREF far above
1.000 V (the loop drives VOUT towards VDD).

## Main figures

See the README's table of results: every row of the specification with its limit and
the worst figure at each corner, from `signoff run signoff/rail.toml` on the schematic.

## Curves

Schematic, tt, from the whole sign-off run's waveforms (`python3 tools/plots.py
build/signoff/rail/spec` after `make test`, or `make plots`):

- Start-up from EN, high range (startup bench): VG rises under BOOST (eight pump units)
  until the first DOWN decision, then the loop's limit cycle; VIN moves between the
  clamp's up and down levels. ![start-up](plots/startup_tt.png)
- The limit cycle at the range floor, low range, 1.25 mA (ripple bench): VOUT, VIN
  switching between its two levels, and the comparator's UP. ![ripple](plots/ripple_low_tt.png)
- High-range load steps 5 -> 20 -> 5 mA with 200 ps edges (step bench).
  ![steps](plots/step_high_tt.png)

## Quiescent current by block

Schematic, iq bench of the whole sign-off run (`make test`; one run alone:
`make sim BENCH=iq RANGE=1`), tt, 1.8 V, 27 C, at the range-floor load; each share is the current in that block's VDD
feed wire; the replica's is M2's drain current; the rest is R1 and leakage.

| block | high range, uA | low range, uA | plan's budget, high / low |
|---|---|---|---|
| rail_seq: clock buffer and tree, P1/P2, BOOST counter, segment enables | 25.7 | 26.1 | 55 / 35 with the pump's drivers |
| rail_pump: its drivers and bottom-plate charge from VDD | 24.7 | 15.0 | (in the line above) |
| rail_cmp | 22.0 | 23.4 | 25 / 20 |
| rail_clamp, with the pump charge drawn through it | 77.7 | 40.9 | 85 / 45 |
| replica branch (M2's drain current) | 53.5 | 13.4 | 55 / 15 |
| R1 and the rest (leakage, the EN inverter) | 40.5 | 10.3 | 40 / 10 |
| **total (the iq rows)** | **244.2** | **129.1** | limits 300 / 150 |

In the low range rail_seq with the pump's drivers (41.1 uA) and rail_cmp (23.4 uA) are
over their shares of the plan's budget (35 and 20 uA); the total stays within the
specification's 150 uA, inside the plan's reserve.

## Area (reported, not binding)

Estimates from the schematic's devices, before layout: M1 30 mm x 0.45 um (~0.035 mm2
drawn), C1 103 pF of cap_cmim (14 x 70 x 70 um = 0.069 mm2), the pump's flying caps
(16 x 9 x 9 um) and the rest ~0.015 mm2.
