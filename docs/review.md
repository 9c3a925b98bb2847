# rail: design review table

One line for each finding of the *Design review of the plan (before any circuit)* (R1 to
R11) and each case of the second review of the plan (C1 to C3): the run that shows it,
its figure, and its status. Figures come from the schematic (every block as transistors
with estimated wire loads; the array is not drawn yet). A block-bench figure names its
bench (`make blocks`, or `signoff sim signoff/rail.toml BENCH --corner C --at range_hi=R`);
a row figure names its bench in `signoff run signoff/rail.toml` (README's table).

## The first review (R1 to R11)

| # | finding | run | figure | status |
|---|---|---|---|---|
| R1 | pump charging switches need gate drive beyond their source | pump bench, net charge into VG per 20 ns cycle (up / down level), fC | tt high 318 / -472; tt low 122 / -213; ss_cold high 259 / -298; ss_cold low 96 / -111; ss_cold_hv high 442 / -559; up capacity at 100% UP: 15.9 uA tt high, 4.80 uA ss_cold low; startup row (README) | open: up and down packets flow at every corner run, but the margin rule \|VGS\| >= VT + 0.2 V is not met by the down-level charger and NMOS bottom pull-up at ss_cold (VGS = VDD - VIN_dn ~0.90 V against ~1.06 V, from the measured VT table, no bench figure) and the up-level charger's margin at ss_cold is ~0 V by estimate; a bench that prints each switch's VGS - VT is still to come |
| R2 | bottom-plate pull-ups dead at the down level | pump bench at the down level (as R1); ripple row | PMOS (VSG = VIN) and NMOS (gate at VDD) pull-ups in parallel; down packets 1.2-1.8 times the up packets (top-plate parasitic) | open with R1 (same margin at ss_cold) |
| R3 | both bottom plates low returns charge from VG | seq bench, P1/P2 overlap over 176 swaps; pump bench | overlap 0.38-0.41 ns ss_cold_hv, 0.44-0.48 ff_hot, 0.47-0.50 tt, 0.55-0.59 ss_cold, 0.81-0.86 ss_hot; gap 0 at every corner; the pump's output switches are gated by their own phase, so its internal both-low gap returns no charge from VG | met |
| R4 | comparator kickback onto VFB | cmp bench, input-referred offset from kickback with the matched network (high / low range); dc_mean row (8 samples, every corner) | tt +0.45 / -0.75 mV; ss_cold +0.15 / -0.30 mV; ff_hot +0.60 / -1.05 mV; decision 2.02 ns tt, 2.74-2.79 ns ss_cold, 3.15 ns ss_hot; dc_mean 1.176-1.227 V over 80 runs | met for the kickback (dc_mean); open: decision time 3.15 ns at ss_hot against 3 ns; the comparator's mismatch offset is ~7 mV sigma input-referred (a debug run of the dc bench, tt, 8 samples, VFB - VREFI averaged), three times the plan's 2.2-2.5 mV, so the DC budget's comparator term is exceeded while the row holds by 8-10 mV; the comparator is a double-tail latch, not the specification's StrongARM (see failures) |
| R5 | the clamp's VG/2 divider loads VG beyond the weakest up capacity | clamp bench, DC load on VG; pump bench, up capacity | 142 nA (ss_cold low) to 175 nA (tt high) against 4.80 uA weakest up capacity (ss_cold low): 1/33 | met for the clamp; open: VG's leakage through idle pump units is not measured yet (estimate ~0.1 uA a running side at ss_hot) |
| R6 | BOOST never arms after a re-enable or with EN high at power-up | seq bench (BOOST set by EN low, kept by 8 UPs, cleared by a DOWN, not set by 7); cmp bench (latch forced UP while EN low) | boost_after_en, boost_cleared, boost_stays_clear_7, boost_set_8 all 1 at tt, ss_cold, ss_hot, ss_cold_hv, ff_hot; UP = VDD, UPB = 0 with EN low at every corner run | met in the blocks; deferred: the re-enable bench (100 ns EN-low pulse under 20 mA, VDD ramp with EN high) as a recorded make target is not built |
| R7 | short on VOUT, VREF far too high | none | none | deferred: outside the specification; the README and datasheet list both as absolute maximum conditions |
| R8 | clamp cap and device stress at ss_cold_hv | pump bench, highest node; device_stress row (main bench: enable, start-up, steps, every corner) | VIN_up 1.497 V at ss_cold_hv (pump bench); device_stress 2.96 V at ss_cold_hv, 2.91 V ff_hot, 2.73 V tt (limit 3.3 V); devices on top plates and VG at L 0.6 um (NMOS) / 0.5 um (PMOS) | met |
| R9 | rail_seq's budget left out the pump drivers and clock tree | iq bench, each block's share from its VDD feed wire, tt, uA high / low | total 244.2 / 129.1 (limits 300 / 150); rail_seq 25.7 / 26.1 and pump drivers 24.7 / 15.0 (plan 55 / 35 together); shares in the datasheet | met for the rows; in the low range rail_seq with the pump drivers (41 uA) and rail_cmp (23.4 uA) exceed their shares of the plan (35, 20), inside the reserve |
| R10 | whole-circuit transients too long for CI | CI log: the run's time | dc, step, ripple, iq, psrr and range start from presets (VG 1.85 V, below every corner's settled value, so the loop climbs under BOOST) and run <= 3 us; startup (10 us) and main (16.7 us) from EN; the whole signoff run took 3243 s on 8 cores (.ci/run on a clean clone) | open: 54 minutes against the 30 minute aim (about 1 minute of simulation a microsecond of circuit, 128 runs); on a 2-core machine it would exceed CI's time |
| R11 | loop delay is 1.5 cycles | ripple row; ripple bench waveform (datasheet) | ripple 1.3-7.4 mV at every corner (limit 15); the limit cycle at the low-range floor, tt, is ~3.3 clock cycles long | met |

## The second review of the plan (C1 to C3)

| # | case | what was done | run | status |
|---|---|---|---|---|
| C1 | C-only extraction hides the metal drop of M1's source strap, which the replica does not share | rail_array's schematic carries the strap resistances as estimated wire loads: 0.25 ohm from M1's sources to VOUT, 0.25 ohm in its drain feed; M2's source strap is drawn in the same metal at N = 187.5 times that resistance (47 ohm), so at the mid-range current the replica carries the same drop and the loop corrects it (a residual of +2.5 mV at 20 mA, -1.25 mV at 5 mA). The budget: DC error gains no term at the mid load; the window gains 2.5 mV | dc_mean and the step rows (README) | fixed in the schematic; the rule for the layout (strap resistance kept in the netlist the binding rows simulate, by RC extraction or series resistors taken from the layout) stands with the drawn array on the pending list |
| C2 | step rows run nominal devices, so a part at the DC band's edge could leave the window | the step bench prints its extremes shifted to the DC band's edges (minimum - (mean - 1.165 V), maximum + (1.235 V - mean), with the mean at the mid-range load of the same run); the project's rows step_high_min_band, step_high_max_band, step_low_min_band, step_low_max_band hold them to the window at every corner | step bench | fixed (README's table) |
| C3 | no settling time after a RANGE change | the port table states t_range = 1.0 us at 5 mA after a RANGE change; the range bench changes RANGE both ways under 5 mA, then steps to the new range's extreme; the project's rows range_change_min and range_change_max hold the window at every corner | range bench | fixed (README's table) |
