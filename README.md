# rail: capacitor-less 1.2 V on-die regulator for IHP SG13G2

rail makes a 1.2 V rail from a 1.62 to 1.98 V supply for the clocked logic of a SerDes
retimer. The rail stays within 1.08 to 1.32 V through load steps between a quarter of
peak and peak with 200 ps edges, with no decoupling, from -40 to 105 C. It has two load
ranges, 5 to 20 mA and 1.25 to 5 mA, picked by the RANGE pin. The circuit is hand-written
SPICE in the kit's sg13_hv devices, and the output array is drawn by a KLayout script.

An NMOS source follower (M1, 30 mm) drives the rail, so the output impedance is low at
every frequency and nothing has to answer a load step. A slow bang-bang loop sets the
follower's gate VG. A clocked StrongARM comparator behind a preamplifier compares a
matched replica (M2, 1/187.5 of M1, carrying the mid-range current) with the reference,
and a clamped bidirectional capacitive-doubler charge pump moves VG up or down by a small
packet every half clock cycle. The rail itself is not sensed. The technique is that of
den Besten and Nauta, *Embedded 5V-to-3.3V Voltage Regulator for Supplying Digital ICs in
3.3V CMOS Technology* (sections "Circuit Description" and "Implementation").

```
 VDD 1.62-1.98 V ─┬──────────────┬───────────────┬─────────────────────────┐
                  │              │               │ D          D            │
 CLK ──►[rail_seq]─CKC──►[rail_cmp]◄─VFB─┐   ┌───┴──┐     ┌───┴──┐         │
 EN  ──►  CLK buffer,    preamplifier,   │   │  M2  │ VG  │  M1  │ rail_array
 RANGE─►  P1/P2, BOOST   StrongARM,      │   │replica├─┬──┤follower│ (drawn)
          counter, SEG ◄─ latch UP/UPB   │   └───┬──┘ │  └───┬──┘         │
                  │               ▼      │     VREP   │      VOUT ──► load │
                  │        [rail_clamp]  │  [rail_replica]  │ [rail_out]   │
                  │  VIN = up or down    └── rhigh 5/6 tap  │  C1 103 pF VG-VSS
                  │  level from VG taps       rppd load     │  R1 rppd VOUT-VSS
                  └─P1/P2,SEG─►[rail_pump] VIN ─► ~2·VIN ─► VG  VG pull-down (EN low)
 VREF 1.000 V ─────────────────► rail_cmp

 CLK, UPB, BOOST ─► [rail_ls] on VOUT: level shifters, clock detector, BOOST filter
                        └─► [rail_ctrl] sg13g2 cells on VOUT ─► PG
```

## Results

The table holds the worst figure at each corner, over both ranges and, where a row draws
mismatch, over its samples. The figures come from the last whole sign-off (`.ci/run`, which
calls `make test`, on a clean clone of commit e885ac8, both configurations), where dc_mean
has no figure because four of its runs stopped (below). The bench behind each row is the
first part of its figure's name in signoff/rail.toml and signoff/array.toml. The source
column gives signoff's label. In the
whole-circuit rows, which it labels schematic, the output array is simulated through its
lumped extraction
(layout/lump.py: M1 in four segments, strap resistances from the drawn metal, Magic's
wiring capacitance) and every other block as schematic transistors with estimated wire
loads; the supervisor's logic runs under d_cosim in the main bench and as the kit's
standard-cell transistors in the iq bench. Each M1 segment of the lumped extraction is one
device of 750 fingers, to which the kit's model gives a single gate-contact resistance
where the drawn fingers have one each, so the step and deviation figures are pessimistic
against the drawn array. The array's own rows (track_dvgs) simulate Magic's full
extraction.

<!-- results: written by tools/results_table.py from the last whole sign-off run -->

| row | limit | tt | ss_cold | ss_hot | ss_cold_hv | ff_hot | source | status |
|---|---|---|---|---|---|---|---|---|
| dc_mean | >= 1.165 <= 1.235 V |  |  |  |  |  |  | no figure, pending |
| step_high_min | >= 1.08 V | 1.137 | 1.138 | 1.123 | 1.133 | 1.132 | schematic | met |
| step_high_max | <= 1.32 V | 1.244 | 1.24 | 1.245 | 1.242 | 1.255 | schematic | met |
| step_low_min | >= 1.08 V | 1.169 | 1.169 | 1.162 | 1.167 | 1.168 | schematic | met |
| step_low_max | <= 1.32 V | 1.225 | 1.217 | 1.226 | 1.217 | 1.236 | schematic | met |
| ripple | <= 15 mV | 8.316 | 6.904 | 5.299 | 10.88 | 6.402 | schematic | met |
| startup | <= 15 us | 3.809 | 7.082 | 7.062 | 3.568 | 2.658 | schematic | met |
| iq_high | <= 300 uA | 255.4 |  |  |  |  | schematic | met |
| iq_low | <= 150 uA | 140.9 |  |  |  |  | schematic | met |
| psrr_100mhz | >= 20 dB | 18.37 (miss) |  |  |  |  | schematic | missed, stretch |
| model_agreement | <= 15 mV | 0.5346 | 0.161 | 1.517 | 1.485 | 3.372 | schematic | met |
| main_tt | <= 120 mV | 65.19 |  |  |  |  | schematic | met |
| main_corners | <= 120 mV | 65.19 | 61.91 | 76.12 | 62.55 | 65.9 | schematic | met |
| device_stress | <= 3.3 V | 2.686 | 2.621 | 2.457 | 2.92 | 2.767 | schematic | met |
| ctrl_bench | <= 0  | 0 |  |  |  |  | configured | met |
| ctrl_reset | <= 0  | 0 |  |  |  |  | configured | met |
| ctrl_route | <= 0  | 0 |  |  |  |  | configured | met |
| ctrl_setup | >= 0 ns | 3.542 |  |  |  |  | configured | met |
| ctrl_hold | >= 0 ns | 0.095 |  |  |  |  | configured | met |
| step_high_min_band | >= 1.08 V | 1.102 | 1.107 | 1.094 | 1.102 | 1.093 | schematic | met |
| step_high_max_band | <= 1.32 V | 1.28 | 1.278 | 1.287 | 1.28 | 1.286 | schematic | met |
| step_low_min_band | >= 1.08 V | 1.134 | 1.138 | 1.131 | 1.136 | 1.128 | schematic | met |
| step_low_max_band | <= 1.32 V | 1.261 | 1.256 | 1.265 | 1.255 | 1.266 | schematic | met |
| range_change_min | >= 1.08 V | 1.135 | 1.138 | 1.125 | 1.14 | 1.133 | schematic | met |
| range_change_max | <= 1.32 V | 1.242 | 1.242 | 1.246 | 1.243 | 1.255 | schematic | met |
| range_stress | <= 3.3 V | 2.703 | 2.653 | 2.499 | 2.944 | 2.782 | schematic | met |
| range_vin | <= 1.55 V | 1.459 | 1.456 | 1.393 | 1.608 (miss) | 1.505 | schematic | missed, pending |
| reenable_stress | <= 3.3 V | 2.697 | 2.65 | 2.497 | 2.937 | 2.786 | schematic | met |
| reenable_vin | <= 1.55 V | 1.458 | 1.455 | 1.387 | 1.605 (miss) | 1.497 | schematic | missed, pending |
| reenable_time | <= 15 us | 0.7529 | 0.8504 | 0.6415 | 0.8102 | 0.7283 | schematic | met |
| preset_boost_dc | <= 0  | 0 | 0 | 0 | 0 | 0 | schematic | met |
| preset_lock_dc | <= 0.2 us | 0.08721 | 0.0882 | 0.06918 | 0.1068 | 0.08694 | schematic | met |
| preset_boost_step | <= 0  | 0 | 0 | 0 | 0 | 0 | schematic | met |
| preset_lock_step | <= 0.3 us | 0.08723 | 0.08835 | 0.08863 | 0.1069 | 0.08694 | schematic | met |
| preset_boost_ripple | <= 0  | 0 | 0 | 0 | 0 | 0 | schematic | met |
| preset_lock_ripple | <= 0.2 us | 0.08724 | 0.08836 | 0.08863 | 0.06659 | 0.04707 | schematic | met |
| preset_boost_range | <= 0  | 0 | 0 | 0 | 0 | 0 | schematic | met |
| preset_lock_range | <= 0.3 us | 0.08723 | 0.08833 | 0.08863 | 0.1069 | 0.04705 | schematic | met |
| cmp_offset_sigma | <= 2.5 mV | 1.798 |  |  |  |  | schematic | met |
| cmp_shift_r10k | >= -1 <= 1 mV | -0.036 | -0.024 | 0.3438 | -0.048 | 0 | schematic | met |
| cmp_shift_mismatch | >= -1 <= 1 mV | 0.072 | 0.012 | 0.012 | 0.036 | -0.012 | schematic | met |
| cmp_decide | <= 3 ns | 1.29 | 1.736 | 2.197 | 1.1 | 1.143 | schematic | met |
| ls_filter_min | >= 0.3 us | 0.6234 | 0.7653 | 0.8713 | 0.7653 | 0.5505 | schematic | met |
| ls_filter_max | <= 2.5 us | 1.243 | 2.016 | 1.576 | 2.016 | 0.8774 | schematic | met |
| ls_en_reset | <= 10 ns | 2.471 | 3.415 | 3.387 | 3.433 | 1.99 | schematic | met |
| ls_clock_stop_high | <= 1000 ns | 379.7 | 649.1 | 498.2 | 649.1 | 251.7 | schematic | met |
| ls_clock_stop_low | <= 1000 ns | 387.7 | 656.8 | 506.6 | 660.6 | 260.6 | schematic | met |
| ls_range_margin | >= 2 ns | 5.758 | 3.366 | 4.503 | 3.238 | 6.997 | schematic | met |
| main_pg_rise | <= 15 us | 5.278 | 8.658 | 8.658 | 5.038 | 4.098 | schematic | met |
| main_pg_hold | <= 0  | 0 | 0 | 0 | 0 | 0 | schematic | met |
| model_dc_band | <= 35 mV | 8.504 | 10.89 | 13.11 | 10.66 | 13.91 | schematic | met |
| track_dvgs | >= -4 <= 4 mV | 0.1921 | 0.1896 | 0.1918 | 0.1895 | 0.1922 | layout | met |
| track_dvgs_mismatch | >= -4 <= 4 mV | 3.11 |  |  |  |  | layout | met |

<!-- end of results -->

signoff labels a command bench's figures by the netlist it was given. model_agreement
compares the model with the whole circuit on that netlist, model_dc_band is the model's
own figure, and the ctrl rows come from Icarus (RTL and gate level) and the routed netlist
of the kit's OpenROAD flow, which signoff labels "configured".

The last whole run (`.ci/run` on a clean clone of e885ac8, 8 cores, with an empty HOME)
ended `SIGNOFF PASS` for the array and `SIGNOFF OPEN` for the whole circuit, whose only
failures are the three rows on the pending list, in 71.8 minutes (signoff 4179 s, over the
Makefile's 3600 s ceiling line, which gates nothing), against the project's 30 minute aim.
The iq bench holds the logic as the kit's standard-cell transistors, integrated by
backward Euler, and its two runs end last. The process time was 443 CPU-minutes, against
393 for 2502e08. signoff's per-run figures, each a run's wall time from its deck to its
log, summed to 421 for the whole circuit: dc 92, iq 84, main 68, startup 60, step 33,
reenable 27, range 26, ripple 19, psrr 5, ls 4, cmp 3, cmp_offset 2; and 22 for the
array's track rows. The planted faults took 238 s for the whole circuit and 32 s for the
array. The main
bench holds the supervisor's logic under d_cosim, and sets `.option xtrtol=7`, since
ngspice otherwise lowers its truncation tolerance beside XSPICE devices and doubles the
time points. Every row of the table is met but these:

- range_vin and reenable_vin: VIN reaches 1.61 V at ss_cold_hv when BOOST re-arms,
  against the design's 1.55 V budget, while every device stays within its 3.3 V rating
  (range_stress and reenable_stress). Three attempts are recorded in doc/failures.md, and
  both rows stand on the pending list (signoff/pending).
- dc_mean: 4 of its 80 mismatch runs stop with ngspice's "timestep too small" (design
  review F18) at tt, ss_cold, ss_cold_hv and ff_hot in the low range, the same four in
  the whole runs of ab6268f and e885ac8; its other runs give 1.191 to 1.214 V (schematic
  with the lumped array), and the four, rerun outside CI by backward Euler, 1.193 to
  1.204 V. The row stands on the pending list.
- The stretch row psrr_100mhz reaches 18.4 dB against 20 dB. It is printed and gates
  nothing.

The power-good supervisor (rail_ls, rail_ctrl) is wired into rail_top, and PG is a port:
in the main bench PG rises 4.1 to 8.6 us after EN and stays high through the load steps at
every corner. With its logic as the kit's standard-cell transistors (iq bench) it draws
10.9 uA in the low range against its 8 uA budget, which stands on the pending list.

PG holds through RANGE changes: after an edge with PG high the logic blanks its fall for
128 decisions while the loop moves VG to the other range (design review F11, ctrl_bench;
on rail_top outside CI, where nine of its ten runs held PG and the tenth stopped in
ngspice). EN low resets the supervisor within 3.5 ns, so PG falls as EN does (F12, ls
bench at every corner). The regulation benches still hold the regulator without the
supervisor, because its load moves ngspice's "timestep too small"
stops (F18). The cause of those stops is found: the kit's PSP103 has no Newton limiting
under OSDI, and ngspice retries a failed step from the diverged iterate (doc/failures.md).
The rows that will cover F18 and the whole-circuit PG rows are not built yet and stand on
the pending list.

## Commands

You need `signoff`, the project's sign-off tool, with ngspice, Magic, netgen, KLayout,
Yosys, Icarus Verilog, OpenROAD with its flow scripts and the IHP SG13G2 kit under
`$PDK_ROOT`. The model and the post scripts read ngspice's raw files through spicelib 1.6.4
from PyPI, which .ci/run installs for /usr/bin/python3. signoff judges every figure against
the specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list
(signoff/pending), which CI prints.

    make main     # draw and extract the array, synthesise the supervisor, run the main bench at typical
    make test     # what CI runs: pytest, then signoff run on every configuration in signoff/

`make sim BENCH=step CORNER=ss_hot RANGE=1` runs one bench at one corner, `make blocks`
runs the block benches at typical, `make crossings` runs them at the crossings of the
ranges (doc/crossings.md), and `make supervisor` runs the supervisor's block benches.
`make layout` draws the array into build/gds/ and writes its lumped extraction into
build/extracted/. Neither is committed.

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

After a RANGE change the load must stay at 5 mA, the load both ranges share, for
t_range = 1.0 us before it moves to the new range's other end. PG rises after start-up once the loop
regulates and falls when it loses regulation or the clock stops (doc/datasheet.md,
Supervisor).

## Absolute maximum conditions

These are not protected in this version:

- a short on VOUT, since the replica does not see it and M1 would carry amps;
- VREF far above 1.000 V, which drives VOUT towards VDD;
- CLK stopped. VG then droops, and the rail leaves the DC band within tens of
  microseconds (in less than 25 us at the slow, hot corner at 1.62 V, schematic with the
  lumped array, a 10 mA run with the clock stopped, outside CI). PG falls within 1 us of
  the stop, but nothing restarts the clock.

## Files

| folder | contents |
|---|---|
| spice/ | one block a file (rail_array, rail_out, rail_replica, rail_cmp, rail_clamp, rail_pump, rail_seq, rail_ls), the logic's d_cosim view, rail_top.sp (the wiring, with the supervisor) and rail_reg.sp (the regulator alone, for the regulation benches) |
| layout/ | rail_array.py, which draws the output array, and lump.py, which writes its lumped extraction |
| benches/ | ngspice decks of the specification's rows and the project's own; benches/blocks/ and benches/array/ hold the block benches |
| signoff/ | rail.toml (kind models, the whole circuit) and array.toml (kind analog, the drawn array), their locked limits, and the pending list |
| doc/ | datasheet.md, design_review.rst (the review table), failures.md, crossings.md and the plots |
| tools/ | the device-stress post script, the CPU-time report, the results table, the plots and the writer of the logic's SPICE views |
| model/ | the regulator's model (regulator.py), its command bench (bench.py), the waveform measurements and the raw-file reader |
| rtl/ | rail_ctrl.sv, the power-good supervisor's logic |
| flow/ | the supervisor's synthesis script and its run through the kit's OpenROAD flow |
| tests/ | pytest cases, their inputs in tests/cases/, the supervisor's testbenches in tests/ctrl/, and planted faults in tests/faults/ |
