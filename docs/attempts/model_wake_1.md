# Model wake-up, attempt 1: first-order settling after the kick

Row: model_wake (the model's wake-up against the transistors' at the same corner, within 15 % at
every corner).

Model: after en, nothing for the kick time, then one pole, I (1 - exp(-t / tau)), tau = 1 / (2 pi
f_u) from the loop bench; ready at a static window edge plus the ready block's own delay, so that
wake = kick + max(tau ln 50, tau ln(1 / (1 - f_trip)) + t_ready) (design-review finding 12). The
kick block held the OTA's inputs at the core's levels for 1 uA and read the kick's end at full
delta-VBE.

Runs: the model bench (`signoff sim signoff/vbr.toml model --corner C --samples 0`), one corner a
run, on the model helper's working copy (leaves drawn). wake_err_pct: tt 11.35, ss_cold 0.02,
ss_hot 18.71, ff_cold 12.94, ff_hot 24.81, fs_cold 12.42 %.

Why it missed: the transistors' outputs do not start from zero after the kick (vg's pre-charge
leaves them at 7 to 62 % of final, the kick block's X_KICK over the six corners), and they
overshoot, with ready's first rise near the peak (the wake bench's trip_pct, 95 to 108 % of
final over the corners), not on a one-pole approach. The kick block's common mode was also about
60 mV high, which put the OTA's tail in triode at the kick's real current (design notes 25).
