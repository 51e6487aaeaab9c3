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
- Seen: a code change disturbs the master and every output for up to about 1 us. The
  percentages first written here, and in the mux's header and the testpin bench, were several
  times too small; they are withdrawn, and no bench of the project prints the disturbance.
- Cause: two cascode gates (about 0.12 pC each) swing from vdd to vcas, which has about 1 pF
  and is fed through XMB.
- Not fixed: the tester reads itest after that, and the testpin bench reads each code over the
  last 1 us of its 2.5 us hold; static figures are unaffected. In normal use the code is static.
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

## 30. Ready, revision 2 (ready)
- Seen: the first ready, a window on the OTA's own imbalance, never rose in 6 of 30 samples at tt
  and 8 of 30 at ss_cold, and rose on the overshoot where it rose (notes 15 and 26, three
  attempts in docs/attempts/).
- Fix: the architecture's revision 2. Coarse detection is a pair of five lvt units on va against
  seven on vb, (kT/q) ln 1.4 of built-in offset, on a tail copied 1:1 from the bias diode; it
  starts a settling delay, res_high_po (w 0.35, l 450) into a 20 x 20 um MIM fed through a pfet
  that the clear opens, and the store is set only when the delay has run out. Power-down, "not
  running" and coarse detection falling clear the store, dominant, and empty the MIM within
  50 ns. Ready block bench (benches/vbr_ready_trip.sp, schematic): x_c 0.68 to 0.74 of final,
  coarse detection 85 to 150 ns after the step, T_d 0.40 us at tt.

## 31. The coarse pair loaded va and vb (ready)
- Seen (wake bench, schematic): with W4 L4 units the pair's gate capacitance on va and vb slowed
  the core nodes, and the outputs overshot to 1.4x final.
- Fix: W2 L2 lvt units, each its own instance.

## 32. Coarse detection lagged the loop (ready)
- Seen (ready block bench on a 0.5 us ramp of the core's current, schematic): with the tail at
  half the bias diode the trip lagged the ramp by 0.4 of final, against the 0.3 that T_d leaves.
- Fix: the tail 1:1 with the bias diode.

## 33. The injector at half the kick diode (start-up)
- Seen (wake bench, schematic): ss_hot woke in 3.6 us.
- Fix: the injector 1:1 with the kick diode (0.4 to 1.5 uA out of vg over the corners). Coarse
  detection now ends it, so its upper bound is no longer a row: the start-up leaf's rows are
  inject (at least 0.1 uA) and resid (at most 1 % of the master once coarse detection is high).

## 34. The pre-charge capacitor on vg (start-up, loop)
- Seen: XCV, about 1 pF, stayed on vg after the start and lowered the loop's second pole.
- Fix: XCV sits on its own node cv, joined to vg through the switch XCS while not running; once
  the loop runs, vg's pole is 1.7x higher (loop bench, schematic).

## 35. Mp's gate on vo (mirror)
- Seen: the boost moves vo through Cc and Mp's gate; W8 L8 put 64 um2 of gate on vo.
- Fix: Mp W4 L4, a quarter of the gate at the same W/L, so the boost moves vo four times faster.
  vbr_mirror was drawn again (signoff run signoff/vbr_mirror.toml: SIGNOFF PASS, 3992.6 um2).

## 36. Phase margin with the faster loop (OTA)
- Seen (loop bench at ff_hot, schematic): with Cc 12 x 24 um the margin was 49.9 degrees,
  against the budget of 50.
- Fix: Cc 12 x 26 um, 0.65 pF: 52.8 degrees at ff_hot.

## 37. The replica stopped the boost early at the hot corners (start-up)
- Seen (wake bench, schematic): wake-up 3.13 us at ss_hot and 3.49 us at fs_hot, against the
  budget of 3.0. At ss_hot the replica latched the boost off 0.55 us after en with the master
  current at 0.18 of final; the OTA then slewed vo at its own tail, a share of 0.18 of final,
  about 0.13 V/us, and the outputs reached 0.3 of final only 2.0 us after en.
- Cause: the replica compares Mp's copy with a copy of the boost line, whose bounded pull-up
  gives its most current where the final current is least (ff_cold). Sized to stop at about
  1.2x final at ff_cold, it stops at about 0.2 of final at ss_hot.
- Fix: the replica's steal XRS goes into a diode XRSD instead of vss, so the latched replica
  keeps part of the boost until coarse detection ends it. Wake bench, schematic, seven corners:
  XRSD W6: 1.47 to 2.38 us, peak 1.56 at fs_cold (over the 1.5 budget); W12: 1.58 to 2.47 us,
  peak 1.22; W16 (kept): 1.63 to 2.36 us, peak 1.06 to 1.16; W24: 1.46 to 2.57 us, peak 1.11.

## 38. The drawn start-up raised the overshoot (start-up layout)
- Seen (wake bench with the leaves drawn, vbr_start's first redraw for revision 2): peak 1.28 of
  final at tt against 1.15 on the schematic, and ss_hot's wake-up 2.87 us against 2.45.
- Cause: the tracks put vg beside nrun (7.3 fF) and isense beside park (6.8 fF); isense, the slow
  input of the run detector, carried 27.7 fF. Removing isense's wiring capacitance from a copy of
  the extracted netlist alone brought the tt peak from 1.26 to 1.20.
- Fix: a new track order (vg between vss and vdd, at most 0.9 fF from any switching net), and
  kick, boost and isense pinned at their own devices: isense 12.5 fF. Wake bench at tt: peak 1.26
  with the leaves drawn, 1.21 with only vbr_start drawn; ss_hot 2.47 us drawn. The rest of the
  difference is the circuit's sensitivity to isense.

## 39. The model after revision 2 (model)
- Seen (model bench, schematic): with the kick block opened at the core, running came at 1066 ns
  at tt against 776 ns in the closed loop, and the share at running read -0.42 at ff_cold; the
  rise after running was too slow at the cold corners (ss_cold 24 %, fs_cold 32 % of wake-up);
  the loop's natural frequency read from its unity gain and phase margin was 17 to 20 % low.
- Fix: model/kick.sp runs the macro to running; the boost that stays until coarse detection is
  a term of its own, BETA (model/ota.sp, the OTA alone with the boost line at its level); the
  loop's natural frequency and damping come from the loop bench's current step. Ready is coarse
  detection (X_C, X_CF, T_C) plus T_D, from the ready block bench. model_wake, seven corners:
  2.1 to 9.2 %.
- Observation: at tt the transistors' undershoot grazes the 2 % band (0.981 of final), so a
  difference of 0.3 % of final in the undershoot moves wake_err by about 10 points.

## 40. The supply-good gate (start-up; withdrawn in revision 3, note 46)
- Seen: revision 2's start-up let ready rise before the outputs reached 90 % on the 100 us supply
  ramp with en high at ss_cold, ff_cold, fs_cold and fs_hot (startup bench, schematic), and the
  OTA wound up on a starved loop during a ramp (finding R9).
- First try, a detector of the supply's level from a fixed bias: tripped 0.13 to 0.16 V below the
  supply at which the loop holds 99 % of its current (V99), settled in 1.2 to 2.9 us
  (docs/attempts/startup_supply_1.md). Cause: the headroom is set by the mirror's pfet_01v8
  units at vsg 1.22 to 1.35 V over xmn, and no fixed current tracks their vsg at the master
  current.
- Second try, kept: the gate watches xmn leave saturation (an nfet of its kind, gate nd, source
  vg), with a backstop on vg against a fixed reference and a timer that holds the macro down for
  about 0.5 us per detection (docs/attempts/startup_supply_2.md). Sgood bench, schematic: trips at
  1.47 to 1.56 V with 99.39 % or more of the current held; 0.34 to 1.09 uA with en high, over the
  gate's budget of 0.2 uA (the backstop's lvt bias); 1.556 V at ss_hot, over 1.55.
- Still open: ff_cold, where a retry sets ready and the gate then trips in its overshoot, and
  the short power-down cases peak at 1.53 to 1.58 of final (docs/attempts/startup_supply_3.md).

## 41. Ready high for 10 ns as the gate holds the macro down (ready)
- Seen (startup bench, ramp100 at ss_hot, fs_cold and fs_hot with the gate): when the gate killed
  a retry just as ready's delay ran out, ready went high for about 10 ns, which the bench counts
  as an early ready (margins -4263 to -5458 ns).
- Cause: power-down reached ready's clear only through the start-up's sense chain (isense, its
  Schmitt trigger, nrun), tens of ns after the store could set.
- Fix: clr = nand(crs, run, not pd): power-down and "supply low" clear the store and hold ready
  low within two gate delays. ramp100 then met at those three corners.

## 42. The loop bench's operating point with the gate (bench)
- Seen (loop bench, schematic): with vbr_sgood in vbr_bias the AC operating point landed on the
  gate's unstable middle state (lowv at 0.64 V, pd high) at four corners, and on the zero-current
  state at tt and ss_cold once the gate was bypassed; nodesets on the gate's own nodes did not
  hold.
- Fix: the bench assembles vbr_bias from its leaves, as cells/vbr_bias.spice wires them, with the
  gate's output passed to the start-up by a source that follows it in the transient and holds it
  at "good" for the operating point; the nodesets take the latch nodes of vbr_start and
  vbr_ready from the transient too. The assembly check against the fixture's vbr_top (1 %)
  still guards the wiring. Loop phase margin, seven corners: 51.9 to 57.6 degrees.

## 43. The planted faults after revision 2 (faults)
- Seen: the no-start-up patch (vg and nd swapped at the start-up's instance) no longer applied to
  vbr_bias; and with the faster wake-up the OTA's Cc at twice its size left the wake-up within
  4.92 us at every corner (wake bench, schematic), so the wake row could not catch it.
- Fix: the no-start-up slip is now the start-up's vg pin on a net of its own (wake bench at tt:
  master 2.6e-6 uA, every figure none), judged on the wake row; the Cc slip is four times its
  size (12 x 104 um): wake-up 5.96 us at tt, 9.92 us at ss_cold, 4.19 us at ff_hot.
- Still open: with the new slip, make zero-state's dvbe run at tt, -40 C read the loop running
  (0.80 uA) without a start-up; with vg and nd swapped instead it did the same. Not analysed.
- Revision 3 (make zero-state on commit 3a38551): every bench gives no value, dvbe at -40 C
  included. Why revision 2's loop ran there was not analysed.

## 44. Power-down current with revision 2 (start-up; within the limit)
- Seen: pd bench at ff_hot, 61.4 nA with the leaves drawn (CI run of commit 92a0e9d; 20.1 nA
  before revision 2). A split by block on the schematic (scratch deck feeding each leaf from its
  own ammeter, wired as vbr_top): 48.3 nA in all, of it the start-up 36.1 nA (0.3 nA before),
  the mirror 8.0, the output pins 2.1, the gate 1.3, the mux 1.3, ready 1.0 and the OTA 0.6 nA.
- Not split further inside the start-up. Revision 2 added its largest off device there, the
  replica XMR (pfet_01v8_lvt W4 L1), whose drain XRE holds at vss in power-down with its gate
  and source at vdd; a pfet in its source, opened by pd, would take it out. Not done: the row is
  met with 39 % in hand.

## 45. The wake bench's injector replica (bench)
- Seen (review of the wake bench against vbr_start): the bench reads the injector's current from
  a replica, nfet_01v8 W1 L2, while XINJ had become W2 L2, so startup_pct read half the
  injector's current.
- Fix: the replica W2 L2; its known-answer test in tests/bench_tests.py takes the W2 current.

## 46. The supply-good gate withdrawn (start-up, ready; revision 3)
- Seen (design review, findings S1 and S3, on the CI run of commit e6c0ee7): on the 100 us supply
  ramp the gate killed each start in its overshoot and retried on its timer, twelve times at
  ss_hot, and one retry set ready. Its trip at ss_hot, 1.555 V, left 65 mV of the lowest supply.
- Cause (as the design review read the 100 us ramp): the gate held the macro as in power-down, on a
  level that the loop's own overshoot moves, and released it on a timer: a relaxation oscillator.
- Fix: the gate's hold, timer and release are withdrawn, and a low supply never resets the loop.
  vbr_sgood now gives a headroom signal h (a tenth of xmn's triode loss, gain 7, against a copy
  of the unit current), which only qualifies ready: ready's delay runs while coarse detection,
  "running" and h all hold, and a loss empties it. Power-down and "not running" clear the store
  at once; a loss of h or of coarse detection clears it only once it outlasts the loss filter
  (res_high_po 0.35 x 1800 um into 20 x 20 um: 1.20 to 2.03 us over the corners, ready block
  bench), longer than the overshoot (S8).
- Result (`signoff run signoff/vbr.toml` in the tree at commit 8c676df, leaves drawn): on a slow
  fall of the supply ready falls at 1.452 to 1.534 V with the master at 99.55 % or more of its
  value, and h draws at most 0.016 uA (sgood bench); ready never falls after its first rise
  (wake bench, seven corners) and rises in all 120 mismatch samples at tt, ss_cold, ss_hot and
  ff_hot, at least 326 ns after the outputs reach 90 %.

## 47. Coarse detection on a starved supply (ready; revision 3)
- Seen (design review, finding S2): with the gate's output tied low, at tt and vdd near 1.25 V
  the pair read "coarse" with the outputs at 0.45 of final and vg near 30 mV, and ready followed
  T_d later (margins -3.9 us at tt, -0.76 at ss_cold, -0.33 at ff_cold).
- Cause (the ramp as the design review read it; the pair's nodes not re-read here): the load's diode
  sat on the va side and the output z on the vb side. Below the load's headroom the starved diode no
  longer set z, and the pair's state came from a balance of leakages, which at tt read "coarse".
- Fix: the diode on the vb side, so that a starved diode hands its current to the va side and z
  falls ("not coarse") by construction; the pair is five units against eight (ln 1.6), which
  keeps the trip near 0.7 of final; the level shift is a pfet on z against a 0.4 copy of the
  bias, and y2 is held high while not running. The ready block bench gains a case with the core
  at full share and the supply ramped from 1.0 V: ready must not set while the replica of the
  reference branch is starved.
- Result (same run): ready never set in the low-supply case at any corner; coarse detection trips
  at 0.681 to 0.716 of final; every supply-ramp case of the startup bench met.

## 48. The delay's restart figure (bench; revision 3)
- Seen (ready block bench, schematic): after a 50 ns pulse of "not running", restart_pct read
  well over 100 % at every corner.
- Cause, from the bench's printed edges, not a waveform read here: a loss of "running" now also
  clears coarse detection (y2 is held high while not running), which returns some time after the
  pulse ends; the figure counted from the pulse's end.
- Fix: restart_pct counts ready's rise from the later of the pulse's end and coarse detection's
  return, over td_ns, as the row's text (the delay restarts from zero) reads. Same run: 99.9 to
  112.6 %.

## 49. The zero in series with Cc (OTA; revision 3)
- Seen (design review, findings S5 to S7): at 50.9 degrees the undershoot after the overshoot
  grazed the 2 % band, so that a 0.3 % change moved wake-up by a ringing period (model_wake at
  ss_hot, ready_trip_sigma 2.24 %); more Cc alone buys phase at the cost of wake-up (about 3.3 to
  3.6 us at ss_hot for 62 to 66 degrees, S7).
- Fix: Cc joins the output through XRZ, res_high_po 0.35 x 100 um (100 kohm), which puts a
  left-half-plane zero near the crossover and tracks it with the loop's own current (the
  crossover moves with gm); XBY, pfet_01v8_lvt W 2 L 0.5, shorts XRZ while the boost runs at full,
  so that the slew during wake-up is not slowed by the zero; XBS and XBP sense the boost and set
  bn.
- Trade, per run:

  | | phase margin, degrees | wake-up, us | undershoot below final, % |
  |---|---|---|---|
  | revision 2, Cc alone (CI run of commit 92a0e9d, leaves drawn) | 50.9 to 56.6 | 1.40 to 2.98 | not printed; 1.9 at tt (design review S5) |
  | Cc alone at 62 to 66 degrees | not run | about 3.3 to 3.6 at ss_hot (design review S7, an estimate) | |
  | zero of 100 kohm, bypassed on the full boost (loop bench in the run of note 46; wake bench with note 54's start-up, leaves drawn) | 64.4 (ff_hot) to 71.4 (ff_cold) | 1.67 to 3.31 | at most 0.0009 |

## 50. The loop bench's operating point with revision 3's latches (bench)
- Seen (loop bench, schematic): with the nodesets taken from the transient for revision 3's new
  latch nodes too (ran, ranb; fclr, sclr, cf, fn, good, loss; x, h), the operating point failed
  at fs_cold (gmin and source stepping) and landed at zero current.
- Fix: those nodes are left out; the OTA's new internal nodes nz and bn are set from the
  transient with the others. Result (run of note 46): 64.4 to 71.4 degrees at the seven corners.

## 51. The injector's bound restored (start-up; revision 3)
- Seen: with coarse detection ending the injector, the start-up's own configuration had lost its
  inject row's upper bound, and the injector reached 1.5 uA at ff_cold, 2.1x that corner's final
  (finding S9). Halving the injector (XINJ W 1 L 2, half the kick diode) met the bound but left
  0.20 uA at ss_cold, and the 1 us supply ramp at ss_cold then took 5.015 us on the schematic and
  5.47 us drawn (limit 5).
- Cause (the inject bench's currents): the kick line's pull-up, a long pfet (W 0.6 L 16), spread 3x
  over the corners (0.5 to 1.5 uA); halving the injector halved its low end too.
- Fix: the kick line is a switch that kg opens (XIPU, W 0.84 L 0.5) into 1 Mohm of res_high_po
  (twenty 0.35 x 50 um segments), so the current is (vdd - vgs) / R: 0.34 to 0.77 uA injected over
  the five corners of the start-up's configuration (signoff run signoff/vbr_start.toml, drawn,
  SIGNOFF PASS). The 1 us ramp at ss_cold: 3.64 us on the schematic (signoff sim, startup,
  ss_cold), 3.38 us drawn with note 54's boost line. The bound costs wake-up at ss_cold, where
  revision 2's injector (0.48 uA) woke in 2.98 us: 3.31 us now, over the 3.0 us budget (note 54).
  The wake bench's injector replica follows XINJ at W1 L2 (note 45).

## 52. The power-down edge pushed the cascodes' charge into the outputs (start-up; revision 3)
- Seen (startup bench, schematic, ff_cold): glitch1_q1 peaked at 1.55 of final and pd100, pd300
  and pd3u at 1.51 (budget 1.5).
- Cause: park rose 7 ns after en fell and took vcas from 0.55 V to vss in about 8 ns, while vg,
  pulled up through the units' own pull-up, was still at 0.75 to 0.9 V for about 60 ns. The
  cascodes' source charge (about 3.5 fC a unit) went into the outputs: 0.694 to 1.049 uA at
  10.011 us.
- Fix: park falls at once and rises through 100 kohm (two 0.35 x 50 um segments of res_high_po)
  into 13 x 13 um of MIM to vdd, and XR3N is W 0.84. Park crosses half the supply 31 to 48 ns
  after en falls, once vg's pull-up has turned the units off. ff_cold, schematic (signoff sim,
  startup, ff_cold): glitch1_q1 1.43, pd100 1.32. Drawn, with note 54: at most 1.37 at ff_cold.

## 53. An undershoot at ff_cold as the injector handed over (start-up, OTA; revision 3)
- Seen (wake bench, schematic, the OTA's zero with revision 2's injector): at ff_cold the outputs
  fell 14.96 % below final after the first peak.
- Likely cause, not analysed further: the injector, 2.1x final at that corner, carried the mirror
  until coarse detection ended it, before the OTA had taken over, so the current fell when the
  injector stopped. The figure went away with the injector's bound, and was not chased on its
  own.
- Fix: the injector's bound (note 51), at most 0.8 uA. With the start-up of note 54 the
  undershoot is at most 0.0009 % at every corner (wake bench, leaves drawn).

## 54. The overshoot at ff_cold with the leaves drawn (start-up; revision 3)
- Seen (`signoff run signoff/vbr.toml` in the tree at commit 8c676df, leaves drawn): peak_wake
  1.61 and peak_startup 1.76 (glitch1_q1) at ff_cold, against 1.39 and 1.43 on the schematic; the
  model bench gave no value there (the fit refuses a share above 1 at "running").
- Cause: drawn, the pre-charge lands vg higher (0.32 of final 0.1 us after en, against 0.50 on
  the schematic), and the injector holds 0.36 of final at that corner. The loop waits longer for
  the OTA, and the boost left after the replica's latch (XRSD) drives vo past Mp's working point
  before the current catches up: running, and so coarse detection, came after the peak. The
  boost line's pull-up (W 0.6 L 16) gave 3x more current at ff_cold than at ss_cold, where the
  final current is least and most.
- Attempts, on copies of the extracted netlists (wake bench, seven corners):

  | change | peak, worst (corner) | wake-up, us |
  |---|---|---|
  | XRSD W32 (as found) | 1.61 (ff_cold); glitch1_q1 1.76 | 1.53 to 3.56 |
  | XRSD W64 | 1.34 (ff_cold); glitch1_q1 1.48 | ss_cold 3.69 |
  | XRSD W96 (drawn, signoff sim) | 1.29; startup 1.41 (ff_cold) | 1.71 to 3.72, four corners over 3.0 |
  | cv off vg at the replica's latch, W96 / W32 | 1.42 / 1.84 (ff_cold) | 1.59 to 3.57 / 1.45 to 3.42 |
  | boost line from 1 Mohm, W32 | 1.47 (fs_cold) | 1.52 to 3.23 |
  | boost line from 1 Mohm, W64 (kept) | 1.28 (ss_cold) | 1.60 to 3.33 |

  Taking cv off vg earlier made the peak worse; its waveforms were not read further.
- Fix: the boost line is a switch XRBS that kg opens into 1 Mohm of res_high_po, as the kick line
  (note 51), and XRSD is W64. Drawn (signoff sim of wake and startup, seven corners, commit
  ecad85c): wake-up 1.67 to 3.31 us, peak 1.31 (wake) and 1.37 (startup) at most, startup 3.38 us
  at most. ss_cold stays over the 3.0 us wake-up budget: the pre-charge lands vg 0.32 V above its
  final value there and the bounded injector (0.34 uA) must discharge it first.

## 55. A power-down shorter than 100 ns can leave ready high (ready; limited in the datasheet)
- Seen (scratch runs of an earlier session, the three leaves extracted, en from a
  sky130_fd_sc_hd__buf_2, en pulsed low once after a full wake-up; not rerun here): with en low
  for 3 to 15 ns, ready stayed high, or came back high, while outputs fell well below 90 % of
  final, at every corner. Pulses of 20, 30, 100 and 300 ns and 1 us were clean.
- Cause, from the architecture's vbr_ready and not read from a waveform here: the settling
  delay's capacitor is emptied within about 50 ns of power-down, so a shorter power-down lies
  outside the design. In those runs a pulse of 3 to 8 ns reached pd and the clamps and knocked
  the loop down without clearing the store; one of 8 to 15 ns cleared it, and ready then rose for
  4 to 9 ns with the outputs below 90 %. That glitch's path was not traced.
- Not fixed in the circuit: the datasheet asks for en low for at least 100 ns, the start-up
  bench's case pd100, met at every corner in the run of the README's tables. No bench runs a
  shorter power-down after a full wake-up; the 3 to 15 ns pulses fail.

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
- vbr_start (revision 3): en rises; pdb, an inverter on the Schmitt input, releases vg's clamp
  first, then the late stage xk falls and XCV, on cv and joined to vg through XCS, takes vg from vdd
  toward the units' conduction: a charge step and not a current. The step is a fixed share of the
  supply (about 0.62 of it), so vg lands 0.12 V above its final value at ff_cold and 0.32 V above at
  ss_cold, where the injector must first discharge it. The kick line is a switch XIPU that kg opens
  into 1 Mohm of res_high_po, so its current is (vdd - vgs) / R (note 51), into the diode XKD; the
  injector XINJ, half of XKD, sinks 0.34 to 0.77 uA from vg over the corners. XKS, a copy of Mnd,
  steals the kick line as Mp conducts. The boost line is a second switch XRBS into 1 Mohm of
  res_high_po (note 54) into XBD, which the OTA's boost tail copies 2.25x; the replica XMR (lvt,
  four times Mp's W/L) on vo against XIR latches XRS on once vo passes Mp's edge, and XRS into the
  diode XRSD (W 64) leaves part of the boost (notes 37 and 54). kg = OR(pd, crs) ends the kick and
  boost lines on coarse detection. cv's switch follows the latch ran (set by running, cleared by
  power-down alone), cvs = NOR(pd, ran), and XCP holds cv at vdd whenever it is off vg. With no
  current nd is 0 and the kick line stays up with no edge needed (supply ramp with en high). Running
  is isense against XFL, a 7x copy of the kick line, and XRG, a 0.75x copy of Mnd (note 13). Park
  falls with running at once and rises through 100 kohm into 13 x 13 um of MIM, 31 to 48 ns after en
  falls (note 52).
- vbr_sgood (revision 3, the headroom signal h): xdt, W2 L2 like xmn, source on vg and gate nd,
  conducts about a tenth of the current that xmn loses as it leaves saturation; a gain of 7 in two
  mirrors takes it to x, against a pull-up that copies the unit current from vg (4 to 7 % of it),
  so the trip follows the master current. x is held low while not running, so h reads "not good"
  at zero current by construction; h is x through two inverters. No gate, timer or hold (note
  46); h draws at most 0.016 uA with en high over the corners (sgood bench).
- vbr_ota: M1 (gate vb) is the diode side and M2 (gate va) the output side. A current below final
  gives vb < va, M2 takes more of the tail, vo falls, Mp conducts more: vo down, current up. vo
  sits at vdd - VSG(Mp) and vld at vdd - VSG(L1), so both drains follow the supply and the pair's
  systematic offset does not move with it (note 3).
  Revision 3 (note 49): Cc (12 x 26 um) joins vo through XRZ, 100 kohm of res_high_po,
  for a zero near 2.4 MHz, about four times the crossover; XRZ is res_high_po like the core's R,
  so gm Rz holds over the corners. XBY (lvt, W2 L0.5) shorts XRZ while the full boost runs; XBS
  (2x the boost diode) against XBP (W0.42 L20) sets bn. XCLA and XCLB hold va and vb at vss in
  power-down (finding S9).
- vbr_ready (revision 3, notes 30, 46 and 47): the loop's error is delta-VBE - I R, which the pair
  of five units on va against eight on vb sees with (kT/q) ln 1.6 of offset, so coarse detection
  trips at a share of final set by ln 1.6 / ln 8 and the OTA's gain, 0.68 to 0.72 over the
  corners, and not at a fixed current. The load's diode sits on the vb side, so a starved pair
  reads "not coarse"; y2 is held high while not running. The loads are pfet_01v8 (5.86 mV um
  against the lvt's 10.9). The delay is R_d C_d fed from vdd through a pfet that the clear opens,
  so it draws nothing in power-down (finding R8); a Schmitt trigger on C_d sets the store. The
  clear of the delay is nand(crs, run, not pd, h); the store's clear is power-down and "not
  running" at once, and a loss of h or coarse detection through the loss filter (res_high_po
  0.35 x 1800 um into 20 x 20 um, 1.2 to 2.0 us).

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
- vbr_start (181.9 x 79.8 um): a pfet row over a channel of metal1 tracks over an nfet row, each
  inverter's pfet over its nfet, every device in its own guard ring; XCV (22 x 22 um) alone on the
  right and XCK (4 x 4 um) in the pfet row, with nothing over or under either. The MIMs' bottom
  plates (the larger substrate parasitic, 11.3 against 2.3 fF on a lone 22 x 22 um cell) are the
  inverter-driven xk and e4; cv and the kick line are top plates. vg's track lies between vss and
  vdd, at most 0.9 fF from any switching net; kick, boost and isense are pinned at their own devices
  (note 38). Revision 3's resistors stand over the vdd rail with no guard ring (the body is the
  substrate): the kick line's twenty 50 um segments of res_high_po as one block over the kick
  column, the boost line's twenty over the boost column, and park's two beside the kick line's with
  XCPK (13 x 13 um); they set the bounding box's height, most of which is empty over the rows.
  Shorter segments folded over the rows would shrink the box; not done in revision 3.

## Extraction of the MIM capacitors (observation, not a failure)
- Magic's capacitance extraction of a lone 22 x 22 um cap_mim_m3_1 gives, beside the 985 fF
  device, about 43 fF between the same two plates (4.4 %); in the drawn vbr_start cv to xk carries
  43.5 fF of it (signoff extract of the leaf). It may be the metal3 to metal4 overlap counted
  over the capacitor as well. It was not checked further; it is in the netlists that every row
  is judged on, and it makes the pre-charge step about 4 % larger.
