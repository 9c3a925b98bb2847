# Block benches at the crossings

Written by tools/crossings_table.py from `make crossings` (schematic, outside CI).
The corners are ss_cold (ss, 1.62 V, -40 C), ff_hot_lv (ff, 1.62 V, 105 C),
ff_wcs_hot (ff transistors, slow passives, 1.98 V, 105 C) and ss_bcs_cold (ss
transistors, fast passives, 1.62 V, -40 C), both ranges. The comparator's rows are
those of the sign-off configuration. What failed here, and why, is in failures.md.
Runs: build/crossings, build/crossings_clamp.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Comparator threshold shift, VREF's source 10 kOhm against 0 Ohm, referred to VOUT | at least -1, at most 1 | -0.036 | mV | ff_hot_lv range_hi=0 | -0.036 | -0.024 | met on the schematic |
| Comparator threshold shift, VFB's source 5% above VREF's, referred to VOUT | at least -1, at most 1 | 0.096 | mV | ff_wcs_hot range_hi=0 | 0 | 0.096 | met on the schematic |
| Comparator decision time, CKC at 50% to the UP/UPB crossing, 2 mV at the input | at most 3 | 1.7359 | ns | ss_cold range_hi=0 | 1.1473 | 1.7359 | met on the schematic |
| Pump: net charge into VG a cycle at the up level | at least 0 | -25.096 | fC | ff_hot_lv range_hi=0 | -25.096 | 306.51 | missed on the schematic |
| Pump: net charge into VG a cycle at the down level | at most 0 | -138.47 | fC | ff_hot_lv range_hi=0 | -473.97 | -138.47 | met on the schematic |
| Pump: highest node voltage | at most 3.1 | 2.785 | V | ff_wcs_hot range_hi=0 | 2.6 | 2.785 | met on the schematic |
| Clamp: up level | at most 1.55 | 1.3679 | V | ss_bcs_cold range_hi=1 | 1.129 | 1.3679 | met on the schematic |
| Clamp: VIN's move between levels | at most 8 | 14.295 | ns | ss_cold range_hi=0 | 2.741 | 14.295 | missed on the schematic |
| Replica: VOUT error with VFB at VREF | at least -8, at most 8 | 5.583 | mV | ff_hot_lv range_hi=0 | -4.774 | 5.583 | met on the schematic |
| Sequencer: shortest P1/P2 overlap | at least 0.3 | 0.444 | ns | ff_wcs_hot range_hi=1 | 0.444 | 0.599 | met on the schematic |
| Sequencer: longest P1/P2 overlap | at most 1 | 0.645 | ns | ff_hot_lv range_hi=1 | 0.482 | 0.645 | met on the schematic |
