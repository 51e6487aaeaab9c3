#!/usr/bin/env python3
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

failures = []
count = 0


def check(name, ok):
    global count
    count += 1
    if not ok:
        failures.append(name)
    print(f"{'ok  ' if ok else 'FAIL'} {name}")


def near(a, b, rel=1e-6):
    return abs(a - b) <= rel * abs(b)


def raises(name, f, *args):
    try:
        f(*args)
    except fit.FitError:
        check(name, True)
        return
    except Exception as e:  # another error is a bug of the script, not a refusal
        check(f"{name} ({type(e).__name__})", False)
        return
    check(name, False)


def vt_ln8(t):
    return fit.K_OVER_Q * (t + 273.15) * math.log(8)


# figures
log = "junk line\nwake_us = 2.5\nmaster_ua = 1.0e0\n"
f = fit.figures(log, ["wake_us", "master_ua"])
check("figures: known answer", f == {"wake_us": 2.5, "master_ua": 1.0})
raises("figures: a missing name fails", fit.figures, log, ["wake_us", "pm_deg"])
raises("figures: none fails", fit.figures, "wake_us = none\n", ["wake_us"])
raises("figures: garbled fails", fit.figures, "wake_us = 2.5x\n", ["wake_us"])
raises("figures: printed twice fails", fit.figures, log + "wake_us = 3\n", ["wake_us"])

# columns
check("columns: known answer", fit.columns("0 1\n1 2\n2 4\n", 2) == [[0, 1, 2], [1, 2, 4]])
raises("columns: a short row fails", fit.columns, "0 1\n1\n2 4\n", 2)
raises("columns: a garbled number fails", fit.columns, "0 1\n1 nan\n2 4\n", 2)
raises("columns: an empty file fails", fit.columns, "", 2)

# crossing
t = [0, 1, 2, 3, 4]
y = [0, 0, 2, 2, 0]
check("crossing: rising at 1.5", near(fit.crossing(t, y, 1, True), 1.5))
check("crossing: falling at 3.5, not the rising edge", near(fit.crossing(t, y, 1, False), 3.5))
check("crossing: after a time", near(fit.crossing(t, [0, 2, 0, 2, 0], 1, True, after=1.5), 2.5))
raises("crossing: none fails", fit.crossing, t, y, 5, True)
raises("crossing: unequal vectors fail", fit.crossing, t, y[:3], 1, True)

# core: K 1.012, R0 53.5 k, TC1 4.8e-4, TC2 1.1e-6 (about the kit's res_high_po)
temps = list(range(-40, 130, 5))
K, R0, T1, T2 = 1.012, 53.5e3, 4.8e-4, 1.1e-6
dv = [K * vt_ln8(x) for x in temps]
rr = [R0 * (1 + T1 * (x - 27) + T2 * (x - 27) ** 2) for x in temps]
c = fit.fit_core(temps, dv, rr)
check("core: known K, R0, TC1, TC2", near(c["K_DVBE"], K) and near(c["R0_OHM"], R0)
      and near(c["TC1"], T1, 1e-5) and near(c["TC2"], T2, 1e-4))
c2 = fit.fit_core(temps, [2 * d for d in dv], [2 * r for r in rr])
check("core: a factor of 2 in delta-VBE and R doubles K and R0, keeps TC1",
      near(c2["K_DVBE"], 2 * K) and near(c2["R0_OHM"], 2 * R0) and near(c2["TC1"], T1, 1e-5))
cn = fit.fit_core(temps, dv, [R0 * (1 - T1 * (x - 27)) for x in temps])
check("core: a falling R gives a negative TC1", near(cn["TC1"], -T1, 1e-5) and abs(cn["TC2"]) < 1e-12)
raises("core: three points fail", fit.fit_core, temps[:3], dv[:3], rr[:3])
raises("core: a negative delta-VBE fails", fit.fit_core, temps, [-d for d in dv], rr)
raises("core: unequal lengths fail", fit.fit_core, temps, dv[:-1], rr)
raises("core: a narrow span fails", fit.fit_core, [20, 25, 30, 35], dv[:4], rr[:4])

# master current: 1 uA at 27 C with K 1 and R = (kT/q) ln 8 / 1 uA
p = {"K_DVBE": 1.0, "R0_OHM": vt_ln8(27) / 1e-6, "TC1": 0.0, "TC2": 0.0, "S_PER_V": 0.0, "V_OS": 0.0}
check("master: 1 uA known answer", near(fit.master(27, 1.8, p), 1e-6))
p2 = dict(p, S_PER_V=0.05)
check("master: supply term +0.9 % at 1.98 V", near(fit.master(27, 1.98, p2), 1.009e-6))
p3 = dict(p, V_OS=0.01 * vt_ln8(27))
check("master: an offset of 1 % of delta-VBE takes 1 % off", near(fit.master(27, 1.8, p3), 0.99e-6))
check("master: a negative offset adds", near(fit.master(27, 1.8, dict(p, V_OS=-0.01 * vt_ln8(27))), 1.01e-6))

# supply term: through both points exactly, either sign
s = fit.supply_term(1.62, 0.99, 1.98, 1.01)
i0 = 0.99 / (1 + s * (1.62 - 1.8))
check("supply: known answer through both points", near(i0 * (1 + s * 0.18), 1.01) and near(s, 0.0555555, 1e-5))
check("supply: a falling current gives a negative S", near(fit.supply_term(1.62, 1.01, 1.98, 0.99), -s, 1e-3))
check("supply: twice the change, twice S (to 1 %)", near(fit.supply_term(1.62, 0.98, 1.98, 1.02), 2 * s, 1e-2))
raises("supply: supplies in the wrong order fail", fit.supply_term, 1.98, 1.01, 1.62, 0.99)
raises("supply: a zero current fails", fit.supply_term, 1.62, 0.0, 1.98, 1.01)

# loop
check("tau: 0.4 MHz is 397.9 ns", near(fit.tau_from_ugf(0.4), 397.887, 1e-5))
check("tau: twice the unity gain, half the time", near(fit.tau_from_ugf(0.8), 397.887 / 2, 1e-5))
raises("tau: zero fails", fit.tau_from_ugf, 0.0)

# kick: en 0 -> 1.8 V from 1.0 to 1.01 us; kick line up to 0.6 V, collapses 2.0 to 2.1 us;
# share rises 0.2 -> 0.3 over 2.0 to 2.1 us
tk = [k * 1e-8 for k in range(400)]
en = [0.0 if x < 1e-6 else min(1.8, 1.8 * (x - 1e-6) / 1e-8) for x in tk]
bo = [0.0 if x < 1.02e-6 else 0.6 if x < 2e-6 else max(0.0, 0.6 * (1 - (x - 2e-6) / 1e-7)) for x in tk]
sh = [0.2 if x < 2e-6 else min(0.3, 0.2 + 0.1 * (x - 2e-6) / 1e-7) for x in tk]
kn, kx = fit.kick(tk, en, bo, sh, 1.8)
check("kick: 1045 ns, share 0.25", near(kn, 1045, 1e-3) and near(kx, 0.25, 1e-3))
raises("kick: a kick line that never rises fails", fit.kick, tk, en, [0.0] * len(tk), sh, 1.8)
raises("kick: no en fails", fit.kick, tk, [0.0] * len(tk), bo, sh, 1.8)

# ready's window: comparator high for 0.86 <= x <= 1.03
xs = [0.6 + 0.01 * k for k in range(81)]
wn = [1.8 if 0.86 <= x <= 1.03 else 0.0 for x in xs]
lo, hi = fit.window(xs, wn, 1.8)
check("window: edges 0.86 and 1.03 (within a step)", abs(lo - 0.86) < 0.01 and abs(hi - 1.03) < 0.01 and lo < 1 < hi)
wn_inv = [1.8 - w for w in wn]
raises("window: out of the window at the settled point fails", fit.window, xs, wn_inv, 1.8)
raises("window: a falling sweep fails", fit.window, xs[::-1], wn[::-1], 1.8)
raises("window: an edge beyond the sweep fails", fit.window, xs, [1.8 if x >= 0.86 else 0.0 for x in xs], 1.8)

# ready's delay: ready rises at 2.5 us after a step at 2.0 us
tr = [k * 1e-8 for k in range(500)]
rd = [0.0 if x < 2.49e-6 else 1.8 if x > 2.51e-6 else 1.8 * (x - 2.49e-6) / 2e-8 for x in tr]
check("ready delay: 500 ns", near(fit.ready_delay(tr, 2e-6, rd, 1.8), 500, 1e-3))
raises("ready delay: never rises fails", fit.ready_delay, tr, 2e-6, [0.0] * len(tr), 1.8)

# wake: the later of the two, in both orders
check("wake: settling later", near(fit.wake(1000, 3500, 3000), 2.5))
check("wake: ready later", near(fit.wake(1000, 3000, 3500), 2.5))
raises("wake: ready never rose fails", fit.wake, 1000, 3000, None)
raises("wake: an event before en fails", fit.wake, 1000, 900, 3000)

# error: symmetric, in %
check("error: model 10 % high", near(fit.err_pct(2.2, 2.0), 10))
check("error: model 10 % low", near(fit.err_pct(1.8, 2.0), 10))
raises("error: a zero wake-up fails", fit.err_pct, 2.0, 0.0)

# deck assembly: the fixture inlined, cell includes dropped, an unknown include refused
with tempfile.TemporaryDirectory() as d:
    os.environ["SIGNOFF_HEADER"] = "/h.spice"
    os.environ["SIGNOFF_NETLIST"] = "/n.spice"
    sys.argv = ["bench"]
    import bench
    bench.ROOT = ROOT
    ok = Path(d) / "ok.sp"
    ok.write_text("title\n.include ../cells/vbr_top.spice\n.include vbr_fixture.inc\n.param a=1\n.control\nop\n.endc\n.end\n")
    text = bench.assemble(ok, {"va_cm": 0.68})
    check("assembly: header, netlist, levels, fixture, params, one thread",
          text.startswith("title\n.include /h.spice\n.include /n.spice\n") and ".subckt vbr_top" in text
          and ".subckt vbr_bias" in text and "Iref 0 rr0 1u" in text and "../cells" not in text
          and ".param va_cm=0.68\n.control\nset num_threads=1\n" in text)
    bad = Path(d) / "bad.sp"
    bad.write_text("title\n.include /elsewhere/models.spice\n.control\nop\n.endc\n.end\n")
    raises("assembly: an unknown include fails", bench.assemble, bad)
    noctl = Path(d) / "noctl.sp"
    noctl.write_text("title\n.end\n")
    raises("assembly: params without .control fail", bench.assemble, noctl, {"a": 1})


# the model in Icarus against the closed form of a two-pole step from x0 after the kick
def model_wake(**kw):
    p = dict(R0_OHM=53.6e3, TC1=0.0, TC2=0.0, K_DVBE=1.0, S_PER_V=0.0, T_KICK_NS=1000.0,
             X_KICK=0.2, TAU_NS=400.0, ZETA=0.7, F_TRIP=0.86, F_HI=10.0, K_LO=100.0, K_HI=100.0,
             T_READY_NS=200.0)
    p.update(kw)
    with tempfile.TemporaryDirectory() as d:
        args = ["iverilog", "-g2012", "-o", f"{d}/m", "-s", "vbr_wake_top"]
        for k, v in p.items():
            args += ["-P", f"vbr_wake_top.{k}={v}"]
        args += [str(ROOT / "model" / "vbr_model.sv"), str(ROOT / "model" / "vbr_wake_top.sv")]
        subprocess.run(args, check=True, capture_output=True)
        out = subprocess.run(["vvp", "-n", f"{d}/m"], check=True, capture_output=True, text=True).stdout
    f = fit.figures(out, ["t_en_ns", "t_out_ns", "t_ready_ns", "peak_model_share"])
    return fit.wake(f["t_en_ns"], f["t_out_ns"], f["t_ready_ns"]), f


def closed(tau, zeta, x0, kick):
    """Settling (last moment outside 2 %), first crossing of 0.86, and peak, in ns after en."""
    wn = 1 / (tau * math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2))
    wd = wn * math.sqrt(1 - zeta * zeta)
    last, cross, peak = 0.0, None, 0.0
    for k in range(1, 200000):
        s = k * 0.1
        x = 1 - (1 - x0) * math.exp(-zeta * wn * s) * (math.cos(wd * s) + zeta / math.sqrt(1 - zeta * zeta) * math.sin(wd * s))
        if abs(x - 1) > 0.02:
            last = s
        if cross is None and x >= 0.86:
            cross = s
        peak = max(peak, x)
    return kick + last, kick + cross, peak


try:
    w, f = model_wake()
    settle, cross, peak = closed(400.0, 0.7, 0.2, 1000.0)
    check("model: settling and peak at the two-pole closed form (10 ns, 0.2 %)",
          abs(f["t_out_ns"] - 1000 - settle) < 10 and abs(f["peak_model_share"] - peak) < 0.002)
    check("model: ready at the low edge plus the filter, fast nodes (10 ns)",
          abs(f["t_ready_ns"] - 1000 - (cross + 200)) < 10)
    check("model: wake is the later, settling here", abs(w * 1e3 - max(settle, cross + 200)) < 10)
    w2, f2 = model_wake(T_READY_NS=3000.0)
    check("model: wake is the later, ready here", abs(w2 * 1e3 - (cross + 3000)) < 10)
    w3, _ = model_wake(TAU_NS=800.0, T_KICK_NS=2000.0, T_READY_NS=400.0, K_LO=50.0, K_HI=50.0)
    check("model: twice every time, twice the wake-up", abs(w3 - 2 * w) < 0.02)
    _, f4 = model_wake(F_HI=1.01, T_READY_NS=600.0)
    _, f4n = model_wake(T_READY_NS=600.0)
    check("model: a fast high side on the overshoot, within the filter's hold, makes ready later",
          f4["t_ready_ns"] > f4n["t_ready_ns"] + 100)
    _, f5 = model_wake(K_LO=0.001)
    check("model: a slow low side makes ready later", f5["t_ready_ns"] > f["t_ready_ns"] + 100)
    raises("model: a failed start (KICK 0) gives no wake-up", lambda: model_wake(KICK=0))
except fit.FitError as e:
    check(f"model: {e}", False)
except (OSError, subprocess.CalledProcessError) as e:
    check(f"model: Icarus did not run ({e})", False)

# loop and comparator conversions
check("zeta: 65.53 deg is 1/sqrt(2)", near(fit.zeta_from_pm(65.5302), 1 / math.sqrt(2), 1e-4))
check("zeta: 76.35 deg is 1", near(fit.zeta_from_pm(76.3454), 1.0, 1e-3))
raises("zeta: 95 deg fails", fit.zeta_from_pm, 95.0)
raises("zeta: a negative margin fails", fit.zeta_from_pm, -10.0)
check("peak: zeta 0.5 from 0 is 1.163", near(fit.peak_share(0.0, 0.5), 1.16303, 1e-5))
check("peak: half the step, half the overshoot", near(fit.peak_share(0.5, 0.5) - 1, 0.5 * 0.16303, 1e-4))
check("node rate: 0.1 over 500 ns is 0.01", near(fit.node_rate(0.1, 500), 0.01))
check("node rate: twice the time, half the rate", near(fit.node_rate(0.1, 1000), 0.005))
raises("node rate: a negative overdrive fails", fit.node_rate, -0.1, 500)
check("mean: a ramp 0..1 averages 0.5", near(fit.mean_between([0, 1, 2, 3], [0, 0.5, 1, 1], 0, 2), 0.5))
check("mean: a later window averages more", fit.mean_between([0, 1, 2, 3], [0, 0.5, 1, 1], 1, 3) > 0.5)
raises("mean: an empty window fails", fit.mean_between, [0, 1, 2], [0, 1, 2], 2, 1)

print(f"model tests: {count - len(failures)} of {count} pass")
for name in failures:
    print(f"listed miss: {name}")
sys.exit(1 if failures else 0)
