# vasbiasref

A PTAT bias macro for the always-on housekeeping domain of a SKY130 power-management chip.
From enable, it gives eight cascoded 1 uA bias currents and a ready flag within 5 us, at every
corner. It powers down between conversions. A test mux lets a production tester read the master
current and prove that start-up works.

The macro is hand-written SPICE on the sky130_fd_pr devices, one block per file in `cells/`. Its
loop is a delta-VBE/R core: one pnp_05v5 against eight, and res_high_po. A five-transistor OTA
forces the branch voltages equal. The technique that sets it apart is a self-biased source whose
start-up cannot disturb its working point: a bounded injector and a pre-charge that stops at the
edge of conduction, both of which fade as the loop takes over. A ready flag is taken from the
OTA's own imbalance and cleared while the start-up sees no current.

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

All figures are from one run of `signoff run signoff/vbr.toml`, made by `.ci/run` on a clean clone
of commit 10ce0ac on 2026-12-25; the run leaves its tables in `build/signoff/vbr/spec/`. They come from the transistor schematic of every block (kind models).
Nothing is drawn or extracted yet, and no figure comes from a model. "Worst" is the worst corner
of tt, ss_cold, ss_hot, ff_cold and ff_hot that the row names.

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| wake-up, en to every output within 2 % and ready high | <= 5 us | 2.52 us | 3.87 us (ss_hot) | met |
| ready's first rise after every output is at 90 % | >= 0 ns | 454 ns | 454 ns (tt) | met |
| outputs against the master, loads at 0.3 V / 1.0 V | <= 2 % | 0.0073 / 0.0084 % | 0.028 % (ss_hot, 1.0 V) | met |
| master current at 27 C | 0.97 to 1.03 uA | 1.000 uA | (tt only) | met |
| master change over 1.62 to 1.98 V | <= 1.5 % | 0.26 % | 0.37 % (ff_cold) | met |
| test pin against the master, worst of nine | <= 2 % | 0.007 % | 0.035 % (ss_hot) | met |
| start-up current after wake-up | <= 2 % | 4e-6 % | 0.001 % (ff_hot) | met |
| output mismatch sigma, mean of 30 samples | <= 1.5 % | 1.09 % | (tt only) | met |
| power-down current | <= 100 nA | | 20.2 nA (ff_hot only) | met |
| active current, outputs excluded | <= 12 uA | 10.8 uA | (tt only) | met |
| loop phase margin (Tian) | >= 45 deg | 53.2 deg | 52.5 deg (ff_hot) | met |
| start-up from zero, worst of seven cases | <= 5 us | 2.71 us | 3.89 us (ss_hot) | met |
| wake-up within 2 us (stretch) | <= 2 us | 2.52 us | 3.87 us (ss_hot) | missed |
| core delta-VBE against (kT/q) ln 8, -40 to 125 C (stretch) | <= 2 % | 1.19 % | 1.35 % (ss_cold, 125 C) | met |
| ready under mismatch, 30 samples at tt and ss_cold (project row) | every sample >= 0 ns | 3 of 30 never ready | 11 of 30 (ss_cold) | open |
| model, self-test, flow rows | | | | not built |

Open items, with their reasons, are in `signoff/pending`; each design failure met so far, with its
cause and fix, is in `docs/design-notes.md`; the review findings, with the runs that cover them, are
in `docs/review.md`.

## Two commands for a fresh machine

```
make wake    # the main job: the wake-up bench at the typical corner, with its figures
make test    # what CI runs (.ci/run): signoff on every configuration in signoff/, then the own tests
```

`make zero-state` plants the no-start-up fault in a copy and runs every bench at tt. Each must give
no value, and the result is written to `docs/zero-state.md`.

## Tools this project needs

- `signoff`, the sign-off command on this machine (`signoff help`). It judges every row of the
  locked specification (`signoff/vbr.limits.toml`, a copy of `../shared/lock`) over the corners
  and mismatch, and plants the faults of `signoff/vbr.toml`. Its last line is its verdict, and
  only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
  `signoff/pending`; this project ends OPEN today.
- ngspice (45), the kit under `$PDK_ROOT` (sky130A), GNU make, patch, python3 (the bench tests),
  rsync (make zero-state).

## Layout of the project

`cells/` one block a file · `benches/` plain ngspice decks, with `vbr_fixture.inc` (the macro, its
source resistances and loads, and the reference resistor) · `signoff/` the configuration, the
locked limits and the open items · `tests/` the benches' known-answer tests (`bench_tests.py`,
stand-ins in `tests/cases/`), the planted faults (`tests/faults/`) and `zero_state.sh` · `docs/`
design notes, the review table, the zero-state record and the attempts on open rows.
