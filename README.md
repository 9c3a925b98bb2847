# rail: a capacitor-less 1.2 V on-die regulator for IHP SG13G2

rail makes a 1.2 V rail from a 1.62 to 1.98 V supply, for the clocked logic of a SerDes
retimer. It holds the rail within 1.08 to 1.32 V through load steps between a quarter of
peak and peak with 200 ps edges, with no decoupling on the rail, from -40 to 105 C. It
has two ranges: 5 to 20 mA and 1.25 to 5 mA. The whole circuit is hand-written SPICE in
the kit's sg13_hv devices.

An NMOS source follower (M1, 30 mm) drives the rail. It gives low output impedance at
every frequency, so nothing has to answer the load step. A slow bang-bang loop sets the
follower's gate VG. The loop compares a matched replica (M2, 1/187.5 of M1, carrying the
mid-range current) with the reference, and moves VG through a clamped bidirectional
capacitive-doubler charge pump, since VG (~2.05 V) is above the supply at its low end.
The rail itself is not sensed. The technique is that of den Besten and Nauta, *Embedded
5V-to-3.3V Voltage Regulator for Supplying Digital ICs in 3.3V CMOS Technology*.

```
 VDD 1.62-1.98 V ─┬──────────────┬───────────────┬─────────────────────────┐
                  │              │               │ D          D            │
 CLK ──►[rail_seq]─CKC──►[rail_cmp]◄─VFB─┐   ┌───┴──┐     ┌───┴──┐         │
 EN  ──►  CLK buffer,    double-tail     │   │  M2  │ VG  │  M1  │ rail_array
 RANGE─►  P1/P2, BOOST   latch, SR latch │   │replica├─┬──┤follower│        │
          counter, SEG ◄─ UP/UPB ─┐      │   └───┬──┘ │  └───┬──┘         │
                  │               ▼      │     VREP   │      VOUT ──► load │
                  │        [rail_clamp]  │  [rail_replica]  │ [rail_out]   │
                  │  VIN = up or down    └── rhigh 5/6 tap  │  C1 103 pF cmim VG-VSS
                  │  level from VG taps       rppd load     │  R1 rppd VOUT-VSS
                  └─P1/P2,SEG─►[rail_pump] VIN ─► ~2·VIN ─► VG  VG pull-down (EN low)
 VREF 1.000 V ──1 kΩ──► rail_cmp (through a copy of VFB's rhigh network)
```

## Results

RESULTS-TABLE

## Commands

You need the project's sign-off tool, `signoff` (installed on this machine; it judges
each figure against the specification's limits), with ngspice and the IHP SG13G2 kit
under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means every check that failed is on the pending list (signoff/pending).

    make main     # set up, then run the main bench at typical and print its figures
    make test     # the tests, as CI runs them: signoff run on each configuration in signoff/

Also: `make sim BENCH=step CORNER=ss_hot RANGE=1` runs one bench at one corner;
`make blocks` runs the block benches (pump, clamp, cmp, replica, seq) at typical;
`make stress` rewrites the generated device-stress block of the main bench after a
schematic changes (`make build` checks that it is current).

## Ports

| port | kind | level | use |
|---|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V, 0 | VSS is the substrate |
| VOUT | out | 1.2 V | the rail: 5-20 mA (RANGE high) or 1.25-5 mA (RANGE low); no decoupling |
| VREF | in | 1.000 V | the SoC's reference (benches drive it through 1 kOhm) |
| CLK | in | 0/VDD, 50 MHz | benches drive it through 50 Ohm with 100 ps edges |
| EN | in | 0/VDD | high runs the regulator; low pulls VG to VSS (rail off) |
| RANGE | in | 0/VDD | high: 5-20 mA; low: 1.25-5 mA. After a RANGE change the load must stay at 5 mA (the load both ranges share) for t_range = 1.0 us before it moves to the new range's other end |

PG (power good) comes with the supervisor logic (third step) and is not a port yet.

## Absolute maximum conditions (not protected yet)

- A short on VOUT: the replica does not see it, VG stays put, and M1 carries amps.
- VREF far above 1.000 V: the loop drives VOUT towards VDD.

Overload and overvoltage detection come after the specification is built.

## Files

- `spice/`: one block a file (rail_array, rail_out, rail_replica, rail_cmp, rail_clamp,
  rail_pump, rail_seq) and rail_top.sp (wiring only).
- `benches/`: plain ngspice decks of the specification's rows (dc, step, ripple, startup,
  iq, psrr, main) and the project's own (range); `benches/blocks/`: block benches.
- `signoff/rail.toml`: the sign-off configuration (kind models); `signoff/rail.limits.toml`:
  the locked limits; `signoff/pending`: every row, cell, bench and fault not yet met or built.
- `docs/datasheet.md`, `docs/review.md` (the design review table), `docs/failures.md`.
- `tools/stress_pairs.py`: writes the main bench's device-stress block;
  `tools/results_table.py`: writes the table above from a sign-off run.
- `model/rawfile.py`: a reader of ngspice raw files (start of the model, third step).
