# vasbiasref

A PTAT bias macro for the always-on housekeeping domain of a SKY130 power-management chip.
From enable, it gives eight cascoded 1 uA bias currents and a ready flag within 5 us, at every
corner. It powers down between conversions. A test mux lets a production tester read the master
current and prove that start-up works.

The macro is hand-written SPICE on the sky130_fd_pr devices, one block a file in `cells/`. Its
loop is a delta-VBE/R core: one pnp_05v5 against eight, and res_high_po. A five-transistor OTA
forces the branch voltages equal; its Cc sits behind a res_high_po zero that the start-up's boost
bypasses. The technique that sets it apart is a self-biased source whose start-up is ended by the
loop's own error: a pre-charge that steps vg toward the units' conduction, a bounded injector
(at most 0.8 uA) and a boost, both fed from switched 1 Mohm res_high_po lines and the boost cut
back by a replica of Mp, all of which end when coarse detection sees the loop at 0.68 to 0.72
of final. A low supply never resets the loop. Ready is set once coarse detection, "running" and
a headroom signal h (the reference branch's Mn keeps its saturation margin) have held for a
settling delay; power-down and "not running" clear it at once, and a loss of h or of coarse
detection clears it once it outlasts a 1.2 to 2.0 us filter, longer than the overshoot. These
figures come from the run under Results, with the leaves extracted. A power-down on en must
last at least 100 ns, the start-up bench's shortest after a full wake-up: a shorter low pulse can
leave ready high while the outputs are far below final.

The three leaves of `vbr_bias` (the core, the mirror and the start-up) are drawn in Magic Tcl
(`layout/`) from the kit's device generators, and every row is simulated with their extracted
netlists (capacitance only). The OTA, ready, the test mux and the headroom detector are still
schematic. A real-number SystemVerilog model (`model/`) gives wake-up and current against
temperature and supply, with its parameters fitted from block simulations at each corner; it
still describes revision 2's start-up order (see Results). A synthesisable self-test
(`rtl/vbr_selftest.sv`) power-cycles the macro, counts bench-clock cycles from enable to ready,
flags a late start and steps the test mux; it has a self-checking bench around the model (`tb/`)
and goes through the kit's OpenROAD flow (`flow/`). The datasheet,
[docs/datasheet.md](docs/datasheet.md), still gives revision 2's figures and text; this README's
tables are revision 3's.

## Block diagram

```
 en ─► vbr_start: en buffers ─► pd, pdb (every block)                          tsel[3:0] ─► vbr_tmux: decoder,
       pre-charge (22x22 um MIM on cv, joined to vg until the latch ran sets)        gate drivers, transmission
       kick line: switch + 1 Mohm ─► injector (vg), sense floor; stolen by Mnd       gates ─► itest (0.9 V)
       boost line: switch + 1 Mohm ─► OTA boost tail; cut back by a replica of Mp    │ cgc, cgn1..8, cgt1..8
       kick and boost end on coarse detection (crs)                                  ▼
       sense: isense against the floor, regulation check ─► nrun, park (slow rise)
                     ▲ isense            ┌── vbr_mirror (pfet_01v8 units W2 L6, cascodes W10 L1 on vcas) ──────┐
                     └───────────────────┤ reference diode (2 units) on vg ◄─ Mn ◄─ Mnd ◄─ Mp (gate vo)       │
 vbr_sgood: headroom h, Mn's ────► h     │ ia ─► va, ib ─► vb, ibias ─► nbias line, isense, icopy (cgc)        │
   saturation margin (nd, vg)            │ io_k: normal cascode (cgn_k) ─► iout_k, steering cascode ─► tbus_k  │
                                         │ vcas: pfet diode on the bias line; parked at vss while not running  │
                                         └──────────────────────────────────────────────────────────────────────┘
 vbr_ota (5T, nfet_01v8_lvt pair, lvt load, Cc MIM vo─vdd behind 100 kohm, bypassed on the boost;
          va, vb to vss in power-down): vo falls when vb < va ─► Mp
        ▲ va (Q1, 1x)   ▲ vb ─ R (8 x res_high_po) ─ ve2 (Q2, 8x)  : vbr_core
 vbr_ready: coarse detection, five lvt units on va against eight on vb ─► crs; settling delay
            (res_high_po into a MIM) while crs, running and h hold ─► store ─► ready
            (cleared at once by pd and not running; by a loss of h or crs outlasting its filter)
```

Hierarchy: `vbr_top` = `vbr_bias` (`vbr_core` + `vbr_mirror` + `vbr_start`, drawn, + `vbr_sgood`)
+ `vbr_ota` + `vbr_ready` + `vbr_tmux`. The ports are as in the architecture's port table:
`vdd vss en tsel0 tsel1 tsel2 tsel3 ready iout1..iout8 itest`.

## Results

All figures of the tables are from one run of `signoff run signoff/vbr.toml` in the tree at commit
f5db672 on 2026-12-26, the circuit of revision 3 (later commits change documents, comments,
`signoff/pending` and vbr_start's drawing script, whose GDS is unchanged); the run leaves its tables
in `build/signoff/vbr/spec/`. vbr_core, vbr_mirror and vbr_start are simulated from their extracted
layouts (capacitance only, with estimated loads on the wires between them); vbr_ota, vbr_ready,
vbr_tmux and vbr_sgood from their schematics. signoff labels such a run "on the schematic", since
not every block is extracted. The model row compares the real-number model with those transistors;
the self-test rows come from its benches in Icarus and its routed layout. "Worst" is the worst of
the corners that the row names: tt, ss_cold, ss_hot, ff_cold, ff_hot and the project corners fs_cold
and fs_hot. The run ends SIGNOFF OPEN: the one row that fails stands in `signoff/pending`. `.ci/run`
on a clean clone of commit 9c16f46 (empty HOME, 8 cores, 1664 s in all) repeated the run with the
same figures, row for row, and ended with the same verdict.

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| wake-up, en to every output within 2 % and ready high | <= 5 us | 1.99 us | 3.31 us (ss_cold) | met |
| ready's first rise after every output is at 90 % | >= 0 ns | 550 ns | 367 ns (ff_hot) | met |
| outputs against the master, loads at 0.3 V / 1.0 V | <= 2 % | 0.0074 / 0.0083 % | 0.027 % (ss_hot, 1.0 V) | met |
| master current at 27 C | 0.97 to 1.03 uA | 1.004 uA | (tt only) | met |
| master change over 1.62 to 1.98 V | <= 1.5 % | 0.25 % | 0.34 % (ss_cold) | met |
| test pin against the master, worst of nine | <= 2 % | 0.0054 % | 0.034 % (ss_hot) | met |
| start-up current after wake-up | <= 2 % | 5e-5 % | 0.0018 % (ff_hot) | met |
| output mismatch sigma, mean of 30 samples | <= 1.5 % | 1.06 % | (tt only) | met |
| power-down current | <= 100 nA | | 60.4 nA (ff_hot only) | met |
| active current, outputs excluded | <= 12 uA | 10.1 uA | (tt only) | met |
| loop phase margin (Tian) | >= 45 deg | 67.1 deg | 64.4 deg (ff_hot) | met |
| start-up from zero, worst of seventeen cases | <= 5 us | 2.13 us | 3.38 us (ss_cold) | met |
| model's wake-up against the transistors' | <= 15 % | 1.7 % | 2.8 % (fs_hot); no value at ss_cold and ff_cold | open: the fit still assumes revision 2's order of start-up and "running" |
| self-test bench failures (RTL and gates, around the model) | 0 | 0 | (tt only) | met |
| self-test unknown outputs after reset | 0 | 0 | (tt only) | met |
| self-test setup / hold slack, routed, slow and fast, 5 % derate | >= 0 ns | 1.519 / 0.162 ns | (one run) | met |
| self-test DRC / antenna violations, routed | 0 | 0 / 0 | (one run) | met |
| wake-up within 2 us (stretch) | <= 2 us | 1.99 us | 3.31 us (ss_cold) | missed; met at tt, ff_cold and ff_hot |
| core delta-VBE against (kT/q) ln 8, -40 to 125 C (stretch) | <= 2 % | 1.19 % | 1.36 % (fs_hot, 125 C) | met |

The project's own rows (design reviews of revisions 2 and 3, findings R1 to R10 and S1 to S10;
`docs/review.md`):

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| ready under mismatch, 30 samples at tt, ss_cold, ss_hot and ff_hot | every sample >= 0 ns | 483 ns | 337 ns (ff_hot) | met: ready rises in all 120 samples |
| spread of ready's trip, 30 samples at tt | <= 1.5 % | 0.53 % | (tt only) | met |
| peak output over final, wake-up | <= 1.5 | 1.20 | 1.31 (ss_cold) | met |
| peak output over final, start-up cases (ramps from half the final supply) | <= 1.5 | 1.22 | 1.37 (ff_cold) | met |
| falls of ready after its first rise | 0 | 0 | 0 (every corner) | met |
| undershoot below final after the first peak | <= 1 % | 0.0004 % | 0.0009 % (ss_hot) | met |
| supply at which ready falls, slow fall with en high | <= 1.55 V | 1.462 V | 1.534 V (ff_cold) | met |
| master current held when ready falls | >= 99 % | 99.55 % | 99.55 % (ff_hot) | met |
| headroom signal h's own current, en high | <= 0.2 uA | 6e-5 uA | 0.016 uA (ss_hot) | met |
| coarse detection's trip, share of final | 0.6 to 0.8 | 0.702 | 0.681 (ff_cold) to 0.716 (fs_hot) | met |
| ready set with the supply below the loop's headroom, core at full share | 0 | 0 | 0 (every corner) | met |
| loss filter: ready's fall after a lasting loss of coarse detection | >= 1000 ns | 1557 ns | 1204 ns (ss_hot) | met |
| ready's delay after a 50 ns clear, against the full delay | >= 90 % | 106.7 % | 99.9 % (fs_cold) | met |

The architecture's budgets, from the same run:

| budget | target | figure | run | status |
|---|---|---|---|---|
| loop phase margin | >= 55 deg at every corner | 64.4 (ff_hot) to 71.3 deg (ff_cold) | loop bench | met |
| wake-up | <= 3.0 us at every corner | 1.67 (ff_hot) to 3.31 us (ss_cold) | wake bench | not reached at ss_cold, 3.31 us; met at the six other corners. The injector's bound (at most 0.8 uA) leaves 0.34 uA at ss_cold, where the pre-charge lands vg 0.32 V above its final value (design notes 51 and 54) |
| peak over final, every start-up case | <= 1.5 | 1.31 (wake), 1.37 (start-up) | wake and startup benches | met |
| undershoot after the first peak | <= 1 % | 0.0009 % | wake bench | met |
| power-down current | analog <= 20 nA, logic <= 30 nA | 60.4 nA in all | pd bench, ff_hot | not reached: not split by block for revision 3 (revision 2's split: design notes 44) |
| active current | <= 6.1 uA | 10.1 uA | active bench, tt | not reached (design notes 18) |

The three planted faults of `signoff/vbr.toml` (`tests/faults/`) are each caught in the same run:
the start-up's vg pin on a net of its own (wake row), the OTA's Cc four times its size (wake row)
and the self-test's synchroniser cut to one flop (self-test bench, 24 failures); vbr_core's own
fault, a missing strap in its layout, is caught by its LVS.

Each drawn leaf also passes its own configuration (`signoff/vbr_core.toml`, `vbr_mirror.toml`,
`vbr_start.toml`: DRC in the kit's KLayout deck and Magic's rules, LVS, and its rows on the
extracted leaf at the five corners), SIGNOFF PASS each, in the `.ci/run` of commit 9c16f46; the
figures below are from that run. Sizes are the bounding boxes of the GDS that `make layout`
writes, as `make layout-png` prints them:

| leaf | size | its own rows | result |
|---|---|---|---|
| vbr_core | 32.6 x 19.9 um | delta-VBE at equal 1 uA currents, -40 to 125 C, <= 2 % | 1.07 to 1.34 % |
| vbr_mirror | 157.5 x 25.4 um | worst output against the reference unit, loads 0.3 and 1.0 V, <= 2 % | 0.0025 to 0.029 % |
| vbr_start | 181.9 x 79.8 um | injector out of vg with no loop current, 0.1 to 0.8 uA; its residue once coarse detection is high, <= 1 % of the master | 0.34 (ss_cold) to 0.77 uA (ff_hot); 0.00012 to 0.0026 % |

The crossings of the ranges (slow and fast corners at the other supply, passives against
transistors, sf and fs) and supply ramps of 3 to 30 us are recorded in `docs/crossings.md`
(`make crossings`, outside CI, last run before revision 2 and not yet on revision 3); its one
failing case, fs at 125 C on the 100 us supply ramp, is now the project corner fs_hot, met above. Open items, with their
reasons, are in `signoff/pending`; each design failure met so far, with its cause and fix, is in
`docs/design-notes.md`; the review findings, with the runs that cover them, are in
`docs/review.md`. Pictures of the drawn leaves are in `docs/*-layout.png` (`make layout-png`).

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
