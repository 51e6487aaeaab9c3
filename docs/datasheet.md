# vasbiasref datasheet

vasbiasref (`vbr_top`) is a PTAT bias macro for the always-on housekeeping domain of a SKY130
power-management chip. From enable it gives eight cascoded 1.00 uA source currents, proportional
to absolute temperature over the core resistor, and a ready flag within 5 us at every corner. It
powers down between conversions. A test mux routes the master current, or any output, to a test
pin held at 0.9 V, and a synthesisable self-test lets a production tester prove that start-up
works.

## Revision

This datasheet describes revision 2 (commit 92a0e9d). Revision 3 withdrew the supply-good gate: a
low supply no longer holds the macro in power-down, and ready is set on coarse detection, "running"
and the headroom signal h after the settling delay, and cleared at once by power-down and "not
running" and by a loss of h or coarse detection that outlasts its filter (1.2 to 2.0 us). It also
changed the start-up's kick and boost lines and the OTA's compensation, and added clamps of va and
vb in power-down. The README's tables give revision 3's figures; this datasheet's figures, curves
and pin text follow once the model is refitted to revision 3.

## Figures and their sources

Each figure of this datasheet names the run that made it and what was simulated:

- **CI run**: `signoff run signoff/vbr.toml`, made by `.ci/run` on a clean clone of commit
  92a0e9d on 2026-12-25. vbr_core, vbr_mirror and vbr_start are simulated from their
  extracted layouts (capacitance only); vbr_ota, vbr_ready, vbr_tmux and vbr_sgood from their
  schematics, with estimated wire loads on the nets between blocks. signoff labels such rows "on the
  schematic", since not every block is extracted.
- **Model**: `model/vbr_model.sv` in Icarus, with parameters fitted from block simulations at
  the same corner (the `model` bench of the CI run).
- **Plots**: `make datasheet-plots` and `make model-curves`, with the netlists of commit 92a0e9d
  (wake bench at tt and ss_cold, the slowest corner; 30 mismatch samples at tt; the model bench's
  fit at tt and the outputs bench at three temperatures and three supplies; the same netlists as
  the CI run).

Corners: tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V, 125 C), ff_cold
(ff, 1.98 V, -40 C), ff_hot (ff, 1.98 V, 125 C), and the project corners fs_cold (fs, 1.62 V,
-40 C) and fs_hot (fs, 1.62 V, 125 C, resistors and capacitors low). "Worst" is the worst of the
corners that a row names.

## Block diagram

```
 en ─► vbr_start: en buffers ─► pd, pdb            tsel[3:0] ─► vbr_tmux ─► itest (0.9 V)
       pd = not en, or supply low (vbr_sgood)                     │ cascode gates
       pre-charge on vg, bounded injector, boost line             ▼
       sense ─► nrun (clears ready); kick and boost end on coarse detection
                     ┌── vbr_mirror: pfet units W2 L6 on vg, cascodes W10 L1 on vcas ──┐
                     │ ia ─► va, ib ─► vb, bias line, sense, master copy, iout1..iout8  │
                     └──────────────────────────────────────────────────────────────────┘
 vbr_ota (5T, Cc to vdd) ─► Mp ─► Mn ─► reference diode (vg) ◄── vbr_sgood watches Mn
     ▲ va (Q1, 1x)   ▲ vb ─ R (8 x res_high_po) ─ ve2 (Q2, 8x)   : vbr_core
 vbr_ready: coarse detection on va, vb (5:7 pair) ─► settling delay T_d ─► store ─► ready
```

Hierarchy: `vbr_top` = `vbr_bias` (`vbr_core` + `vbr_mirror` + `vbr_start`, drawn, + `vbr_sgood`)
+ `vbr_ota` + `vbr_ready` + `vbr_tmux`. The master current is I = (kT/q) ln 8 / R: the emitter-voltage
difference of one PNP against eight, across the core resistor, held by the OTA.

## Pins

| pin | kind | range | function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | |
| vss | ground | 0 V | also the substrate and the PNP collectors |
| en | CMOS input | 0 / vdd | 1: on; 0: power-down, for at least 100 ns (outputs off, ready 0) |
| tsel0..tsel3 | CMOS inputs | 0 / vdd | test-mux code (table below) |
| ready | CMOS output | 0 / vdd | set T_d (0.31 to 0.52 us) after coarse detection (the loop within 0.68 to 0.74 of final) has risen and stayed high; cleared at once by power-down, supply low or coarse detection falling, and held clear while the start-up sees no current (see Ready) |
| iout1..iout8 | current outputs, sourcing | pin at 0.3 to 1.0 V | 1.00 uA at 27 C, PTAT |
| itest | current output | held at 0.9 V by the tester | the current the mux selects |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 125 | C |
| output pin voltage | 0.3 | | 1.0 | V |
| test pin voltage (held by the tester) | | 0.9 | | V |
| en edge, 10 to 90 % (benches: 1 and 100 ns) | | | 100 | ns |
| en low time (power-down; the start-up bench's case pd100) | 100 | | | ns |

## Electrical characteristics

All rows are judged by `signoff run` at each corner they name (CI run). "Source" says what was
simulated.

| parameter | conditions | limit | tt | worst (corner) | source |
|---|---|---|---|---|---|
| master current | 27 C | 0.97 to 1.03 uA | 1.004 uA | (tt only) | transistors, leaves extracted |
| master current, PTAT | -40 / 125 C, 1.8 V | | 0.801 / 1.259 uA | | transistors, `make model-curves` |
| outputs against the master | loads at 0.3 V / 1.0 V | <= 2 % | 0.0073 / 0.0084 % | 0.028 % (ss_hot, 1.0 V) | transistors, leaves extracted |
| output mismatch, sigma | 30 fixed-seed samples, mean | <= 1.5 % | 1.07 % | (tt only) | transistors, leaves extracted |
| master change over supply | 1.62 to 1.98 V | <= 1.5 % | 0.24 % | 0.33 % (ff_cold) | transistors, leaves extracted |
| wake-up: en to every output within 2 % and ready high | 1 ns en edge | <= 5 us | 2.05 us | 2.98 us (ss_cold) | transistors, leaves extracted |
| ready's first rise after every output is at 90 % | | >= 0 ns | 482 ns | 369 ns (ff_hot) | transistors, leaves extracted |
| start-up from zero, worst of thirteen cases | en edges, en glitches, 100 ns power-down, supply ramps of 1, 10 and 100 us with en high | <= 5 us | 2.23 us | 4.91 us (ff_cold); no value at ss_hot, ff_hot, fs_cold, fs_hot | transistors, leaves extracted: open (ready early on the 100 us ramp) |
| start-up current after wake-up | against the master | <= 2 % | 6e-5 % | 0.0036 % (ff_hot) | transistors, leaves extracted |
| test pin against the master | worst of nine codes | <= 2 % | 0.0067 % | 0.035 % (ss_hot) | transistors, leaves extracted |
| loop phase margin | Tian's double injection | >= 45 deg | 52.7 deg | 50.9 deg (ff_hot) | transistors, leaves extracted |
| active supply current | outputs excluded | <= 12 uA (architecture budget 6.1 uA) | 10.7 uA | (tt only) | transistors, leaves extracted: over the budget, within the limit (design notes 18) |
| power-down supply current | ff, 1.98 V, 125 C | <= 100 nA | | 61.4 nA (ff_hot only) | transistors, leaves extracted |
| core delta-VBE against (kT/q) ln 8 (stretch) | -40 to 125 C | <= 2 % | 1.19 % | 1.36 % (fs_hot, 125 C) | transistors, leaves extracted |
| wake-up within 2 us (stretch) | | <= 2 us | 2.05 us | 2.98 us (ss_cold) | transistors: missed; met at ff_cold and ff_hot |
| model's wake-up against the transistors' | same corner | <= 15 % | 3.1 % | 17.0 % (ss_hot): open | model against transistors |
| ready under mismatch (project row) | 30 samples at tt, ss_cold and ff_hot | every sample >= 0 ns | 459 ns | 348 ns (ff_hot) | transistors, leaves extracted: every sample ready |
| ready's trip spread (project row) | 30 samples at tt | <= 1.5 % | 2.24 % | (tt only) | transistors, leaves extracted: open |
| peak output over final (project rows) | wake-up; start-up cases | <= 1.5 | 1.26; 1.26 | 1.35 (ss_cold); 1.45 (ff_cold), no value at four corners | transistors, leaves extracted |
| supply-good gate: trip, current held, own current (project rows) | slow fall of the supply, en high | <= 1.55 V; >= 99 %; <= 0.2 uA | 1.504 V; 99.68 %; 0.57 uA | 1.555 V (ss_hot); 99.37 % (ff_cold); 1.09 uA (ff_cold) | gate schematic, leaves extracted: trip open at ss_hot, current open |
| self-test bench failures | Icarus, around the model | 0 | 0 | | rtl and gates |
| self-test unknown outputs after reset | Icarus | 0 | 0 | | rtl and gates |
| self-test setup / hold slack | ORFS sky130hd, slow and fast, 5 % derate | >= 0 ns | 1.519 / 0.162 ns | | routed |
| self-test DRC / antenna violations | routed | 0 | 0 / 0 | | routed |

The model's master current follows the transistors within 0.36 % from -40 to 125 C and within 0.03
% from 1.62 to 1.98 V at tt (`make model-curves`, docs/model-curves.md).

## Ready

Ready is set by one path only. Coarse detection (crs) compares va and vb on a pair of five units
against seven, so that it reads the loop's own error and rises when the master current is within
x_c of final; a settling delay T_d then runs, and when it has run out with coarse detection still
high, a store sets ready. Power-down, "supply low" (the supply-good gate, which the start-up turns
into power-down), "not running" (the start-up's sense) and coarse detection falling clear the
store, dominant, and empty the delay within 50 ns, so that the delay restarts from zero. Ready's
output is gated by coarse detection and by the clear as well. This holds for a power-down of at
least 100 ns (Operating conditions). A shorter low pulse on en can leave ready high while the
outputs are far below final.

Figures from the ready block bench (benches/vbr_ready_trip.sp, the ready block alone driven as the
loop drives it), CI run, schematic:

| corner | x_c (share of final) | coarse detection's fall | lag on a step | T_d |
|---|---|---|---|---|
| tt | 0.722 | 0.693 | 116 ns | 403 ns |
| ss_cold | 0.684 | 0.645 | 152 ns | 521 ns |
| ss_hot | 0.738 | 0.712 | 99 ns | 323 ns |
| ff_cold | 0.701 | 0.668 | 146 ns | 498 ns |
| ff_hot | 0.738 | 0.715 | 85 ns | 310 ns |
| fs_cold | 0.677 | 0.640 | 134 ns | 430 ns |
| fs_hot | 0.734 | 0.708 | 95 ns | 338 ns |

In the wake-up the outputs are then at or past final: ready's first rise reads 97 to 108 % of
final (means of 30 samples at ss_cold and ff_hot; 101.6 % at tt), on the loop's overshoot, and
comes 348 ns or more after the last moment that any output is below 90 % (CI run, leaves drawn).

## Test mux

| tsel3..0 | itest | outputs |
|---|---|---|
| 0 | off | all eight at their pins |
| 1 | copy of the master current | all eight at their pins |
| 2 to 9 | iout1 to iout8 (code k gives output k-1) | that output diverted from its pin |
| 10 to 15 | off | all eight at their pins |

Everything is off in power-down. A code change kicks vcas and disturbs the master and every output
for up to about 1 us (design notes 14); the tester reads itest after that. In normal use the code
is static at 0.

## Self-test

`rtl/vbr_selftest.sv` is a synthesisable self-test for a production tester. It is clocked by
the tester's 50 MHz bench clock and power-cycles the macro, times its start-up, and steps the test
mux while the tester reads itest.

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | the tester's bench clock, 50 MHz |
| rst_n | in | 1 | asynchronous reset, active low; released in step with clk (no reset synchroniser inside) |
| start | in | 1 | sampled in idle or done; begins a run; ignored while busy; held high, it repeats runs |
| late_limit | in | 12 | cycles; err_late when count > late_limit |
| ready | in | 1 | the macro's ready, asynchronous; two-flop synchroniser |
| en | out | 1 | the macro's enable |
| tsel | out | 4 | the test-mux code: 0, or 1 to 9 during the mux phase |
| count | out | 12 | cycles from en's rise to the synchronised ready; T_TIMEOUT on a timeout |
| busy | out | 1 | a run is under way |
| done | out | 1 | the run has finished; held until the next start |
| pass | out | 1 | done with no error flag |
| err_stuck | out | 1 | synchronised ready high at the end of power-down |
| err_late | out | 1 | count > late_limit |
| err_timeout | out | 1 | no synchronised ready within T_TIMEOUT cycles |

| parameter | default | meaning |
|---|---|---|
| CW | 12 | width of count and late_limit |
| T_OFF | 500 | cycles of power-down (10 us) |
| T_TIMEOUT | 1000 | cycles before a timeout (20 us, four times the 5 us limit) |
| T_MUX | 2500 | cycles each mux code is held (50 us) |

Registers: the state (five states), a timer, count, the synchroniser's two flops, en, tsel, done
and the three error flags: 40 flops.

Sequence. A start clears count, done and the flags. en is held low for T_OFF cycles; on the last
of them the synchronised ready must be low, or err_stuck is set (a ready stuck high, or one not
cleared by power-down). en then rises and count runs until the synchroniser's second flop takes
ready: ready's delay rounded up to a whole cycle, plus one. err_late is set if count exceeds
late_limit; with no synchronised ready within T_TIMEOUT cycles, err_timeout is set. With en still
high, tsel steps through 1 to 9, each held T_MUX cycles for the tester to read itest. tsel then
returns to 0, en falls, and done rises with pass. Because count includes the synchroniser, a
late_limit of 251 flags a wake-up over 5.00 us. Count is meaningful only when err_stuck is 0: with
ready high through power-down, the synchroniser still holds 1 when en rises, and count reads 0.

The self-checking bench (`tb/vbr_selftest_tb.sv`, Icarus) runs the self-test around the
real-number model in eight runs: a good start, a late start, no start (timeout), ready stuck
high, ready not cleared in power-down, the mux sequence, and the late limit at the count and one
below it. It runs the RTL and the gate netlist that Yosys maps onto sky130_fd_sc_hd. The reset
test (`tb/vbr_selftest_reset_tb.sv`) holds reset with every input unknown and checks every
output, on the RTL and on the gates.

The flow (`flow/run.sh`) takes the self-test through the kit's stock OpenROAD flow on sky130hd:
synthesis to a routed layout, timed at ss 100 C 1.60 V and ff -40 C 1.95 V (the kit's nearest
Liberty to the specification's range) with a 5 % derate. The routed block is 60.7 x 60.7 um (core
56.1 x 54.4 um at 75 % utilisation) with 312 logic cells, 40 of them flops; setup slack is 1.519 ns
(slow) and 1.862 ns (fast), hold slack 0.641 ns (slow) and 0.162 ns (fast), with no DRC or antenna
violation (CI run). The flow's own `make lvs` fails as installed (KLayout cannot read the
platform's CDL), so it is left out.

![routed self-test](vbr_selftest-layout.png)

## Layout

| leaf | size | matching | own row (CI run, five corners) |
|---|---|---|---|
| vbr_core | 32.6 x 19.9 um | 3 x 3 PNP array, Q1 in the centre; eight resistor segments with end dummies | delta-VBE at equal 1 uA currents within 1.07 to 1.34 % of (kT/q) ln 8 (limit 2 %) |
| vbr_mirror | 157.5 x 25.4 um | units and cascodes in common-centroid rows, with dummies | worst output against the reference unit 0.0025 to 0.029 % (limit 2 %) |
| vbr_start | 155.9 x 22.4 um | the MIMs on m3/m4 with nothing over or under them; vg's track between vss and vdd | injector 0.48 to 1.51 uA with no loop current (at least 0.1 uA); 0.00013 to 0.0044 % of the master once coarse detection is high (at most 1 %) |

Each passes DRC (the kit's KLayout deck and Magic's rules) and LVS (Magic and netgen) in its own
configuration. vbr_ota, vbr_ready, vbr_tmux and vbr_sgood are not drawn yet.

![drawn core](vbr_core-layout.png)

## Curves

![wake-up at tt and ss_cold, the slowest corner](wake.png)

![output mismatch over 30 samples](mismatch.png)

![master current against temperature, model and transistors](master-temp.png)

![master current against supply, model and transistors](master-vdd.png)

## Open rows

| row | limit | best figure (CI run) | reason |
|---|---|---|---|
| start-up from zero (startup, locked) and its peak (peak_startup, project row) | <= 5 us; ready after every output is at 90 %; peak <= 1.5 | met at tt 2.23, ss_cold 3.00 and ff_cold 4.91 us (peaks 1.26 to 1.45); no value at ss_hot, ff_hot, fs_cold and fs_hot, where ready rises before the outputs on the 100 us supply ramp with en high (margins -3799 to -5504 ns) | a retry that the supply-good gate released sets ready, and the gate then trips in the overshoot and holds the macro down; the gate cannot judge the supply until the loop nears its final current, and its release is timed (design notes 40; three attempts in docs/attempts/startup_supply_*.md) |
| supply-good gate's trip (sgood_trip, project row) | <= 1.55 V | 1.47 to 1.51 V at six corners; 1.555 V at ss_hot | the gate trips 55 to 140 mV above the supply at which the loop holds 99 % (design notes 40) |
| supply-good gate's current (sgood_current, project row) | <= 0.2 uA | 0.34 (ss_hot) to 1.09 uA (ff_cold) | the backstop's lvt reference at vsg = vdd (docs/attempts/startup_supply_2.md) |
| ready's trip spread (ready_trip_sigma, project row) | sigma <= 1.5 % of final at tt | 2.24 % (1.00 % on the schematic) | ready trips T_d after coarse detection, on the loop's overshoot, whose spread grew with vbr_start drawn (design notes 38) |
| model's wake-up against the transistors' (model_wake) | <= 15 % at every corner | met at six corners (1.0 to 7.2 %); 17.0 % at ss_hot (model 2.89 us, transistors 2.47 us; 2.1 % on the schematic) | not found; at ss_hot the settling after the overshoot grazes the 2 % band (design notes 39) |
| wake-up within 2 us (stretch) | <= 2 us | 1.40 us (ff_cold), 1.77 us (ff_hot); 2.98 us at ss_cold | the loop's settling after coarse detection and T_d; gates nothing |

signoff's verdict on `signoff/vbr.toml` is SIGNOFF OPEN: every item that fails stands in
`signoff/pending`. vbr_core, vbr_mirror and vbr_start each end SIGNOFF PASS.
