# vasbiasref: the project's review table

Each finding of the plan's design review (the document "vasbiasref: design review of the
plan"), and each case of the second review of the plan (issue 4), with the bench or run that
covers it and its status. Figures are from the schematic (`signoff run signoff/vbr.toml`, kind
models, no layout yet) unless a line says otherwise; "met" means met at every corner that its
row names.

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
| 11 | a zero-current state passes some benches | `make zero-state`: the no-start-up fault on a copy, every bench at tt (docs/zero-state.md); the [[fault]] no_startup on the startup row at every corner; tests/bench_tests.py (each bench gives none below 0.3 uA) | met: every bench gave no value; the fault is caught |
| 12 | the model double-counts ready | model_wake row | not built: the model is not written yet (signoff/pending) |
| 13 | wrong Pelgrom coefficient; gm/Id against ss_hot headroom | mismatch bench at tt (30 samples); outputs at vload 1.0 V at ss_hot | met: 1.09 % mean sigma (limit 1.5); outputs err 0.028 % at ss_hot, 1.0 V. vcas at ss_hot is 0.141 V, under the plan's 0.15 V |

## Cases of the second review of the plan (issue 4)

| case | what held for the plan | run | status |
|---|---|---|---|
| 1 | no bench checked ready under mismatch, and the OTA load's and copies' mismatch is larger than ready's window | rows ready_order_mc and ready_trip_sigma of signoff/vbr.toml (wake bench, 30 fixed-seed samples at tt and ss_cold) | still open, listed in signoff/pending: 3 of 30 (tt) and 11 of 30 (ss_cold) samples never raise ready; trip sigma 1.15 % of final at tt over those that do, at a mean of 107.1 %; three attempts recorded |
| 2 | a self-test that counts from en to ready passes a ready stuck high | (the self-test is not built) | not built yet: the rule (ready must be low at the end of the en-low period) and the stuck-high bench case stand in signoff/pending under selftest and selftest_tb |
| 3 | kick low read as "running" at power-up leaves ready undefined at zero current | startup bench, supply ramps of 1 and 100 us with en high and the store forced both ways | fixed: "running" needs the sense copy to beat a floor that is a copy of the kick line, so it is false at zero current and the clear is dominant; met at every corner |
