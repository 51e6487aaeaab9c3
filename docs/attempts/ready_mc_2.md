# Ready under mismatch, attempt 2: a wide window and a longer filter

Change (scratch copy, not kept): tail copies of vbr_ready widened to -40 % (W1.2 L4) and
+35 % (W2.7 L4), so that a 4.6 % sigma fits the window at 3 sigma; the set filter's capacitor
12 x 12 um instead of 6 x 6 um (about 0.8 us instead of 0.2 us), so that ready waits for the
loop to climb from the window's edge (about 50 % of final) to 90 %.

Runs: `signoff sim signoff/vbr.toml wake --corner C` at the five corners (no mismatch).
ready_margin_ns: tt 304, ss_cold 798, ss_hot 170, ff_cold 286, ff_hot -183 ns (trip at 75 %
of final). The filter's delay is a current (a tail copy, proportional to T/R) into a capacitor,
so it is 25 % shorter at 125 C, while the loop's settling time does not follow temperature
(its unity gain is set by I/T): at ff_hot the filter ended before the outputs reached 90 %.
Rejected: it breaks the locked ready_order row at ff_hot without mismatch.
