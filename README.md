# vasbiasref

A PTAT bias macro for the always-on housekeeping domain of a SKY130 power-management chip.
From enable, it gives eight cascoded 1 uA bias currents and a ready flag within 5 us, at every
corner. It powers down between conversions. A test mux lets a production tester read the master
current and prove that start-up works.

The macro is hand-written SPICE on the sky130_fd_pr devices, one block a file in `cells/`. Its
loop is a delta-VBE/R core: one pnp_05v5 against eight, and res_high_po. A five-transistor OTA
forces the branch voltages equal. The technique that sets it apart is a self-biased source whose
start-up cannot disturb its working point: a bounded injector and a pre-charge that stops at the
edge of conduction, both of which fade as the loop takes over. A ready flag is taken from the
OTA's own imbalance and cleared while the start-up sees no current.

The three leaves of `vbr_bias` (the core, the mirror and the start-up) are drawn in Magic Tcl
(`layout/`) from the kit's device generators, and every row is simulated with their extracted
netlists (capacitance only). The OTA, ready and the test mux are still schematic. A real-number
SystemVerilog model (`model/`) gives wake-up and current against temperature and supply, with
its parameters fitted from block simulations at each corner. A synthesisable self-test
(`rtl/vbr_selftest.sv`) power-cycles the macro, counts bench-clock cycles from enable to ready,
flags a late start and steps the test mux; it has a self-checking bench around the model
(`tb/`) and goes through the kit's OpenROAD flow (`flow/`). The datasheet is
[docs/datasheet.md](docs/datasheet.md).

## Block diagram

```
 en ─► vbr_start: en buffers ─► pd, pdb (every block)        tsel[3:0] ─► vbr_tmux: decoder, gate drivers,
       pre-charge (22x22 um MIM) on vg                                    transmission gates ─► itest (0.9 V)
       kick line: bounded pull-up ─► injector (vg), OTA boost tail,        │ cgc, cgn1..8, cgt1..8
                                     sense floor; stolen by a copy of Mnd  ▼
       sense: isense against the floor, regulation check ─► nrun, park
                     ▲ isense            ┌── vbr_mirror (pfet_01v8 units W2 L6, cascodes W10 L1 on vcas) ──────┐
                     └───────────────────┤ reference diode (2 units) on vg ◄─ Mn ◄─ Mnd ◄─ Mp (gate vo)       │
                                         │ ia ─► va, ib ─► vb, ibias ─► nbias line, isense, icopy (cgc)        │
                                         │ io_k: normal cascode (cgn_k) ─► iout_k, steering cascode ─► tbus_k  │
                                         │ vcas: pfet diode on the bias line; parked at vss while not running  │
                                         └──────────────────────────────────────────────────────────────────────┘
 vbr_ota (5T, nfet_01v8_lvt pair, lvt load, Cc MIM vo─vdd): vo falls when vb < va ─► Mp
        ▲ va (Q1, 1x)   ▲ vb ─ R (8 x res_high_po) ─ ve2 (Q2, 8x)  : vbr_core
 vbr_ready: 2x copy of the OTA's diode-side current against (1+dh) and (1-dl) tail copies,
            0.2 us filter, clear-dominant store ─► ready (cleared by pd and nrun)
```

Hierarchy: `vbr_top` = `vbr_bias` (`vbr_core` + `vbr_mirror` + `vbr_start`, the unit that gets
drawn) + `vbr_ota` + `vbr_ready` + `vbr_tmux`. The ports are as in the architecture's port table:
`vdd vss en tsel0 tsel1 tsel2 tsel3 ready iout1..iout8 itest`.

## Results

All figures of the table are from one run of `signoff run signoff/vbr.toml`, made by `.ci/run` on
a clean clone of commit bd4ffa1 on 2026-12-25; the run leaves its tables in
`build/signoff/vbr/spec/`. vbr_core, vbr_mirror and vbr_start are simulated from their extracted
layouts (capacitance only, with estimated loads on the wires between them); vbr_ota, vbr_ready and
vbr_tmux from their schematics. signoff labels such a run "on the schematic", since not every
block is extracted. The model row compares the real-number model with those transistors; the
self-test rows come from its benches in Icarus and its routed layout. "Worst" is the worst of the
corners that the row names: tt, ss_cold, ss_hot, ff_cold, ff_hot and the project corner fs_cold.
The datasheet, [docs/datasheet.md](docs/datasheet.md), gives the same figures with their curves.

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| wake-up, en to every output within 2 % and ready high | <= 5 us | 2.85 us | 4.45 us (ss_cold) | met |
| ready's first rise after every output is at 90 % | >= 0 ns | 448 ns | 448 ns (tt) | met |
| outputs against the master, loads at 0.3 V / 1.0 V | <= 2 % | 0.0073 / 0.0084 % | 0.028 % (ss_hot, 1.0 V) | met |
| master current at 27 C | 0.97 to 1.03 uA | 1.000 uA | (tt only) | met |
| master change over 1.62 to 1.98 V | <= 1.5 % | 0.26 % | 0.39 % (ff_cold) | met |
| test pin against the master, worst of nine | <= 2 % | 0.0073 % | 0.035 % (ss_hot) | met |
| start-up current after wake-up | <= 2 % | 5e-5 % | 0.002 % (ff_hot) | met |
| output mismatch sigma, mean of 30 samples | <= 1.5 % | 1.06 % | (tt only) | met |
| power-down current | <= 100 nA | | 20.1 nA (ff_hot only) | met |
| active current, outputs excluded | <= 12 uA | 10.8 uA | (tt only) | met |
| loop phase margin (Tian) | >= 45 deg | 52.1 deg | 51.5 deg (ff_hot) | met |
| start-up from zero, worst of seven cases | <= 5 us | 3.03 us | 4.47 us (ss_cold) | met |
| model's wake-up against the transistors' | <= 15 % | 2.8 % | 21.0 % (ss_hot) | open at ss_hot; met at the other five |
| self-test bench failures (RTL and gates, around the model) | 0 | 0 | (tt only) | met |
| self-test unknown outputs after reset | 0 | 0 | (tt only) | met |
| self-test setup / hold slack, routed, slow and fast, 5 % derate | >= 0 ns | 1.519 / 0.162 ns | (one run) | met |
| self-test DRC / antenna violations, routed | 0 | 0 / 0 | (one run) | met |
| wake-up within 2 us (stretch) | <= 2 us | 2.85 us | 4.45 us (ss_cold) | missed |
| core delta-VBE against (kT/q) ln 8, -40 to 125 C (stretch) | <= 2 % | 1.19 % | 1.36 % (fs_cold, 125 C) | met |
| ready under mismatch, 30 samples at tt and ss_cold (project row) | every sample >= 0 ns | 6 of 30 never ready | 8 of 30 (ss_cold) | open |

The four planted faults of the specification (`tests/faults/`) are each caught in the same run:
the start-up's pins swapped (startup row), the OTA's Cc twice its size (wake row, 8.2 us at
ss_cold), the self-test's synchroniser cut to one flop (self-test bench, 24 failures) and a
missing strap in the core's layout (vbr_core's LVS).

Each drawn leaf also passes its own configuration (`signoff/vbr_core.toml`, `vbr_mirror.toml`,
`vbr_start.toml`: DRC in the kit's KLayout deck and Magic's rules, LVS, and one row on the
extracted leaf at the five corners), in the same CI run. Sizes are the bounding boxes of the
GDS that `make layout` writes, as `make layout-png` prints them:

| leaf | size | its own row | result |
|---|---|---|---|
| vbr_core | 32.6 x 19.9 um | delta-VBE at equal 1 uA currents, -40 to 125 C, <= 2 % | 1.07 to 1.34 % |
| vbr_mirror | 157.5 x 25.4 um | worst output against the reference unit, loads 0.3 and 1.0 V, <= 2 % | 0.0025 to 0.029 % |
| vbr_start | 101.0 x 22.4 um | injector current out of vg with no loop current, 0.1 to 0.8 uA | 0.20 to 0.74 uA |

The crossings of the ranges (slow and fast corners at the other supply, passives against
transistors, sf and fs) and supply ramps of 3 to 30 us are recorded in `docs/crossings.md`
(`make crossings`, outside CI); one case fails there (fs, 125 C, a 100 us supply ramp) and is
listed. Open items, with their reasons, are in `signoff/pending`; each design failure met so far,
with its cause and fix, is in `docs/design-notes.md`; the review findings, with the runs that
cover them, are in `docs/review.md`. Pictures of the drawn leaves are in `docs/*-layout.png`
(`make layout-png`).

## Two commands for a fresh machine

```
make wake    # the main job: the wake-up bench at the typical corner, with its figures
make test    # what CI runs (.ci/run): signoff on every configuration in signoff/, then the own tests
```

`make zero-state` plants the no-start-up fault in a copy and runs every bench at tt. Each must give
no value, and the result is written to `docs/zero-state.md`. `make layout` draws the leaves into
`build/layout/`; `make crossings` writes `docs/crossings.md`. `make selftest` runs the self-test's
bench and reset test, and `make flow` its OpenROAD flow. `make datasheet-plots` and `make
model-curves` write the datasheet's curves.

## Tools this project needs

- `signoff`, the sign-off command on this machine (`signoff help`). It judges every row of the
  locked specification (`signoff/vbr.limits.toml`, a copy of `../shared/lock`) over the corners
  and mismatch, and plants the faults of `signoff/vbr.toml`. Its last line is its verdict, and
  only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
  `signoff/pending`; this project ends OPEN today.
- ngspice (45), Magic (the layouts), the kit under `$PDK_ROOT` (sky130A, with sky130_fd_sc_hd),
  Icarus Verilog (the model and the self-test's benches), Yosys with read_slang (the self-test's
  gate netlist), OpenROAD and the flow scripts under `$FLOW_HOME` (the self-test's flow), GNU
  make, patch, python3 (the bench tests and the fit), rsync (make zero-state), KLayout's Python
  module through `$PYTHON_EXE` (make layout-png, make flow-png), and matplotlib (make
  datasheet-plots and make model-curves, outside CI).

## Layout of the project

`cells/` one block a file · `layout/` the Magic scripts of the drawn leaves and the picture
generator · `model/` the real-number model, its block decks, fit and command bench · `rtl/` the
self-test · `tb/` its self-checking bench, reset test and their script · `flow/` its OpenROAD
flow · `benches/` plain ngspice decks, with `vbr_fixture.inc` (the macro, its source
resistances and loads, and the reference resistor), and one bench of its own for each drawn leaf ·
`signoff/` the configurations (the macro, and one for each drawn leaf), the locked limits and the
open items · `tests/` the benches' known-answer tests (`bench_tests.py`,
stand-ins in `tests/cases/`), the model fit's and plots' tests, the planted faults
(`tests/faults/`), `zero_state.sh`, and the crossings' configuration and script · `docs/` the
datasheet and its curves, design notes, the review table, the crossings and zero-state records,
the layout pictures and the attempts on open rows.
