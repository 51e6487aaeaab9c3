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
13 % of final, but slows every corner alike, and tt and the cold corners start from 25 to 62 %
on a loop that the kick's boost tail has already brought near its small-signal rate. A model
that meets all six corners would need the boost tail's hand-over and the OTA's slewing between
the kick and the small-signal loop, each taken from a block run; that is not built.
