# Model wake-up, attempt 3: a current-dependent loop rate

Row: model_wake (within 15 % at every corner).

Model: attempt 2's fitted parameters, with the loop's rate made to depend on the loop current, in
three forms, each evaluated in Python on the fitted parameters (not adopted in the model):
- the OTA's large-signal drive measured on a block at tt and ss_hot, about x (1 - x) at both;
- a log-domain two-pole loop (Mp's current exponential in the OTA's output);
- a log-domain first-order loop.

Results (wake_err_pct, tt / ss_cold / ss_hot / ff_cold / ff_hot / fs_cold):
- large-signal drive: ss_hot 1.7 %, tt 21.0 % (only those two corners were evaluated);
- log-domain two-pole: 36.6 / 21.6 / 4.1 / 12.4 / 0.6 / 20.0 %;
- log-domain first-order: 15.3 / 25.5 / 9.5 / 5.9 / 0.6 / 25.6 %.

Why none met it: a rate that falls with the current mends ss_hot, where the loop starts from
13 % of final, but slows the other corners too, and the large-signal drive measured on the
block at tt made tt 21 % long. The kick's level alone does not sort the corners (the model's
X_KICK is 0.07 at fs_cold, 0.15 at ss_cold, 0.25 at tt, 0.62 at ff_cold), so the slow start at
ss_hot needs more than the kick's level: what else differs at 125 C and 1.62 V (the OTA's tail
in triode at low current, the boost tail's hand-over after the kick) was not measured on a block.
