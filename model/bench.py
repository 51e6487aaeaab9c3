#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402

ROOT = Path.cwd()
ENV = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER",
       "SIGNOFF_NETLIST"]
INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                   r"no such vector|Unable to open|could not find a valid modelname|"
                   r"doAnalyses: |Warning : IC on non-existent node|measure .* failed", re.M | re.I)
# ngspice's own timeout per run (a run that can't finish fails)
RUN_LIMIT_S = 600


def say(text):
    # prose goes on lines without ' = '
    print(text.replace(" = ", ": "), flush=True)


def level(path):
    """A level above the leaves (vbr_bias, vbr_top) from cells/, without its .include lines."""
    return "".join(l for l in (ROOT / "cells" / path).read_text().splitlines(True)
                   if not re.match(r"(?i)^\s*\.include\b", l))


def assemble(deck, params=None):
    """Title, the corner's header, the leaves' netlist, the levels above, then the deck with the
    fixture inlined and its cell includes dropped; params go just before .control."""
    lines = deck.read_text().splitlines(True)
    body = []
    for line in lines[1:]:
        m = re.match(r"(?i)^\s*\.include\s+(\S+)", line)
        if m:
            name = Path(m.group(1)).name
            if name == "vbr_fixture.inc":
                body.append((ROOT / "benches" / "vbr_fixture.inc").read_text())
                continue
            if name in ("vbr_top.spice", "vbr_bias.spice"):
                continue
            raise fit.FitError(f"{deck}: unexpected include {m.group(1)}")
        body.append(line)
    text = "".join(body)
    if params:
        at = re.search(r"(?im)^\.control\b", text)
        if not at:
            raise fit.FitError(f"{deck}: no .control block")
        extra = "".join(f".param {k}={v:.9g}\n" for k, v in params.items())
        text = text[:at.start()] + extra + text[at.start():]
    # one ngspice thread a run
    text = re.sub(r"(?im)^(\.control\s*\n)(?!set num_threads)", r"\1set num_threads=1\n", text)
    head = (f"{lines[0].rstrip()}\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n")
    return head + level("vbr_bias.spice") + level("vbr_top.spice") + text


def spice(name, deck, params=None):
    """Run one deck in the run folder; its log is NAME.log. Fails on any ngspice error."""
    d = Path(os.environ["SIGNOFF_DIR"])
    (d / f"{name}.sp").write_text(assemble(deck, params))
    # no data file outlives the run that reads it
    for old in d.glob("*.txt"):
        old.unlink()
    t0 = time.time()
    try:
        r = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=d, capture_output=True, text=True,
                           timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise fit.FitError(f"{name}: ngspice ran past {RUN_LIMIT_S} s")
    log = r.stdout + r.stderr
    (d / f"{name}.log").write_text(log)
    say(f"run {name}: {time.time() - t0:.1f} s, log {name}.log")
    if r.returncode != 0:
        raise fit.FitError(f"{name}: ngspice exit {r.returncode}")
    bad = ERROR.search(log)
    if bad:
        raise fit.FitError(f"{name}: ngspice: {bad.group(0).strip()}")
    return log


def data(name, ncol):
    path = Path(os.environ["SIGNOFF_DIR"]) / name
    if not path.exists():
        raise fit.FitError(f"{name} was not written")
    return fit.columns(path.read_text(), ncol)


def interp(x, xs, ys):
    for k in range(1, len(xs)):
        if xs[k - 1] <= x <= xs[k]:
            w = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
            return ys[k - 1] + w * (ys[k] - ys[k - 1])
    raise fit.FitError(f"{x} outside {xs[0]}..{xs[-1]}")


def icarus(p, vdd, temp):
    d = Path(os.environ["SIGNOFF_DIR"])
    args = ["iverilog", "-g2012", "-o", str(d / "model.vvp"), "-s", "vbr_wake_top"]
    for k, v in p.items():
        args += ["-P", f"vbr_wake_top.{k}={v:.9g}"]
    args += ["-P", f"vbr_wake_top.VDD={vdd:.9g}", "-P", f"vbr_wake_top.TEMP_C={temp:.9g}",
             str(ROOT / "model" / "vbr_model.sv"), str(ROOT / "model" / "vbr_wake_top.sv")]
    r = subprocess.run(args, capture_output=True, text=True)
    if r.returncode != 0:
        raise fit.FitError("iverilog: " + (r.stdout + r.stderr).strip())
    r = subprocess.run(["vvp", "-n", str(d / "model.vvp")], capture_output=True, text=True,
                       timeout=120)
    (d / "model.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise fit.FitError(f"vvp exit {r.returncode}")
    return fit.figures(r.stdout, ["t_en_ns", "t_out_ns", "t_ready_ns", "master_model_ua",
                                  "peak_model_share"])


def main():
    missing = [e for e in ENV if not os.environ.get(e)]
    if missing:
        raise fit.FitError("not set: " + ", ".join(missing))
    d = Path(os.environ["SIGNOFF_DIR"])
    vdd = fit.number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
    temp = fit.number(os.environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    (d / ".spiceinit").write_text(INIT)
    t0 = time.time()
    say(f"model bench at {os.environ['SIGNOFF_CORNER']}: {vdd} V, {temp} C")
    out = {}

    # 1. the core alone: delta-VBE and R, -40 to 125 C
    spice("core", ROOT / "model" / "core.sp")
    c = data("core.txt", 6)
    tc, dv, r, va = c[0], c[1], c[3], c[5]
    core = fit.fit_core(tc, dv, r)
    p = {k: core[k] for k in ("K_DVBE", "R0_OHM", "TC1", "TC2")}
    out["core_k_spread"] = core["k_spread"]
    out["core_r_fit_err_pct"] = 100 * core["r_fit_err"]
    va_1u = interp(temp, tc, va)

    # 2. the supply term from the settled macro at 1.62 and 1.98 V,
    # and the OTA's systematic offset there (the loop settles with va - vb = Vos)
    f = fit.figures(spice("supply", ROOT / "model" / "supply.sp"),
                    ["master_lo_ua", "master_hi_ua", "offset_lo_mv", "offset_hi_mv"])
    p["S_PER_V"] = fit.supply_term(1.62, f["master_lo_ua"], 1.98, f["master_hi_ua"])
    p["V_OS"] = 1e-3 * (f["offset_lo_mv"] + f["offset_hi_mv"]) / 2
    out["master_tr_162_ua"] = f["master_lo_ua"]
    out["master_tr_198_ua"] = f["master_hi_ua"]
    i_f = fit.master(temp, vdd, p)
    # the core's imbalance at zero current, R I_f + Vos at the settled point
    dv_t = interp(temp, tc, dv)
    out["master_model_fit_ua"] = i_f * 1e6

    # 3. the loop: unity gain and phase margin of the loop bench, as a two-pole loop
    f = fit.figures(spice("loop", ROOT / "benches" / "loop.sp"), ["ugf_mhz", "pm_deg"])
    p["TAU_NS"] = fit.tau_from_ugf(f["ugf_mhz"])
    p["ZETA"] = fit.zeta_from_pm(f["pm_deg"])
    out["ugf_mhz"] = f["ugf_mhz"]
    out["pm_deg"] = f["pm_deg"]

    # 4. the start-up's kick, loop opened at the core: the OTA's inputs held where the core sits at
    # the mean current of the kick (Q1's VBE and delta-VBE - I R); from a quarter of final, again
    # at each pass's mean until the held and the mean share agree within 0.01 (three passes)
    def core_at(x):
        va_x = va_1u + fit.K_OVER_Q * (temp + 273.15) * math.log(x * i_f / 1e-6)
        return {"va_cm": va_x, "dv0": dv_t - x * (dv_t - p["V_OS"]), "i_f": i_f}
    held = 0.25
    for n in (1, 2, 3):
        spice("kick", ROOT / "model" / "kick.sp", core_at(held))
        k = data("kick.txt", 6)
        share = [i / i_f for i in k[5]]
        p["T_KICK_NS"], p["X_KICK"] = fit.kick(k[0], k[1], k[3], share, vdd)
        t_en = fit.crossing(k[0], k[1], vdd / 2, True)
        x_mean = fit.mean_between(k[0], share, t_en, t_en + p["T_KICK_NS"] * 1e-9)
        out[f"kick_pass{n}_ns"] = p["T_KICK_NS"]
        if abs(x_mean - held) < 0.01:
            break
        held = x_mean
    else:
        raise fit.FitError(f"kick: the held share did not settle ({held:.3f} against {x_mean:.3f})")
    out["kick_held_share"] = held
    out["kick_mean_share"] = x_mean

    # 5. ready alone: its window, its nodes' rates and its filter; the high side from a step to
    # the window's high edge plus 5 % of final
    rdy = {"va_cm": core_at(1.0)["va_cm"], "r_if": dv_t - p["V_OS"], "vos": p["V_OS"], "i_f": i_f,
           "x_hi": 1.2}
    spice("ready", ROOT / "model" / "ready.sp", rdy)
    w = data("window.txt", 2)
    p["F_TRIP"], p["F_HI"] = fit.window(w[0], w[1], vdd)
    s1 = data("step1.txt", 8)
    # a side has flipped once its first gain stage has (ai, bi fall)
    t_b = fit.crossing(s1[0], s1[5], vdd / 2, False, after=2e-6)
    t_w = fit.crossing(s1[0], s1[7], vdd / 2, True, after=2e-6)
    p["K_LO"] = fit.node_rate(1 - p["F_TRIP"], (t_b - 2e-6) * 1e9)
    p["T_READY_NS"] = fit.ready_delay(s1[0], t_w, s1[1], vdd)
    out["ready_step_ns"] = fit.ready_delay(s1[0], 2e-6, s1[1], vdd)
    rdy["x_hi"] = p["F_HI"] + 0.05
    spice("readyhi", ROOT / "model" / "ready.sp", rdy)
    sh = data("stephi.txt", 8)
    t_a = fit.crossing(sh[0], sh[3], vdd / 2, False, after=2e-6)
    p["K_HI"] = fit.node_rate(0.05, (t_a - 2e-6) * 1e9)

    # 6. the model in Icarus
    m = icarus(p, vdd, temp)
    wake_model = fit.wake(m["t_en_ns"], m["t_out_ns"], m["t_ready_ns"])
    out["master_model_ua"] = m["master_model_ua"]
    out["ready_model_us"] = (m["t_ready_ns"] - m["t_en_ns"]) * 1e-3
    out["settle_model_us"] = (m["t_out_ns"] - m["t_en_ns"]) * 1e-3
    out["peak_model_share"] = m["peak_model_share"]

    # 7. the transistors' wake-up: benches/wake.sp and the fixture as they are
    f = fit.figures(spice("wake", ROOT / "benches" / "wake.sp"),
                    ["wake_us", "master_ua", "peak_ratio", "trip_pct"])
    out["wake_tr_us"] = f["wake_us"]
    out["master_tr_ua"] = f["master_ua"]
    out["peak_tr_share"] = f["peak_ratio"]
    out["trip_tr_pct"] = f["trip_pct"]
    out["wake_model_us"] = wake_model
    out["master_err_pct"] = 100 * abs(m["master_model_ua"] / f["master_ua"] - 1)

    say("figures: *_model_* from the model in Icarus, *_tr_* from the transistors (supply.sp, "
        "benches/wake.sp), the parameters from the block runs (core, supply, loop, kick, ready)")
    for k_, v in p.items():
        print(f"{k_.lower()} = {v:.6g}")
    for k_, v in out.items():
        print(f"{k_} = {v:.6g}")
    print(f"wake_err_pct = {fit.err_pct(wake_model, f['wake_us']):.4g}")
    say(f"model bench: {time.time() - t0:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (fit.FitError, OSError, subprocess.SubprocessError) as e:
        say(f"model bench failed: {e}")
        sys.exit(1)
