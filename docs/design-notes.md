# vasbiasref: design notes

Each design failure met, with its cause and its fix, newest last. Figures name the run that
gave them; "scratch" runs are ngspice runs of the schematic outside signoff, kept out of the
repository.

## 1. The PNP subcircuit ignores `mult` (core)
- Seen: a first core with Q2 written as one pnp_05v5_W3p40L3p40 with mult=8 gave va - ve2 = 0
  at 1 uA (scratch tt run of the core fed with ideal 1 uA sources).
- Cause: the kit's pnp_05v5 subcircuit has no area term that mult reaches.
- Fix: Q2 is eight instances, which also gives each its own mismatch draw. delta-VBE is then
  54.4 mV at 1.00 uA, 27 C.

## 2. Zero state through the cascode bias (mirror)
- Seen: with the scratch kick released, the loop stayed at 0.1 nA, vcas at 1.0 V (scratch tt
  run of core, mirror and OTA with a behavioural kick).
- Cause: the cascode bias is a pfet diode from vdd fed from the NMOS bias line. At zero current
  that diode still lifts vcas to vdd - |Vth| within nanoseconds, every cascode is then nearly off,
  and the kick cannot raise the current (the review's finding 1, in another form).
- Fix: `park` (power-down or not running) holds vcas at vss and opens the diode's supply switch,
  so every cascode conducts until the loop runs.

## 3. Supply rejection of the first loop: 4.8 % (loop)
- Seen: the plan's loop (OTA output on the gate of an nfet Mn, Miller capacitor to vg) moved the
  master current by 4.8 % from 1.62 to 1.98 V (scratch tt runs at three supplies, 80 us each),
  against a 1.5 % limit. Longer input pair and load (W20 L4 / W4 L8, then W40 L8 / W8 L20)
  left it at 3.7 % and 4.8 %.
- Cause: the 5T OTA's systematic offset. Its diode side sits at vdd - VSG(load) and follows the
  supply; its output sits at VGS(Mn) and does not. DIBL of the pair and channel-length modulation
  of the load turn that difference into 1.8 mV of offset per 0.18 V, and 1 mV of offset is 1.8 %
  of the 54 mV across R.
- Fix: the OTA drives a pfet_01v8_lvt, Mp, of the load's type, whose current an nfet mirror
  (Mnd, Mn) takes into the reference diode. Both OTA drains then sit one lvt VSG below vdd at
  every supply and corner. Master change: 0.12 % over 1.62 to 1.98 V (same scratch run).
  Polarity changes with it: a current below final now lowers vo.

## 4. Phase margin of the reworked loop (loop)
- Seen: 55 degrees at 0.42 MHz with a 20 x 30 um Cc, and the phase falling by 80 degrees between
  0.3 and 1 MHz (scratch loop-gain runs at tt, loop broken at Mp's gate).
- Cause: two poles near 1 to 3 MHz: the reference diode at vg (13 unit gates on 6 uS) and the OTA's
  mirror pole at vld (a W4 L8 lvt load).
- Fix: the reference diode carries 2 I (two units, Mn twice Mnd), the OTA load is W2 L4, the pair
  W10 L2, and the bias and sense units are a quarter of the area: 0.60 to 0.67 MHz and 61 to 62
  degrees at tt, ss and ff with a 12 x 30 um Cc. The loop bench measures it with Tian's method.
- Still short of the budget: with the start-up and ready in place (Cc 12 x 36 um, four ready
  copies on vld) the loop bench reads 52.5 (ff_hot) to 56.0 degrees (ss_cold): the 45-degree row
  is met, the plan's 60-degree budget is not.

## 5. Slow slewing of the OTA output at wake-up (loop, start-up)
- Seen: with a behavioural 0.6 uA injector and no other help, the loop reached final only about
  10 us after en (scratch tt run); with a behavioural kick of 1.4 us the loop fell back to 1.3 nA
  at ss_cold (outputs, testpin and loop benches with the test stubs).
- Cause: vo sits at vdd in power-down and must fall by VSG(Mp), 0.55 to 0.85 V, on about 1 pF,
  driven by a 0.5 I tail whose input is at most ln 8 kT/q apart; the tail collapses with the loop.
- Fix: the kick line (vbr_start) also drives a boost tail in the OTA, and both fade as Mp conducts
  (note 7).

## 6. The start-up's steal device was too weak (start-up)
- Seen: ff_cold stuck at 0.72 uA with the injector still on (startup_pct 101 %, wake bench).
- Cause: the steal device (gate nd), W1.85 L0.5, carried 1.1x Mnd, not the 3.7x meant: short
  devices have a higher threshold here. With injector x steal under 2 the loop has a stable point
  with the injector on.
- Fix: steal W8 L1 (5.7x Mnd, measured), injector half the kick diode: 2.9, no such point.

## 7. Boost overshoot (start-up, OTA)
- Seen: a fixed boost tail of 6x the kick slewed vo at 5 V/us past Mp's threshold: peak 4.2x final
  at tt (wake bench).
- Fix: the boost tail is a 1.5x copy of the kick line, which the steal collapses as Mp conducts:
  peak 1.05 to 1.15 over the corners.

## 8. vg pre-charge too small (start-up)
- Seen: an 8 x 8 um pre-charge capacitor left about 1 us of vg's discharge to the injector alone.
- Fix: 22 x 22 um MIM: vg lands just above its working point at each corner (0.52 / 0.68 /
  0.88 V against 0.28 / 0.50 / 0.74 V at ss_cold / tt / ff_hot).

## 9. Ready set at 27 to 57 % of final (ready)
- Seen: ready rose early in the wake bench.
- Cause: the boost current made the comparator read "above the window", and after nrun fell its
  nodes swept down through the window.
- Fix: running is declared only once the kick line has collapsed; the comparator nodes are held
  low while nrun is high; the window must hold for about 0.2 us before it sets the store.

## 10. The 2x copy in another model bin (ready)
- Seen: a single W4 device as the 2x copy of L1 (W2) read 7.5 % low.
- Cause: W4 and W2 fall in different model bins of the kit.
- Fix: two W2 L4 devices.

## 11. Tail copies at another drain voltage (ready)
- Seen: 2 I(copy of L1) / I(copy of tail) at the settled point ran 0.90 (ss_hot) to 1.01 (ff_cold);
  with a +-4 % window ready never rose at ss_hot.
- Cause: the OTA's tail sits at 0.13 V at ss_hot, its copies at 0.5 to 0.7 V.
- Partial fix: the window is -9.5 / +1 %, placed for those offsets. Under mismatch it fails
  (note 15).

## 12. Ready high at low supply (ready, start-up)
- Seen: a supply ramp with the ready store forced to 1: nrun was 0.4 V at vdd 0.95 V and ready
  reached 0.97 V (startup bench).
- Fix: a strong pull-up on nrun against two stacked pull-downs, and ready = NOR(not q, nrun).

## 13. Ready before the outputs on a slow supply ramp (start-up)
- Seen: with the supply and en ramped together over 100 us, ready rose at vdd = 1.33 V while
  the outputs were still under 90 % of final: margins -90 ns at tt, -329 ns at ss_hot (startup
  bench, case ramp100_q1).
- Cause: at that supply the mirror has no headroom (vg near 0.03 V, Mn in triode), so the
  current is set by the supply, not by the loop, while the OTA already reads balanced.
- Fix: XRG in vbr_start, a copy of Mnd on the sense node: when Mn leaves saturation the OTA
  drives nd up, XRG outgrows the sense current and the block reads "not running" until the
  mirror regulates.
- A half copy (W1 L2) was not enough: in the CI run of the first commit the case read a margin of
  exactly 0 ns at tt. A scratch rerun showed ready high for 60 ns at vdd 1.32 V with the outputs
  at 89.9 % of final: the check tripped only after the comparator had set the store. XRG is now
  a 0.75x copy (W1.5 L2): case margins 0.56 us (ff_cold) to 6.7 us (ss_hot), and the wake bench
  unchanged at every corner (startup and wake benches, five corners).

## 14. A code change of the test mux kicks vcas (mux; test mode only)
- Seen: outputs and master move by up to 5 % at ss_cold (1.4 % tt, 0.6 % ff_hot) for about 1 us
  after a code change (testpin runs).
- Cause: two cascode gates (about 0.12 pC each) swing from vdd to vcas, which has about 1 pF
  and is fed through XMB.
- Not fixed: static figures are unaffected and the testpin bench reads 1.5 us after each change.
  A gate could be pulsed to vss before it joins vcas, or vcas made stiffer.

## 15. Ready fails under mismatch (ready; open)
- Seen: ready never rises in 3 of 30 fixed-seed samples at tt and 11 of 30 at ss_cold
  (signoff run, row ready_order_mc).
- Cause: the OTA load's and the copies' mismatch (about 4.6 % of the tail) against a 10.5 % wide
  window; the input pair's offset cancels, the load's does not.
- Not fixed after three attempts (docs/attempts/ready_mc_1.md to _3.md); open in signoff/pending.

## 16. The loop bench (bench)
- Seen: a voltage injection alone at vo read 82.5 degrees and 0.59 MHz at tt, against 67.9 and
  0.49 MHz with Tian's method, on the first cut of the loop.
- Cause: Mp's gate loads the break point with a capacitance comparable to Cc.
- Fix: Tian's double injection; the AC operating point is also checked against the transient's
  running point (the solver found the running point even for a macro that never started).

## 17. Measurement details (benches)
- supply.sp at 3.6 mV/us read 0.02 to 0.03 % high (the loop lagged the ramp): the rate was halved,
  and the bench prints lag_pct (up and down ramps compared at equal supply).
- mismatch.sp: ngspice's control language has no sum(); the first version's run was voided.
- An ngspice quirk met in the bench tests' stand-in: a B-source comparison `{kb} == 3` of a
  parameter was false for 3 and 7 and true for 1, 2, 5, 8; the stand-in compares with a tolerance.

## 18. Active current above the plan's budget (all blocks; within the limit)
- Seen: 10.8 uA at tt (active bench) against the plan's 5.6 uA budget; the limit is 12 uA.
- Cause: split at tt (scratch deck feeding each leaf from its own ammeter, not committed): mirror
  8.0 uA without the outputs (reference diode 2.0, core 2.0, bias line 1.3, cascode bias 1.3,
  Mp branch 0.9, start-up sense 0.5), start-up 0.9 (the kick line's bounded pull-up stays on
  while the loop runs, into the steal device), ready 1.1, OTA 0.55.
- Not changed: 1.2 uA of margin to the limit (the split above is from before XRG grew to 0.75x,
  which added 0.3 uA). The kick line's standing current and the 2 I
  reference diode are the first places to save.

## 19. A store powered up at 1 raised ready on a fast supply ramp at fs, -40 C (ready; crossing)
- Seen: `make crossings` on the schematic (commit e709ea7), startup bench at the fs_cold crossing
  (fs, 1.62 V, -40 C), case ramp1_q1: margin -1581 ns. Ready reached 0.85 V at vdd 1.22 V, 0.85 us
  into the 1 us ramp, with the outputs at 2 % of final.
- Cause: with slow pfets (|Vth| about 1.1 V cold) nothing is pulled up below a supply of about
  1.1 V. run and n1 in vbr_start float at mid-rail, nrun's pull-up cannot lift nrun while its two
  nfets conduct, and ready's output pfets, whose gates sit at vss, start to conduct at the same
  supply as nrun's pull-up. The store, powered up at 1, passed to ready.
- Fix: a 6 x 6 um MIM (70 fF) from vdd to nrun in vbr_ready. A fast ramp lifts nrun with the
  supply before any pfet conducts, so the store is cleared and ready held low. The case's margin
  is then 1420 ns and the bench's worst case 3.18 us at fs_cold (`signoff sim tests/crossings.toml
  startup --corner fs_cold`, schematic with vbr_core drawn). fs_cold is now a project corner of
  signoff/vbr.toml, so every row without named corners runs there.

## 20. Ready during a slow supply ramp at fs, 125 C (start-up, ready; open)
- Seen: the same run, fs_hot crossing (fs, 1.62 V, 125 C), case ramp100_q1: margin -15.35 us.
  Ready was set at vdd 0.94 V with the outputs at 3 % of final, cleared at 1.1 V, and set again,
  correctly, at 100 %.
- Cause: at a supply of 0.8 to 1.0 V and 125 C the loop sits in a starved state at 1 to 3 % of
  final. Mp's leakage lifts nd to 0.35 V, the steal device (XKS) then takes more than the bounded
  pull-up (XIPU) gives at that supply, so the kick line never rises, and the sense copy, held
  against a ratio of the same current (XRG), reads "running". The comparator's nodes, once
  released, float high on the load copies' leakage and sweep down through the window as the bias
  line grows. The sweep follows the ramp, so it is slow and passes the 0.2 us filter. Every check
  in the start-up and in ready compares ratios of the loop's own currents, and in the starved
  state the ratios hold.
- Attempt (scratch runs, not committed): a latched supply detector, a pfet with its gate at pd
  (W 0.42 L 1) against an nfet held on by the detector's own output (W 0.42 L 8), releasing ready
  once the pfet wins. It tripped at 0.98 V (ff, 125 C) to 1.67 V (sf, -40 C), and not within the
  ramp at fs, 125 C: the pfet threshold's drift over temperature spreads the trip point wider
  than the window between the 1.0 V that this case needs and the 1.62 V lowest supply.
- Not fixed. Listed in signoff/pending (crossings:spec:startup). A fix needs an absolute minimum
  current for "running", or a supply detector whose trip follows the pfet threshold more tightly.

## 21. Overshoot at fs, -40 C with the leaves drawn (OTA, start-up)
- Seen: with vbr_core, vbr_mirror and vbr_start drawn, the startup bench at the project corner
  fs_cold gave case margins of -72 ns (en1 cases): the outputs peaked at 1.74x final 1.9 us after
  en and rang down to 0.86x, and ready rose in that undershoot (scratch deck from `signoff sim`'s
  run folder). The schematic gave 1.49x with a margin of 1388 ns. Each drawn leaf alone added a
  part; vg's inter-leaf estimate did not matter (40 fF or 1 fF: 1.74x or 1.71x).
- Cause: the OTA's boost tail slews vo past its final level before the output current, which lags
  vo through nd and vg, has risen: at fs the pfets are slow, so vo travels furthest (1.62 V to
  1.0 V), and the kick line's collapse comes after vo has passed its final level by about 30 mV.
- Fix: the boost tail from 1.5x to 1.125x of the kick diode (W 3 to W 2.25, L 2). Wake bench
  (`signoff sim signoff/vbr.toml wake --corner C`, drawn leaves) at W 2 / 2.25 / 2.5 / 2.75 / 3:
  ss_cold 4.92 / 4.45 / 3.99 / 4.35 / 4.20 us; fs_cold peak 1.18 / 1.34 / 1.51 / 1.64 / 1.74x
  with ready margins 432 / 1453 / 1412 / 14 / -72 ns. W 2.25 keeps the plan's 1.5x peak budget
  at fs_cold with a wide ready margin; its cost is wake-up at ss_cold (4.45 us against 5).

## 22. The start-up's n1 during a supply ramp, once drawn (start-up; fixed by note 19)
- Seen (layout helper's scratch runs with vbr_start drawn, before the nrun capacitor of note 19):
  the startup bench gave no value at tt, ss_cold, ss_hot and ff_cold: ready rose 2.1 to 3.1 us
  before the outputs reached 90 % on the 1 us supply ramp, and 20.4 us early on the 100 us ramp
  at ss_cold.
- Cause: while the supply is under about 1.1 V nothing drives n1, the isense Schmitt trigger's
  output; its level comes from capacitive division. The drawn n1 (9.9 fF, 2.8 fF of it to vss)
  sits near 0.45 vdd, so run sits mid-rail, nrun stays low and the store comes up set. The
  schematic passed by a few fF.
- Fix: the 70 fF MIM from vdd to nrun of note 19 holds nrun up through the same ramps; with it the
  startup bench passes at the five corners and fs_cold with vbr_start drawn (`signoff sim`, one
  corner a run). The helper's alternative, 10 fF from n1 to vdd, was not needed.

## 23. The self-test's count on a timeout (self-test logic)
- Seen (tb/vbr_selftest_tb.sv, no-start case): a timed-out run read count = 999 with err_timeout,
  one short of the cycles elapsed and the same count as a ready taken at cycle 999.
- Cause: the timeout branch left the counter as it was on the edge that ended the wait.
- Fix: the counter steps on that edge too, so count always reads the cycles from en's rise to the
  edge that ended the wait (T_TIMEOUT on a timeout), and an elaboration check stops a build whose
  T_TIMEOUT does not fit in CW bits (Icarus, Verilator and Yosys each stop on CW = 9).

## 24. The model's master current 1.8 % high (model)
- Seen (model bench, first fit): the model's master current read 1.8 % above the transistors'.
- Cause: the OTA's systematic offset. vo sits one Mp VSG below vdd and vld one load VSG below, so
  at the settled loop va - vb is 0.77 to 1.60 mV over the corners, and it comes off delta-VBE.
- Fix: V_OS, read as va - vb from the settled macro at 1.62 and 1.98 V (model/supply.sp), enters
  the model's master current; the model then agrees with the transistors within 0.16 % at every
  corner (model bench, each corner).

## 25. The kick block at the wrong common mode (model)
- Seen (model bench, first kick block): the kick ended at 1.29 us at ss_hot, against 1.65 us in
  the macro.
- Cause: the OTA's inputs were held at the core's levels for 1 uA, about 60 mV above those at the
  kick's real current (about 8 % of final at ss_hot), where the OTA's tail sits at 0.06 V, in
  triode.
- Fix: model/kick.sp holds the inputs at the core's levels for the kick's mean current,
  iterated to within 0.01 of its share.

## 26. Ready rises on the overshoot (ready; observation from the model)
- Seen (wake bench; the ready block alone in model/ready.sp): trip_pct is 105 to 108 % of final
  at five corners (95.4 % at fs_cold), above the window's static high edge (1.04 to 1.14 of
  final). On the ready block a step to 1.085 of final still raised ready at 429 ns, with node a
  flipping only at 791 ns; a step to 1.15 did not raise it.
- Cause: the high side's node integrates a few nA of overdrive, so a short excursion above the
  window does not clear the window before the filter's 0.2 us has passed.
- Consequence: ready's trip is a dynamic one, not the static window; the model carries each
  side as an integrator. It bears on ready_trip_sigma (open), which this note does not mend.

## 27. The self-test's port buffers and floorplan (flow)
- Seen (flow/run.sh, floorplan sweep): at 75 % utilisation, detailed placement failed after the
  clock tree. buffer_ports had put clkdlybuf4s15_1 (a 0.3 to 0.5 ns delay cell of 8.8 um2) on
  all 38 ports, about 330 um2.
- Fix: BUFFER_PORTS_ARGS names buf_2. 78 % then routes clean, and 80 % routes one version of the
  RTL and fails legalisation after the tree (DPL-0036) on the next. The flow keeps 75 %, a step
  in hand (a 61 um square die).

## 28. ready's bound in the flow's constraints (flow)
- Seen: with input delays counted from the tree's mean arrival, ready's input delay brought the
  0.62 ns clock latency into its 2 ns pin-to-flop bound, even with -ignore_clock_latency.
- Fix: ready, an asynchronous input, gets a plain -clock clk input delay of 0, so the bound is
  from the pin to the synchroniser's first flop only; its hold is not checked.

## 29. The model's wake-up at ss_hot (model; open)
- Seen (model bench, CI run of commit bd4ffa1): the model's wake-up is 3.32 us against the
  transistors' 4.21 us at ss_hot, 21.0 % short (limit 15 %); the other five corners are within
  2.3 to 9.4 %.
- Cause: after the kick the hot loop starts from about 13 % of final and rises slowly, from 0.10
  to 0.26 of final in 0.75 us, before it moves at the loop's small-signal rate; the model's
  linear two-pole settling rises at that rate from the start.
- Not mended: three attempts (docs/attempts/model_wake_1..3.md). A current-dependent loop rate
  mends ss_hot and makes tt 21 % long; the row stands in signoff/pending.

## Reasons behind the sizes, moved out of the cells
The cells carry short labels; the reasoning that they carried before the leaves were drawn is
kept here.
- vbr_core: I = (kT/q) ln 8 / R. Q1 is one pnp_05v5_W3p40L3p40 and Q2 eight, each its own
  instance for its own mismatch draw, drawn as a 3 x 3 common-centroid array with Q1 in the
  centre. R is eight res_high_po segments, w 0.69, l 13.08 um: 525 ohm of head and 471 ohm/um of
  body each at tt, 53.5 kohm in all at 27 C. Fed with two ideal 1.00 uA currents the core gives
  54.4 mV of delta-VBE; in the loop the OTA's finite gain (about 32 dB) leaves vb a little under
  va, and l 13.08 um sets the loop's master current to 1.000 uA at tt.
- vbr_mirror: each unit is its own instance (copies made with m share one mismatch draw). The
  unit, pfet_01v8 W 2 L 6 (12 um2), has gm/Id 6.3 at 1 uA, so sigma(dI/I) = 6.3 x 5.86 mV um /
  sqrt(12 um2) = 1.07 %. Its VSG is 1.30 V at tt and 1.38 V at ss, -40 C: vg is only 0.24 to
  0.7 V, which an OTA output cannot reach, hence Mp, Mnd and Mn. Mp is lvt like the OTA load, so
  vo sits near vld at every corner and supply; gm(Mp) R is about ln 8 / n, 1.6. Mnd to Mn is 1:2,
  so the reference diode carries 2 I and its pole, the loop's second, sits near 2 MHz. The
  cascodes, W 10 L 1, work in weak inversion with a saturation voltage near 0.1 V. The bias-line
  and sense units are a quarter of the area: they need not match. The cascode bias diode XMB has
  half the unit's W/L, so vcas clears the unit's saturation voltage (0.27 V at ff_cold to 0.48 V
  at ss_hot) with margin; XSB cuts its supply while parked. Park holds vcas at vss while the loop
  starts (note 2), and nd is held at vss in power-down so that Mp's leakage is not copied into
  vg's pull-up (power-down current at ff_hot 13.7 to 6.8 nA in the first cut's split runs) and
  the steal starts from zero after a short power-down.
- vbr_start: en rises; pdb releases vg's clamp first, then the late stage xk falls and XCV takes vg
  from vdd to just above the units' conduction (0.52 V at ss_cold, 0.68 V at tt, 0.88 V at
  ff_hot, against working points of 0.28, 0.50 and 0.74 V), a charge step and not a current. The
  kick line is a current mirror: XIPU, a bounded pull-up, into the diode XKD. The injector XINJ,
  half of XKD, sinks from vg, so the current that the injector alone can make is bounded (0.20
  to 0.74 uA, the injector bench on the drawn cell). XKS, a copy of Mnd, steals XIPU's current as
  Mp conducts: injector and boost fade together, and the kick line collapses once Mp carries
  XIPU/5.7. Injector times steal is 0.5 x 5.7 = 2.9 > 2, so there is no stable point with the
  injector on (note 6). With no current nd is 0 and the kick line stays up with no edge needed
  (supply ramp with en high). Running is isense against XFL, a 7x copy of the kick line, and XRG,
  a 0.75x copy of Mnd (note 13); park equals nrun.
- vbr_ota: M1 (gate vb) is the diode side and M2 (gate va) the output side. A current below final
  gives vb < va, M2 takes more of the tail, vo falls, Mp conducts more: vo down, current up. vo
  sits at vdd - VSG(Mp) and vld at vdd - VSG(L1), so both drains follow the supply and the pair's
  systematic offset does not move with it (note 3).
- vbr_ready: at the loop's settled point the OTA's output current is zero, so its diode-side
  current is half the tail whatever the pair's offset: 2 I(L1) = I(tail). Below final the pair's
  imbalance lowers 2 I(L1) by about 0.74 of the tail per unit share missing (ln 8 / 2n). Each
  side compares a 2x copy of L1 with a scaled tail copy: in the window b is high and a low. The
  window (-9.5 / +1 %) is placed for the copies' higher drain voltage (note 11); pfet_01v8_lvt's
  10.9 mV um mismatch makes the trip spread larger than the plan's 1.5 % (note 15).

## Floorplans of the drawn leaves
- vbr_core (32.6 x 19.9 um): the kit's PNP cell in a 3 x 3 array at its own 6.44 um pitch, so
  that neighbouring collector rings are shared, Q1 in the centre; each base ring strapped to its
  collector ring in the same place; ve2 a metal2 ring through the eight Q2 emitters, va on
  metal3. The resistor is one generator call of ten segments side by side, a dummy at each end
  tied to vss, linked in series by metal1 bars; its guard ring is the substrate tap.
- vbr_mirror (157.5 x 25.4 um): the unit row D U1 U3 U5 U7 R1 A C B R2 U8 U6 U4 U2 D, one
  orientation, the outputs, the reference pair and the core pair all centred on the master copy
  C; the cascode row below, each cascode under its unit, dummies at both ends; vg on metal1
  along the unit gates, vcas on metal3 along the cascode gates; an n-tap strip under the vdd rail
  and another under the cascodes (Magic's LU.3); the small parts on the left.
- vbr_start (101.0 x 22.4 um): a pfet row over a channel of metal1 tracks over an nfet row, each
  inverter's pfet over its nfet, every device in its own guard ring; XCV (22 x 22 um) alone on the
  right and XCK (4 x 4 um) in the pfet row, with nothing over or under either. The MIMs' bottom
  plates (the larger substrate parasitic, 11.3 against 2.3 fF on a lone 22 x 22 um cell) are the
  inverter-driven xk and e4; vg and the kick line are top plates.

## Extraction of the MIM capacitors (observation, not a failure)
- Magic's capacitance extraction of a lone 22 x 22 um cap_mim_m3_1 gives, beside the 985 fF
  device, about 43 fF between the same two plates (4.4 %); in the drawn vbr_start vg to xk carries
  44.6 fF of it (layout helper's extraction runs). It may be the metal3 to metal4 overlap counted
  over the capacitor as well. It was not checked further; it is in the netlists that every row
  is judged on, and it makes vg's pre-charge step about 4 % larger.
