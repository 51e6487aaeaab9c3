# Model wake-up, attempt 2: two-pole settling from the kick's level, ready as a window of integrators (the model as built)

Row: model_wake (within 15 % at every corner).

Model (model/vbr_model.sv): during the kick the outputs sit at X_KICK of final (vg's pre-charge
level, from the kick block); then a two-pole loop, x'' = wn^2 (1 - x) - 2 zeta wn x', with the
unity gain 1 / tau and zeta from the loop bench's unity gain and phase margin; ready is a window
whose low and high sides each integrate their overdrive at the rates measured on the ready block
alone, held for the filter's time. The kick block holds the OTA's inputs at the core's levels for
the kick's mean current. The master current carries the OTA's systematic offset, read from the
settled macro at 1.62 and 1.98 V.

Runs: the model bench at each corner, one corner a run, on the model helper's working copy
(commit f21d5ee of its branch, leaves drawn). wake_err_pct: tt 2.80, ss_cold 9.41, ss_hot 21.04,
ff_cold 7.90, ff_hot 9.04, fs_cold 2.25 %. At ss_hot the model gives 3.32 us against the
transistors' 4.21 us.

Why ss_hot misses: after the kick (1.65 us) the transistors' outputs rise slowly, from 0.10 to
0.26 of final in 0.75 us, and only then at the loop's small-signal rate. At 125 C the bounded
injector gives only 13 % of the larger final current, and at that current the OTA's tail (a copy
of the loop current) is small: the loop's large-signal rate falls with its current. The linear
two-pole model rises at the small-signal rate from the start, so it is early.
