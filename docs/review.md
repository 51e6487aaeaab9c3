# vasbiasref: the project's review table

Each finding of the plan's design review (the document "vasbiasref: design review of the plan"),
each case of the second review of the plan (issue 4), each case of the crossings and the drawn core
(issue 6), and each case of the model, the self-test and its flow (issue 7), with the bench or run
that covers it and its status. The two first tables give the figures of the first circuit, on the
schematic (`signoff run signoff/vbr.toml` before any leaf was drawn); "met" means met at every
corner that its row names. Figures of the drawn core are in the section for issue 6 and in the
README.

## Findings of the plan's design review

| # | finding | bench or run that covers it | status |
|---|---|---|---|
| 1 | vcas stuck at vdd: a second dead state | startup bench (en rise after a power-down, supply ramps, 100 ns power-down) at every corner; `park` holds vcas at vss while not running | met: worst_us 2.44 to 3.89 us. The sense branch's conduction is shown by nrun falling in every case, not printed as a figure of its own |
| 2 | the OTA cannot pull vg low enough at ss_cold | outputs and wake benches at ss_cold; loop bench at every corner | met: the OTA drives Mp, whose current Mnd/Mn take into the reference diode (design notes 3); outputs err 0.016 %, wake 3.87 us at ss_cold; loop 52.5 to 56.0 degrees |
| 3 | a charge kick cannot hit its window | wake bench, peak_ratio at every corner | met: bounded injector and pre-charge; peak_ratio 1.05 to 1.17 (budget 1.5) |
| 4 | ready's threshold smaller than the offsets | wake bench over 30 fixed-seed samples at tt and ss_cold (row ready_order_mc, the project's own) | open: ready never rises in 3 of 30 samples at tt, 11 of 30 at ss_cold; never early where it rises (design notes 15, docs/attempts/) |
| 5 | ready undefined at zero current | startup bench, every case with the ready store forced to 0 and to 1 by .ic | met at every corner (case margins 452 ns or more) |
| 6 | ready trips on the kick's overshoot | wake bench, ready_order row (ready's first rise after the last moment any output is below 90 %) | met: 454 to 1530 ns over the corners |
| 7 | the loop bench breaks the loop where the reading is wrong | loop bench: Tian's double injection at the running point, checked against a small-step transient; refuses a zero-current point; its arithmetic in tests/bench_tests.py on a loop with a known return ratio | met: 52.5 to 56.0 degrees; step estimate 49.8 to 55.1 degrees |
| 8 | the test-mux steering cannot be built from the ports | testpin bench, all nine codes, with the diverted pin's current and the off-path leakage | met: err 0.007 to 0.035 %; diverted pin 0.0056 % of master at ff_hot (budget 0.5 %) |
| 9 | power-down leakage of logic not budgeted | pd bench at ff_hot; a per-block split (scratch deck that feeds each leaf block from its own ammeter, wired as vbr_top; not committed) | met: 20.2 nA (limit 100). Split at ff_hot: mirror 6.2 nA (2.1 of it into the output pins), start-up 0.3, OTA 0.5, ready 11.8, mux 1.3: analog 7.0 nA against its 20 nA budget, ready and mux (counted as logic) 13.1 nA against 30 |
| 10 | the kick edge races its own discharge switch | wake (1 ns edge) and startup (1 ns and 100 ns edges, 100 ns power-down) at every corner | met |
| 11 | a zero-current state passes some benches | `make zero-state`: the no-start-up fault on a copy, every bench at tt (docs/zero-state.md); the [[fault]] no_startup on the startup row at every corner; tests/bench_tests.py (each bench gives none below 0.3 uA) | met in the first build: every bench gave no value; the fault is caught. After issue 11 dvbe at -40 C gave a value; with revision 3, `make zero-state` on commit 3a38551 passes: every bench, dvbe at -40 C included, gives no value |
| 12 | the model double-counts ready | model_wake row (the model bench at every corner) | open at ss_hot only; see the section for issue 7 |
| 13 | wrong Pelgrom coefficient; gm/Id against ss_hot headroom | mismatch bench at tt (30 samples); outputs at vload 1.0 V at ss_hot | met: 1.09 % mean sigma (limit 1.5); outputs err 0.028 % at ss_hot, 1.0 V. vcas at ss_hot is 0.141 V, under the plan's 0.15 V |

## Cases of the second review of the plan (issue 4)

| case | what held for the plan | run | status |
|---|---|---|---|
| 1 | no bench checked ready under mismatch, and the OTA load's and copies' mismatch is larger than ready's window | rows ready_order_mc and ready_trip_sigma of signoff/vbr.toml (wake bench, 30 fixed-seed samples at tt and ss_cold) | still open, listed in signoff/pending: 3 of 30 (tt) and 11 of 30 (ss_cold) samples never raise ready; trip sigma 1.15 % of final at tt over those that do, at a mean of 107.1 %; three attempts recorded |
| 2 | a self-test that counts from en to ready passes a ready stuck high | the self-test bench (selftest_bench row): cases ready stuck high and ready not cleared in power-down | met; see the section for issue 7 |
| 3 | kick low read as "running" at power-up leaves ready undefined at zero current | startup bench, supply ramps of 1 and 100 us with en high and the store forced both ways | fixed: "running" needs the sense copy to beat a floor that is a copy of the kick line, so it is false at zero current and the clear is dominant; met at every corner |

## Cases of the crossings and the drawn core (issue 6)

Runs: `make crossings` (tests/crossings.py; docs/crossings.md), on the schematic (commit e709ea7)
and again with vbr_core, vbr_mirror and vbr_start drawn (commit e59c59a); `signoff run` of each
leaf's configuration; `signoff sim` of single benches at single corners while mending.

| case | run | status |
|---|---|---|
| slow and cold at 1.98 V (ss_cold_hv) | make crossings, every block's shortest bench | met: wake 2.77 us, startup 3.07 us (drawn leaves) |
| fast and hot at 1.62 V (ff_hot_lv) | make crossings | met: wake 3.22 us, power-down 19.7 nA |
| ss with res and cap low, at -40 and 125 C | make crossings | met: wake 4.48 us at -40 C, the slowest besides sf_cold |
| ff with res and cap high, at -40 and 125 C | make crossings | met: master 0.69 uA at -40 C, all rows held |
| sf at 1.62 V, -40 and 125 C | make crossings | met: wake 4.70 us and startup 4.72 us at sf -40 C, the slowest case found (limit 5 us) |
| fs at 1.62 V, -40 C | make crossings; startup bench | mended: a store powered up at 1 raised ready on the 1 us supply ramp (margin -1581 ns on the schematic); a 70 fF MIM lifts nrun with the supply (design notes 19). Kept as the project corner fs_cold of signoff/vbr.toml, where every row without named corners now runs |
| fs at 1.62 V, 125 C | make crossings; startup bench | open: on the 100 us supply ramp ready is set at vdd 0.94 V with the outputs at 3 % of final (margin -15.3 us, drawn leaves). Listed in signoff/pending as crossings:spec:startup (design notes 20, one attempt) |
| supply ramps of 3, 10 and 30 us with en high, five corners, store at 0 and 1 | make crossings (startup bench with xramp) | met: every margin 243 ns or more, settled within 4.34 us of the ramp's end |
| the drawn leaves push a row | wake and startup benches at each corner, drawn leaves | mended: the OTA's boost tail overshot to 1.74x final at fs_cold with the leaves drawn and ready rose in the undershoot; boost tail 1.5x to 1.125x (design notes 21). vbr_start's drawn n1 made ready rise on supply ramps; the nrun capacitor of case fs -40 C holds it (design notes 22) |
| vbr_core drawn | signoff run signoff/vbr_core.toml | met: drc, lvs; delta-VBE at equal 1 uA currents within 1.07 to 1.34 % of (kT/q) ln 8 at -40, 27 and 125 C, five corners (row 2 %) |
| vbr_mirror drawn | signoff run signoff/vbr_mirror.toml | met: drc, lvs; worst output against the reference unit 0.0025 to 0.029 % at loads of 0.3 and 1.0 V, five corners (row 2 %) |
| vbr_start drawn | signoff run signoff/vbr_start.toml | met: drc, lvs; injector 0.20 to 0.74 uA out of vg with no loop current, five corners (row 0.1 to 0.8 uA) |
| a layout slip | [[fault]] layout_q2_strap of signoff/vbr_core.toml: one side of the ve2 ring left off | caught by lvs |
| the no-start-up fault once vbr_start is drawn | [[fault]] no_startup then swapped the start-up's vg and nd pins in vbr_bias, which stays schematic (changed in issue 11, below) | caught on the startup row; make zero-state: every bench gives no value (docs/zero-state.md) |

## Cases of the model, the self-test and its flow (issue 7)

Runs: the CI run of commit bd4ffa1 on 2026-12-25 (`signoff run signoff/vbr.toml`, through `.ci/run` on a clean
clone), and the runs named in each row.

| case | run | status |
|---|---|---|
| finding 12: ready counted once in the model | model/vbr_model.sv: ready comes only from the model's window comparator on its own settling (each side an integrator at the ready block's rates, then the filter's hold), and wake-up is the later of settling within 2 % and ready; no delay is added after the settling | built as such; the row's figures below |
| the model against the transistors (model_wake) | model bench at every corner: block runs at the corner, the fit (model/fit.py, tests/model_tests.py), the model in Icarus, benches/wake.sp on the transistors | open at ss_hot: 21.0 % (model 3.32 us, transistors 4.21 us); met at tt 2.8, ss_cold 9.4, ff_cold 7.9, ff_hot 9.0, fs_cold 2.3 %. Three attempts in docs/attempts/model_wake_*.md; listed in signoff/pending |
| the model's master current against temperature and supply | `make model-curves` at tt: outputs bench at -40, 42.5 and 125 C and at 1.62, 1.8 and 1.98 V | met: within 0.39 % (125 C) and 0.02 % (supply), docs/model-curves.md |
| second review, case 2: a ready stuck high, or not cleared by power-down | self-test bench (selftest_bench row): runs stuck_high and not_cleared, on RTL and gates | met: err_stuck set and pass low in both; selftest.failures 0 over all eight runs |
| the self-test's counts and flags | self-test bench: good, late, no start, the late limit at the count and one below it, the mux sequence; count checked exactly against the model's ready edge | met: 0 failures, RTL and gates (the bench's own mutation tests in tb/tests.sh: twelve slips each give failures above 0) |
| unknown outputs after reset | reset test (selftest_reset row): reset held with every input unknown, then released; RTL, gates with functional models, gates with timing models | met: unknown_outputs 0 |
| the self-test routed | flow bench (flow/run.sh): ORFS sky130hd, slow (ss 100 C 1.60 V) and fast (ff -40 C 1.95 V) corners, 5 % derate | met: setup slack 1.519 ns (slow), hold slack 0.162 ns (fast), 0 DRC and 0 antenna violations; 60.7 x 60.7 um, 312 logic cells |
| the flow's LVS | not run: the flow's `make lvs` fails as installed (KLayout cannot read the platform's CDL: a pin count mismatch at sky130_fd_sc_hd__macro_sparecell) | not covered |
| a circuit slip that moves a figure of the model | [[fault]] ota_cc_double (replaced in issue 11 by ota_cc_quad, below): Cc twice its size; the model bench on it at tt read tau 654 ns and the model's wake-up 4.17 us (397 ns and 2.93 us without it) | caught: wake 8.23 us at ss_cold (limit 5 us) |
| a slip in the logic | [[fault]] selftest_one_flop: the wait for ready reads the synchroniser's first flop | caught: selftest.failures 24 |

## Findings of the design review of revision 2 (issue 11)

Runs: the CI run of commit 92a0e9d on 2026-12-25 (`signoff run signoff/vbr.toml` through `.ci/run`
on a clean clone; vbr_core, vbr_mirror and vbr_start extracted, the rest schematic), at the seven
corners tt, ss_cold, ss_hot, ff_cold, ff_hot, fs_cold and fs_hot; and the scratch runs named in a
row. Margins of the start-up bench are ready's first rise less the last moment that any output
is below 90 % of final.

| # | finding | run | result |
|---|---|---|---|
| R1 | the delay capacitor keeps its charge through a short power-down | startup bench, cases pd100, glitch03_q1 and glitch1_q1 (50 ns en glitches 0.3 and 1 us into the wake), every corner; row delay_restart (ready block bench: delay after a 50 ns clear against the full delay) | met: every such case sets ready after the outputs reach 90 % (margins 362 to 642 ns), peaks 1.08 to 1.36; ff_cold's glitch1_q1 wakes in 4.91 us, the slowest case. delay_restart 96.8 to 98.9 % (row 90 %) |
| R2 | a formula for the loop's time constant is not the loop | wake bench, 30 fixed-seed samples at tt, ss_cold and ff_hot (row ready_order_mc) | met: ready rises in all 90 samples and never early; least margins 459 ns (tt), 602 ns (ss_cold), 348 ns (ff_hot) |
| R3 | any path around the delay brings back an early ready | as R2; vbr_ready has one set path, the delay's Schmitt trigger into the store | met, as R2 |
| R4 | fixed charge steps cannot land vo or vg | wake bench, row peak_wake, every corner | met: 1.06 (ff_cold) to 1.35 (ss_cold) |
| R5 | 2 us with the delay needs a faster loop | wake bench, every corner; loop bench, every corner | wake-up 1.40 (ff_cold) to 2.98 us (ss_cold), within the 3.0 us budget at every corner; over 30 samples at ss_cold up to 3.15 us. Phase margin 50.9 (ff_hot) to 56.6 degrees, within the 50 degree budget. The 2 us stretch is met at ff_cold and ff_hot only |
| R6 | a pre-set at the kick's current does not track the final current | wake and startup benches, rows peak_wake and peak_startup, every corner | wake met (above). startup, revision 3: met at every corner, peaks 1.10 (ss_hot) to 1.37 (ff_cold) over the seventeen cases of the startup bench (section S1 to S10 below) |
| R7 | copies against a fixed current cannot trip at 0.5 to 0.8 of final | ready block bench (benches/vbr_ready_trip.sp), row coarse_trip, every corner; R2's samples | met: x_c 0.677 (fs_cold) to 0.738 (ff_hot) |
| R8 | an RC delay fed from vdd conducts in power-down | pd bench at ff_hot (row pd_current); per-block split (scratch deck feeding each leaf block from its own ammeter, wired as vbr_top, schematic, ff_hot; not committed) | met: 61.4 nA with the leaves drawn (limit 100). Split on the schematic, 48.3 nA in all: start-up 36.1, mirror 8.0, output pins 2.1, sgood 1.3, mux 1.3, ready 1.0, OTA 0.6 nA. Ready's delay, fed through the pfet that the clear opens, draws 1.0 nA with the rest of ready. The start-up's share grew from 0.3 nA with revision 2; it was not split further |
| R9 | the OTA winds up on a starved loop during a supply ramp | startup bench, supply ramps of 1, 10 and 100 us with en high, store forced to 0 and 1, every corner; sgood bench (rows sgood_trip, sgood_hold, sgood_current) | revision 3: the 1.65x wind-up figure was an artifact of the reading, the pins' junction current at vdd = 43 mV (design review S4); the gate and its hold are withdrawn (design notes 46). A ramp's peak now counts from the moment the supply passes half its final value: the ramp cases of the startup bench peak at most 1.23 (ff_cold, ramp100_q1), and every case of the bench meets its margin at every corner. Revision 2's figures, for the record: margins -3799 to -5504 ns on the 100 us ramp at ss_hot, ff_hot, fs_cold and fs_hot; three attempts in docs/attempts/startup_supply_*.md |
| R10 | "not coarse" does not clear a store that powered up at 1 | startup bench, ramp100_q1 at fs_hot, in CI | revision 3: met; ramp100_q1 sets ready once, after the outputs reach 90 %, at every corner (at fs_hot, margins of 369 ns or more over every case). A store powered up at 1 is cleared at once by "not running" |

The loop bench now assembles vbr_bias from its leaves so that the operating point is taken with
the gate reading "good" (design notes 42); the planted faults changed with revision 2 (design
notes 43): no_startup puts the start-up's vg pin on a net of its own and is judged on the wake
row, and the OTA's Cc slip is four times its size (ota_cc_quad). Both are caught in the CI run.

`make zero-state` (finding 11) with the new slip, on the netlists of commit 92a0e9d (docs/zero-state.md): every
bench of the macro gives no value at tt except dvbe, whose run at -40 C found the loop running
without its start-up (master 0.80 uA, err_pct 1.16 %; at 27 and 125 C it gave no value). The
loop bench's own assembly of vbr_bias does not carry the slip; its check against the fixture's
vbr_top refuses (pm_deg none). Why the loop starts at -40 C with the start-up's vg pin cut was
not analysed; this listed miss stands.

## Findings of the review of revision 3 (S1 to S10)

The review of commit e6c0ee7 (design review, section "Revision 3"). Figures: the signoff run of
commit f5db672 in the tree (`signoff run signoff/vbr.toml`, leaves drawn and extracted; the OTA,
ready, the mux and vbr_sgood on the schematic), unless a row names another run.

| # | finding | run | result |
|---|---|---|---|
| S1 | the supply-good gate is a relaxation oscillator | startup bench, seventeen cases (en edges, glitches, power-downs of 0.1, 0.3 and 3 us, supply ramps of 1, 10 and 100 us with en high and the store forced to 0 and 1, two sags), every corner | met: the gate is withdrawn (design notes 46); every case sets ready once, after the outputs reach 90 % (margins 346 ns or more, ff_hot ramp1_q0); worst start-up 3.38 us (ss_cold, ramp1_q0) |
| S2 | coarse detection misfires at a starved supply | startup bench, ramp cases, every corner; ready block bench, low-supply case (row ready_lowsupply) | met: ramp cases as S1; ready never set while the replica of the reference branch is starved, at any corner (design notes 47) |
| S3 | the gate's trip leaves 65 mV of supply at ss_hot | sgood bench, read at ready on a slow fall, every corner (rows sgood_trip, sgood_hold, sgood_current) | met: ready falls at 1.451 (fs_hot) to 1.534 V (ff_cold); the master holds 99.55 % or more of its value; h draws at most 0.016 uA (ss_hot) |
| S4 | R9's wind-up figure was a reading artifact | startup bench, ramp cases' peaks counted from half the final supply, every corner | met: ramp peaks at most 1.23 (ff_cold, ramp100_q1); every case at most 1.37 (ff_cold, sag_cvdd) (row peak_startup) |
| S5 | the loop rings into the 2 % band | loop, wake and model benches, every corner; ready_trip_sigma at tt | phase margin 64.4 (ff_hot) to 71.3 degrees (ff_cold) (budget 55); undershoot at most 0.0009 % (budget 1); ready_trip_sigma 0.53 % (limit 1.5). model_wake 0.21 (ss_hot) to 2.75 % (fs_hot) at five corners; no value at ss_cold and ff_cold, where the fit refuses the order of revision 3's start-up (listed; the refit is the next step) |
| S6 | 55 degrees does not keep the undershoot out of the band | wake bench, row undershoot, every corner; loop bench | met: as S5; the zero in series with Cc (design notes 49) |
| S7 | more Cc costs wake-up | wake bench, every corner, against the 3.0 us budget | wake-up 1.67 (ff_hot) to 3.31 us (ss_cold): within 3.0 us at six corners; ss_cold 3.31 us, over the budget (the injector's bound, design notes 51 and 54) |
| S8 | a dominant clear on h turns the overshoot into a falling ready | wake bench, row ready_falls, every corner; row ready_order_mc, 30 samples at tt, ss_cold, ss_hot and ff_hot; ready block bench, row loss_filter | met: ready never falls after its first rise; ready rises in all 120 samples, never early (least margin 337 ns, ff_hot); loss filter 1.20 (ss_hot) to 2.03 us (ss_cold) |
| S9 | a short power-down leaves the core charged | startup bench, power-downs of 100 ns, 0.3 us and 3 us, every corner | met: peaks at most 1.28 (ss_cold, pd100); va and vb clamped to vss in power-down |
| S10 | a sag with en high rejoins a charged pre-charge capacitor | startup bench, sag from the corner's supply to 1.2 V and back (20 us each way) with cv forced to 0 and to vdd, every corner | met: both sags recover and ready rises after the outputs reach 90 %; peaks at most 1.37 (ff_cold). cv's switch follows the latch ran |

The injector's upper bound is back in the start-up's own configuration (`signoff/vbr_start.toml`,
row inject at most 0.8 uA): 0.34 (ss_cold) to 0.77 uA (ff_hot), SIGNOFF PASS with the leaf drawn
(design notes 51).

`make zero-state` (finding 11) on revision 3, commit 3a38551 (docs/zero-state.md): every bench of
the macro gives no value at tt, dvbe at -40 C included; the miss listed after revision 2 no
longer occurs. Why revision 2 ran at -40 C without its start-up was not analysed.
