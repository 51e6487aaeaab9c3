# Ready under mismatch, attempt 3: better-matched load, copies and tails

Change (scratch copy, not kept): the OTA load and ready's four copies as pfet_01v8 W8 L1
(5.86 mV um against 10.9 mV um for the lvt device, 8 um2 each, still in weak inversion:
vld 0.54 V at ss_cold leaves the pair 0.2 V), the OTA tail and the bias-line diode at
W4 L8 / W8 L8, ready's tail copies W4.04 / W3.62 L8. First with Mp as pfet_01v8 W32 L1 (the
load's type): overshoot 1.30 to 1.35 and ready early at ss_hot and ff_hot; then with Mp back
as pfet_01v8_lvt W8 L8.

Runs (second form): `signoff sim signoff/vbr.toml wake --corner C` at the five corners: every
corner met (wake 2.27 to 3.96 us, margins 403 to 664 ns, loop 54.4 to 58.2 degrees); master
current 1.074 uA at tt (the OTA's systematic offset grew to about 4 mV: Mp and the load are
now of different types), supply change 0.55 % at tt and 1.10 % at ss_cold.
`signoff sim signoff/vbr.toml wake --corner tt --samples 30` and the same at ss_cold: ready
never rose in 3 of 30 samples at tt and 7 of 30 at ss_cold; trip sigma 0.96 % at tt over the
28 samples that rose (3.8 % at ss_cold).
Rejected: no fewer failures, a larger master-current offset and twice the supply change.

Conclusion of the three attempts: in weak inversion a device's current mismatch is
sigma(Vth) / (n kT/q), so 1 % needs about 280 um2 of pfet_01v8 per device, and the OTA's load
sets the loop's second pole (vld), which that area would pull below the unity-gain frequency.
The window on the OTA's own imbalance cancels the input pair's offset but not the load's. A fix
needs another structure (for instance degenerated mirrors for the load and the copies, with the
loop's pole moved elsewhere, or a comparator that is auto-zeroed at the settled point); it stays
open in signoff/pending.
