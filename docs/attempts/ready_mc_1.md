# Ready under mismatch, attempt 1: the plan's window comparator (the design as built)

Row: ready_order_mc (the project's own: ready_margin_ns >= 0 in each of 30 fixed-seed samples at
tt and ss_cold) and ready_trip_sigma (sigma of trip_pct <= 1.5 % over 30 samples at tt).

Design: vbr_ready compares a 2x copy of the OTA's diode-side current (two pfet_01v8_lvt W2 L4
on vld) with tail copies (nfet_01v8 W2.02 and W1.81, L4, on nbias): a window of +1 / -9.5 % of
the tail, placed for the systematic offsets met at the five corners, then a 0.2 us filter and a
clear-dominant store. The OTA load is pfet_01v8_lvt W2 L4.

Runs: `signoff run signoff/vbr.toml` (schematic, through .ci/run on a clean clone). ready never
rose in 3 of 30 samples at tt and 11 of 30 at ss_cold; where it rose it was never early (least
margin 340 ns at tt, 412 ns at ss_cold); trip sigma 1.15 % of final over the 27 samples at tt
that rose, at a mean of 107.1 %. (A first run before the wire loads of vbr_start and vbr_ready
were added: 3 and 10 samples, trip sigma 1.8 %.)

A scratch run of the comparator's currents at the settled point (30 samples, tt) gave sigma of
2 I(L1) / I(tail) 2.4 %, of the 2x copy against L1 3.2 %, of the tail copy against the tail 2.3 %:
about 4.6 % of the tail in all, against a window 10.5 % wide. The input pair's offset cancels,
as planned; the OTA load's does not.
