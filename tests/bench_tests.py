#!/usr/bin/env python3
"""Known-answer tests of the benches' arithmetic.

Each bench in benches/ is a measurement that the project writes, so it gets short tests here:
the bench's own deck runs on a behavioural stand-in for the macro (tests/cases/fake_*.spice)
whose currents, voltages and waveforms are known, and the figures that it prints are compared
with the answers worked out below. Cases catch a factor of 2, a swapped sign or edge, the worst
of several values picked in both orders, a dead master current (the figure must be none), and a
missing or garbled input (the run must fail, or the figure must be none; never a number).

Only the deck's `.include ../cells/vbr_top.spice` is swapped for the stand-in, and the kit's
models are loaded at tt (the fixture's reference resistor is a kit device). ngspice runs with
one thread, as under signoff. Exit status: 0 when every case passes, 1 otherwise.
"""

import cmath
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PDK = os.environ.get("PDK_ROOT", "")
INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|"
                   r"Unable to open|could not find a valid modelname|Warning : IC on non-existent node", re.M)


def deck(bench, fake, params, temp=27):
    """The bench's deck with the stand-in (fake.spice, beside it) in place of the macro, the
    models, and the test's parameters last."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n")
    body = []
    for line in lines[1:]:
        if re.match(r"(?i)^\.include\s+\.\./cells/vbr_\w+\.spice", line):
            line = ".include fake.spice"
        elif re.match(r"(?i)^\.include\s+vbr_fixture\.inc", line):
            line = f".include {ROOT / 'benches' / 'vbr_fixture.inc'}"
        body.append(line)
    text = "\n".join(body)
    if ".include fake.spice" not in text:
        # a block bench: signoff supplies the block, so the stand-in comes first
        text = ".include fake.spice\n" + text
    extra = "\n".join(f".param {name}={value}" for name, value in params.items())
    # as signoff gives it: the models, the temperature and the supply parameter
    head = f"{lines[0]}\n.lib {PDK}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp {temp}\n.param vdd=1.8\n"
    # parameters go last before the control block, so that they win over the bench's defaults
    at = re.search(r"(?im)^\.control\b", text)
    return head + text[:at.start()] + extra + "\n" + text[at.start():]


def stand_in(fake, drop=()):
    """The stand-in's text, less the lines that a broken-input case takes out."""
    lines = (CASES / fake).read_text().split("\n")
    return "\n".join(line for line in lines if not any(line.startswith(word) for word in drop))


def run(bench, fake, params, temp=27, drop=()):
    """(figures, log). figures: {name: float or None for 'none'}; the last print of a name wins."""
    with tempfile.TemporaryDirectory(prefix=f"bt_{bench}_") as folder:
        Path(folder, ".spiceinit").write_text(INIT)
        Path(folder, "t.sp").write_text(deck(bench, fake, params, temp))
        Path(folder, "fake.spice").write_text(stand_in(fake, drop))
        done = subprocess.run(["ngspice", "-b", "t.sp"], cwd=folder, capture_output=True, text=True, timeout=900,
                              env=os.environ | {"SPICE_USERINIT_DIR": folder, "HOME": folder})
    log = done.stdout + done.stderr
    figures = {}
    for line in log.split("\n"):
        match = VALUE.match(line)
        if match:
            word = match[2]
            try:
                figures[match[1].lower()] = None if word.lower() == "none" else float(word)
            except ValueError:
                figures[match[1].lower()] = "garbled"
    return figures, log


class Case:
    def __init__(self, name, bench, fake, params, expect, temp=27, drop=(), fails=False, tol=1e-3):
        """expect: {figure: value, or None for 'none'}. With fails, expect holds the rows'
        limits instead, {figure: (min or None, max or None)}: the run must then stop, print
        none, or print a value that the row refuses."""
        self.name, self.bench, self.fake, self.params = name, bench, fake, params
        self.expect, self.temp, self.drop, self.fails, self.tol = expect, temp, drop, fails, tol

    def check(self):
        figures, log = run(self.bench, self.fake, self.params, self.temp, self.drop)
        errors = ERROR.findall(log)
        if self.fails:
            # A missing or garbled input must stop the run, or leave the judged figures without
            # a value, or give values that their rows refuse.
            if errors:
                return True, "failed as it must (ngspice error)"
            passing = []
            for name, (low, high) in self.expect.items():
                got = figures.get(name)
                if isinstance(got, float) and (low is None or got >= low) and (high is None or got <= high):
                    passing.append(f"{name}={got:g}")
            if passing:
                return False, f"a broken input passed its row: {', '.join(passing)}"
            return True, "failed as it must (" + ", ".join(f"{n}={figures.get(n, 'missing')}" for n in self.expect) + ")"
        if errors:
            return False, f"ngspice: {errors[0]}"
        problems = []
        for name, want in self.expect.items():
            got = figures.get(name, "missing")
            if want is None:
                if got is not None:
                    problems.append(f"{name}={got} (want none)")
            elif not isinstance(got, float):
                problems.append(f"{name}={got} (want {want:g})")
            else:
                tol = self.tol if not isinstance(self.tol, dict) else self.tol.get(name, 1e-3)
                if abs(got - want) > tol * max(1.0, abs(want)):
                    problems.append(f"{name}={got:.6g} (want {want:.6g})")
        return not problems, "; ".join(problems) or "ok"


class ShareCase(Case):
    """vbr_start_inject: inj_share = inj / (2 master) and resid_pct = 100 ires / master, against the
    master current that the same run printed (iinj 0.3 uA, ires 2 nA after coarse detection)."""

    def check(self):
        figures, log = run(self.bench, self.fake, self.params, self.temp, self.drop)
        master = figures.get("master_ua")
        if ERROR.findall(log) or not isinstance(master, float) or master <= 0:
            return False, f"no master current ({master})"
        want = {"inj_ua": 0.3, "inj_share": 0.3 / (2 * master), "resid_pct": 100 * 2e-3 / master}
        problems = [f"{name}={figures.get(name)} (want {value:.6g})" for name, value in want.items()
                    if not isinstance(figures.get(name), float) or abs(figures[name] - value) > 1e-3 * abs(value)]
        return not problems, "; ".join(problems) or f"ok (master {master:.4g} uA)"


def tian_expectation(gm, r0, rld, c0, kb, fp2):
    """Phase margin, unity-gain frequency and DC gain of the stand-in loop, by bisection."""
    def ratio(f):
        s = 2j * math.pi * f
        z = 1 / (1 / r0 + 1 / rld + s * c0)
        return gm * kb * z / (1 + s / (2 * math.pi * fp2))
    low, high = 1.0, 1e9
    for _ in range(200):
        mid = math.sqrt(low * high)
        low, high = (mid, high) if abs(ratio(mid)) > 1 else (low, mid)
    fu = math.sqrt(low * high)
    return 180 + math.degrees(cmath.phase(ratio(fu))), fu / 1e6, 20 * math.log10(abs(ratio(1.0)))


def nfet_current(vgs, vds, w=1, l=2, area="ad=0.29 as=0.29 pd=2.58 ps=2.58"):
    """Drain current of a kit nfet_01v8 at tt and 27 C, from an operating point of its own."""
    with tempfile.TemporaryDirectory(prefix="bt_nfet_") as folder:
        Path(folder, ".spiceinit").write_text(INIT)
        Path(folder, "n.sp").write_text(
            f"nfet\n.lib {PDK}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n"
            f"Vg g 0 {vgs}\nVd d 0 {vds}\n"
            f"X1 d g 0 0 sky130_fd_pr__nfet_01v8 w={w} l={l} {area}\n"
            ".control\nop\nlet id = -i(vd)\necho \"id = $&id\"\n.endc\n.end\n")
        done = subprocess.run(["ngspice", "-b", "n.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                              env=os.environ | {"SPICE_USERINIT_DIR": folder, "HOME": folder})
    match = re.search(r"^id = (\S+)$", done.stdout, re.M)
    if not match:
        raise RuntimeError("nfet reference run gave no current")
    return float(match[1])


class PeakCase(Case):
    """startup: the stand-in's known case peaks (expect, within 3e-3), and peak_ratio equal to the
    largest case_peak_* that the run printed, which must be neither its first case nor its last."""

    def check(self):
        figures, log = run(self.bench, self.fake, self.params, self.temp, self.drop)
        if ERROR.findall(log):
            return False, "ngspice error"
        peaks = [(name, value) for name, value in figures.items() if name.startswith("case_peak_")]
        if len(peaks) < 3 or not all(isinstance(v, float) for _, v in peaks):
            return False, f"case peaks missing: {peaks}"
        problems = [f"{n}={figures.get(n)} (want {w:.6g})" for n, w in self.expect.items()
                    if not isinstance(figures.get(n), float) or abs(figures[n] - w) > 3e-3 * abs(w)]
        worst = max(peaks, key=lambda item: item[1])
        if worst[0] in (peaks[0][0], peaks[-1][0]):
            problems.append(f"the worst case is {worst[0]}, first or last: the test cannot tell the order")
        if not isinstance(figures.get("peak_ratio"), float) or abs(figures["peak_ratio"] - worst[1]) > 1e-6:
            problems.append(f"peak_ratio={figures.get('peak_ratio')} (want {worst[1]:.6g}, {worst[0]})")
        return not problems, "; ".join(problems) or f"ok (worst {worst[0]})"


def rc_times(tau, share):
    """Time after en for an RC with time constant tau to reach a share of its final value."""
    return -tau * math.log(1 - share)


def bump_peak(pk, tau=0.5e-6):
    """The stand-in's en1 cases: x(2.1 us), en at the pin's half supply at 1.0074 us, times the
    bump's top, less the 5 ns output pole's lag at the bump's corner (slope x pk / 100 ns)."""
    x = 1 - math.exp(-(2.1e-6 - 1.0074e-6) / tau)
    return x * (1 + pk - pk / 100e-9 * 5e-9 * math.log(2))


def ramp_set(vhs, td, v0=1.0, v1=1.8, t0=1e-6, t1=61e-6):
    """The supply at ready's rise in vbr_ready_trip's low-supply ramp with the stand-in: h rises
    where the supply passes vhs, and the delay node charges through td x 1/1 pF toward the ramping
    supply until it passes (1 - 1/e) of it (1 ns steps)."""
    slope = (v1 - v0) / (t1 - t0)
    t, dd, step = t0 + (vhs - v0) / slope + 1e-9, 0.0, 1e-10
    while dd < 0.6321 * (v0 + slope * (t - t0)):
        dd += step * ((v0 + slope * (t - t0)) - dd) / td
        t += step
    return v0 + slope * (t + 1e-9 - t0)


def fake_startup(vdd, en, t0, t1, vsgth=1.5, tau=0.5e-6, rth=0.95, pk=0.0, tpk=2.1e-6, x0=0.0, tstart=0.0,
                 tev=None, peak_from=0.0, dt=0.1e-9):
    """fake_startup.spice worked out by steps: x follows the supply through tau while en and the
    supply are above vsgth; each output is x / vdd (1 + bump) seen through its pin's 5 ns pole;
    ready is x above rth of the supply. Figures as the startup bench takes them, with the window
    opening at ready's first clear after tstart when tstart > 0."""
    n = int(round((t1 - t0) / dt))
    k = 1 - math.exp(-dt / tau)
    kp = 1 - math.exp(-dt / 5e-9)
    x, y = x0, (x0 / vdd(t0) if vdd(t0) > 0 else 0.0)
    ts, ys, rs = [], [], []
    for i in range(n + 1):
        t = t0 + i * dt
        v = vdd(t)
        bump = max(0.0, pk * (1 - abs(t - tpk) / 100e-9))
        s = x / max(v, 1e-3) * (1 + bump)
        ts.append(t); ys.append(y); rs.append(x > rth * v)
        xin = v if (en(t) and v > vsgth) else 0.0
        x += (xin - x) * k
        y += (s - y) * kp
    tst = tstart
    if tstart > 0:
        tst = next(t for t, r in zip(ts, rs) if t >= tstart and not r)
    win = [(t, y, r) for t, y, r in zip(ts, ys, rs) if t >= tst]
    t90 = max(t for t, y, r in win if y < 0.9)
    trh = min(t for t, y, r in win if r)
    tout = max(t for t, y, r in win if abs(y - 1) > 0.02)
    rises = [b[0] for a, b in zip(win, win[1:]) if b[2] and not a[2]]
    tw = max([tout] + rises)
    us = max(0.0, (tw - tev) * 1e6) if tev is not None else None
    return {"us": us, "margin_ns": (trh - t90) * 1e9,
            "peak": max(y for t, y, r in win if t >= peak_from)}


def cases():
    found = []
    zero = {f"ek{k}": 0 for k in range(1, 9)}
    # outputs: the worst of eight, at the first and at the last output, either sign
    found += [
        Case("outputs: +3 % at output 1, master 1.2 uA", "outputs", "fake_top.spice",
             zero | {"im0": "1.2u", "ek1": 0.03, "ek5": -0.01}, {"err_pct": 3.0, "master_ua": 1.2}),
        Case("outputs: -3 % at output 8 (worst last, negative)", "outputs", "fake_top.spice",
             zero | {"ek8": -0.03, "ek2": 0.02}, {"err_pct": 3.0, "master_ua": 1.0}),
        Case("outputs: 1.5 % at output 3 (a factor of 2 shows)", "outputs", "fake_top.spice",
             zero | {"ek3": 0.015}, {"err_pct": 1.5}),
        Case("outputs: master 0.2 uA gives no value", "outputs", "fake_top.spice",
             zero | {"im0": "0.2u", "ek1": 0.03}, {"err_pct": None, "master_ua": 0.2}),
        Case("outputs: the core instance missing must fail", "outputs", "fake_top.spice",
             zero, {"err_pct": (None, 2.0), "master_ua": (0.97, 1.03)}, drop=("Xbias",), fails=True),
        Case("outputs: the core's ve2 unconnected must fail", "outputs", "fake_top.spice",
             zero, {"err_pct": (None, 2.0)}, drop=("Vg ve2",), fails=True),
    ]
    # mismatch: the sample standard deviation over the mean
    alt = {f"ek{k}": (0.01 if k % 2 else -0.01) for k in range(1, 9)}
    one = zero | {"ek4": 0.02}
    values = [1 + one[f"ek{k}"] for k in range(1, 9)]
    mean = sum(values) / 8
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / 7) / mean * 100
    found += [
        Case("mismatch: +-1 % alternating", "mismatch", "fake_top.spice", alt, {"out_sigma_pct": math.sqrt(8 / 7)}),
        Case("mismatch: one output +2 %", "mismatch", "fake_top.spice", one, {"out_sigma_pct": sigma}),
        Case("mismatch: master 0.1 uA gives no value", "mismatch", "fake_top.spice",
             alt | {"im0": "0.1u"}, {"out_sigma_pct": None}),
    ]
    # supply: (max - min) over the ramp / master at vdd; either slope
    found += [
        Case("supply: +2 %/V", "supply", "fake_top.spice", {"sv": 0.02}, {"master_change_pct": 0.72, "master_ua": 1.0}),
        Case("supply: -5 %/V", "supply", "fake_top.spice", {"sv": -0.05}, {"master_change_pct": 1.8}),
        Case("supply: master 0.25 uA gives no value", "supply", "fake_top.spice", {"im0": "0.25u"},
             {"master_change_pct": None}),
        Case("supply: master collapsing to 0.28 uA at 1.98 V gives no value", "supply", "fake_top.spice",
             {"sv": -4}, {"master_change_pct": None}),
    ]
    # testpin: the worst of nine routed currents, first or last; leakage; drop
    e9 = {f"et{k}": 0 for k in range(1, 10)}
    found += [
        Case("testpin: +2.5 % at code 1 (first)", "testpin", "fake_top.spice",
             e9 | {"et1": 0.025, "et9": -0.01, "idiv": "5n", "ileak": "4n", "ileak0": "2n"},
             {"err_pct": 2.5, "divert_pct": 0.5, "off_code0_pct": 0.2, "off_worst_pct": 0.4}),
        Case("testpin: -2.5 % at code 9 (last)", "testpin", "fake_top.spice",
             e9 | {"et1": 0.01, "et9": -0.025, "ileak": "1n", "ileak0": "-3n"},
             {"err_pct": 2.5, "off_code0_pct": 0.3, "off_worst_pct": 0.3}),
        Case("testpin: drop, tbus5 20 mV above itest", "testpin", "fake_top.spice",
             e9 | {"db5": 0.02, "dbc": 0.007}, {"drop_mv": 20}),
        Case("testpin: drop, icopy 30 mV above itest", "testpin", "fake_top.spice",
             e9 | {"db5": -0.01, "dbc": 0.03}, {"drop_mv": 30}),
        Case("testpin: master 0.25 uA gives no value", "testpin", "fake_top.spice",
             e9 | {"im0": "0.25u"}, {"err_pct": None}),
    ]
    # pd and active: supply currents
    found += [
        Case("pd: 35 nA in power-down", "pd", "fake_top.spice", {"ipd": "35n"}, {"idd_na": 35.0, "master_ua": 1.0}),
        Case("pd: 70 nA (a factor of 2 shows)", "pd", "fake_top.spice", {"ipd": "70n"}, {"idd_na": 70.0}),
        Case("pd: master 0.2 uA gives no value", "pd", "fake_top.spice", {"im0": "0.2u"}, {"idd_na": None}),
        Case("active: 5 uA less the outputs", "active", "fake_top.spice", {"iact": "5u"}, {"idd_ua": 5.0, "master_ua": 1.0}),
        Case("active: 7.5 uA with outputs at 1.3 uA", "active", "fake_top.spice", {"iact": "7.5u", "im0": "1.3u"},
             {"idd_ua": 7.5}),
        Case("active: master 0.2 uA gives no value", "active", "fake_top.spice", {"im0": "0.2u"}, {"idd_ua": None}),
    ]
    # dvbe: the run's temperature must reach the figure
    found += [
        Case("dvbe: +1 % at 27 C", "dvbe", "fake_top.spice", {"derr": 0.01}, {"err_pct": 1.0, "temp_c": 27}),
        Case("dvbe: -1.5 % at -40 C", "dvbe", "fake_top.spice", {"derr": -0.015}, {"err_pct": 1.5, "temp_c": -40}, temp=-40),
        Case("dvbe: +0.5 % at 125 C", "dvbe", "fake_top.spice", {"derr": 0.005}, {"err_pct": 0.5, "temp_c": 125}, temp=125),
        Case("dvbe: master 0.2 uA gives no value", "dvbe", "fake_top.spice", {"im0": "0.2u"}, {"err_pct": None}),
    ]
    # vbr_core's own bench on a resistor stand-in: va 500k to vss; vb 50k to ve2, ve2 450k to vss.
    # Each branch takes iin plus (vdd - v) / 100 Mohm from its source.
    def core_answer(iin, temp):
        ia = (iin + 1.8 / 100e6) / (1 + 500e3 / 100e6)
        dvbe = ia * 500e3 - ia * 450e3
        ideal = 8.617333e-5 * (temp + 273.15) * math.log(8)
        return {"ia_ua": ia * 1e6, "dvbe_mv": dvbe * 1e3, "r_kohm": 50.0, "err_pct": 100 * abs(dvbe / ideal - 1),
                "temp_c": temp}
    found += [
        Case("core dvbe: resistor stand-in at 27 C", "vbr_core_dvbe", "fake_core.spice", {}, core_answer(1e-6, 27)),
        Case("core dvbe: 2 uA at -40 C (temperature and a factor of 2)", "vbr_core_dvbe", "fake_core.spice",
             {"iin": "2u"}, core_answer(2e-6, -40), temp=-40),
        Case("core dvbe: no current gives no value", "vbr_core_dvbe", "fake_core.spice", {"iin": 0},
             {"err_pct": None}),
        Case("core dvbe: ve2 left open must fail", "vbr_core_dvbe", "fake_core.spice", {},
             {"err_pct": (None, 2.0)}, drop=("R3 ve2",), fails=True),
    ]
    # vbr_mirror's own bench: the reference unit is half of Mn's replica at nd = 0.65 V, vg = 0.6 V
    iref = nfet_current(0.65, 0.6, w=4, l=2, area="ad=1.16 as=1.16 pd=8.58 ps=8.58") / 2
    even = {f"io{k}": iref for k in range(1, 9)}
    found += [
        Case("mirror ratio: +3 % at output 1 (worst first)", "vbr_mirror_ratio", "fake_mirror.spice",
             even | {"io1": iref * 1.03, "io8": iref * 0.99}, {"err_pct": 3.0, "iref_ua": iref * 1e6}),
        Case("mirror ratio: -1.5 % at output 8 (worst last, a factor of 2 shows)", "vbr_mirror_ratio",
             "fake_mirror.spice", even | {"io8": iref * 0.985, "io2": iref * 1.01}, {"err_pct": 1.5}),
        Case("mirror ratio: nd near vss (no reference current) gives no value", "vbr_mirror_ratio", "fake_mirror.spice",
             even | {"rnd": "1k"}, {"err_pct": None}),
        Case("mirror ratio: vg left undriven must fail", "vbr_mirror_ratio", "fake_mirror.spice", even,
             {"err_pct": (None, 2.0)}, drop=("Vgf vg",), fails=True),
    ]
    # vbr_start's own bench: the injector's current out of vg, and the residual once nd runs
    found += [
        Case("start inject: 0.4 uA, then 1 nA", "vbr_start_inject", "fake_start.spice", {},
             {"inj_ua": 0.4, "temp_c": 27, "kick_run_mv": 10.0, "boost_run_mv": 10.0}),
        Case("start inject: 0.75 uA at -40 C", "vbr_start_inject", "fake_start.spice", {"iinj": "0.75u"},
             {"inj_ua": 0.75, "temp_c": -40}, temp=-40),
        Case("start inject: block never enabled gives no value", "vbr_start_inject", "fake_start.spice",
             {"enok": 0}, {"inj_ua": None, "resid_pct": None}),
        Case("start inject: kick line dead gives no value", "vbr_start_inject", "fake_start.spice",
             {"vbo": 0.05}, {"inj_ua": None}),
        Case("start inject: the injector missing must fail", "vbr_start_inject", "fake_start.spice", {},
             {"inj_ua": (0.1, 10.0)}, drop=("Binj",), fails=True),
        ShareCase("start inject: share of 2 I and residual against the master it printed", "vbr_start_inject",
                  "fake_start.spice", {"iinj": "0.3u", "ires": "2n"}, {}),
    ]
    # vbr_ready's trip bench: a stand-in core with va = 500k i and a threshold stand-in; the
    # sources see vdd through 100 Mohm, so the pins carry (i + 1.8 V / 100 Mohm) / 1.005
    pin = lambda i: (i + 1.8 / 100e6) / (1 + 500e3 / 100e6)
    i_f = pin(1e-6)
    va0, va1 = 500e3 * pin(0.4 * i_f), 500e3 * pin(i_f)
    # crs at va = 0.35 V on va's 10 ns RC (500 kohm, 20 fF), then the stand-in's 1 kohm 1 pF
    t_c = 10e-9 * math.log((va1 - va0) / (va1 - 0.35)) + 0.5e-9 + 1e-9 * math.log(2)
    trip = {"i_f_ua": 1e-3, "x_c": 2e-3, "x_cf": 2e-3, "t_c_ns": 0.3, "td_ns": 1e-2, "td_clear_ns": 1e-2,
            "restart_pct": 1e-2, "t_loss_ns": 1e-2, "set_v": 1e-3, "set_pct": 1e-2}
    found += [
        Case("ready trip: rise at 0.7, fall at 0.65, delay 400 ns, loss filter 1.5 us", "vbr_ready_trip",
             "fake_ready.spice", {},
             {"i_f_ua": i_f * 1e6, "x_c": 0.7e-6 / i_f, "x_cf": 0.65e-6 / i_f, "t_c_ns": t_c * 1e9,
              "td_ns": 400.0, "td_clear_ns": 400.0, "restart_pct": 100.0, "t_loss_ns": 1500.0}, tol=trip),
        Case("ready trip: rise at 0.5, fall at 0.45, a 200 ns delay, a 0.7 us filter (a factor of 2 shows)",
             "vbr_ready_trip", "fake_ready.spice", {"xc": 0.5, "xcf": 0.45, "td": "200n", "tl": "0.7u"},
             {"x_c": 0.5e-6 / i_f, "x_cf": 0.45e-6 / i_f, "td_ns": 200.0, "restart_pct": 100.0, "t_loss_ns": 700.0},
             tol=trip),
        Case("ready trip: coarse detection already high before the step gives no delay", "vbr_ready_trip",
             "fake_ready.spice", {"xc": 0.35, "xcf": 0.32}, {"x_c": 0.35e-6 / i_f, "t_c_ns": None, "td_ns": None},
             tol=trip),
        Case("ready trip: a delay that a 50 ns pulse does not empty gives no clear figure", "vbr_ready_trip",
             "fake_ready.spice", {"clr": 0}, {"td_ns": 400.0, "td_clear_ns": None, "restart_pct": None}, tol=trip),
        Case("ready trip: no bias (i_f 0.2 uA) gives no value", "vbr_ready_trip", "fake_ready.spice",
             {"if": "0.2u"}, {"x_c": None, "x_cf": None, "td_ns": None, "td_clear_ns": None, "t_loss_ns": None,
                              "low_set": None, "set_v": None}),
        Case("ready trip: coarse detection never rising gives no value", "vbr_ready_trip", "fake_ready.spice",
             {"xc": 1.5, "xcf": 1.4}, {"x_c": None, "t_c_ns": None, "td_ns": None, "t_loss_ns": None,
                                      "low_set": 0.0, "low_crs": 0.0, "set_v": None}),
        Case("ready trip: h never good: no delay, no loss figure, no set", "vbr_ready_trip", "fake_ready.spice",
             {"vhs": 2.0}, {"x_c": 0.7e-6 / i_f, "td_ns": None, "td_clear_ns": None, "t_loss_ns": None,
                            "low_set": 0.0, "low_crs": 1.0, "set_v": None}, tol=trip),
        Case("ready trip: h good from 1.1 V sets ready on a starved replica", "vbr_ready_trip", "fake_ready.spice",
             {"vhs": 1.1}, {"low_set": 1.0, "low_crs": 1.0, "set_v": ramp_set(1.1, 400e-9)}, tol=trip),
        Case("ready trip: h good from 1.75 V sets ready on a full replica", "vbr_ready_trip", "fake_ready.spice",
             {"vhs": 1.75}, {"low_set": 0.0, "low_crs": 1.0, "set_v": ramp_set(1.75, 400e-9), "set_pct": 100.0},
             tol=trip),
        Case("ready trip: the core's ve2 open must fail", "vbr_ready_trip", "fake_ready.spice", {},
             {"x_c": (0.6, 0.8), "td_ns": (0, None)}, drop=("R3 ve2",), fails=True),
        Case("ready trip: vbr_sgood missing must fail", "vbr_ready_trip", "fake_ready.spice", {},
             {"low_set": (None, 0), "restart_pct": (90, None)}, drop=(".subckt vbr_sgood",), fails=True),
    ]
    # wake: en reaches half the supply at the pin at about 1.0005 us (1 ns edge, 1 kohm, 10 fF);
    # each output's current reaches its next stage through 10 kohm and 0.5 pF, 5 ns later
    ten, lag = 1.0e-6 + 0.5e-9, 5e-9
    rise = lambda t0, t1, peak, share: t0 + (t1 - t0) * share / peak + lag
    fall = lambda t1, t2, peak, share: t1 + (t2 - t1) * (peak - share) / (peak - 1) + lag
    # sha: 0 until 1.5 us, up to 1.10 at 2.5 us, down to 1.00 at 3.5 us; ready up 3.0, down 3.2, up 3.6
    t90 = rise(1.5e-6, 2.5e-6, 1.10, 0.9)
    # the injector's replica: kick line at 0.45 V, vg at 0.6 V
    base = {"mode": 0, "vbo": 0.45, "vgf": 0.6, "im0": "1u"}
    inj_pct = 100 * nfet_current(0.45, 0.6, w=1) / 1e-6
    slow = base | {"tb0": "2.0u", "tb1": "3.0u", "tb2": "5.0u", "pb": 1.2, "tr3": "3.4u"}
    # margins: a 2 ns time step in a difference of a few hundred ns
    tol = {"wake_us": 2e-3, "ready_margin_ns": 1e-2, "peak_ratio": 2e-3, "trip_pct": 1e-3, "startup_pct": 1e-3,
           "master_ua": 1e-3}
    found += [
        Case("wake: ready's last rise ends the wake-up", "wake", "fake_wake.spice", base,
             {"wake_us": (3.6e-6 + 0.5e-9 - ten) * 1e6, "ready_margin_ns": (3.0e-6 + 0.5e-9 - t90) * 1e9,
              "peak_ratio": 1.10, "trip_pct": 105.0, "startup_pct": inj_pct, "master_ua": 1.0}, tol=tol),
        Case("wake: a slow output 2 ends the wake-up (worst first)", "wake", "fake_wake.spice", slow | {"kb": 2},
             {"wake_us": (fall(3.0e-6, 5.0e-6, 1.2, 1.02) - ten) * 1e6,
              "ready_margin_ns": (3.0e-6 + 0.5e-9 - rise(2.0e-6, 3.0e-6, 1.2, 0.9)) * 1e9, "peak_ratio": 1.2}, tol=tol),
        Case("wake: a slow output 7 ends the wake-up (worst last)", "wake", "fake_wake.spice", slow | {"kb": 7},
             {"wake_us": (fall(3.0e-6, 5.0e-6, 1.2, 1.02) - ten) * 1e6, "peak_ratio": 1.2}, tol=tol),
        Case("wake: ready before 90 % gives a negative margin", "wake", "fake_wake.spice",
             base | {"tr1": "2.0u"}, {"ready_margin_ns": (2.0e-6 + 0.5e-9 - t90) * 1e9}, tol=tol),
        Case("wake: ready never rising gives no value", "wake", "fake_wake.spice",
             base | {"tr1": "20u", "tr2": "21u", "tr3": "22u"},
             {"wake_us": None, "ready_margin_ns": None, "undershoot_pct": None, "ready_falls": None}),
        Case("wake: master 0.2 uA gives no value", "wake", "fake_wake.spice", base | {"im0": "0.2u"},
             {"wake_us": None, "ready_margin_ns": None, "startup_pct": None, "undershoot_pct": None,
              "ready_falls": None}),
        Case("wake: the injector missing must fail", "wake", "fake_wake.spice", base,
             {"wake_us": (None, 5.0), "startup_pct": (None, 2.0)}, drop=("Vbo kick",), fails=True),
    ]
    # undershoot: the pwl's dip after the peak, less what the 5 ns output pole rounds off its
    # corner (a ramp of slope a down, then b up: y_min = x_min + b lag ln((a + b) / b))
    def dip(peak, low, t1, t2, t3):
        a, b = (peak - low) / (t2 - t1), (1 - low) / (t3 - t2)
        return 100 * ((1 - low) - b * lag * math.log((a + b) / b))
    tol = {"undershoot_pct": 1e-3, "ready_falls": 1e-6}
    found += [
        Case("wake: no dip after the peak gives 0, not the rise; one fall of ready", "wake", "fake_wake.spice", base,
             {"undershoot_pct": 0.0, "ready_falls": 1.0}, tol=tol),
        Case("wake: a dip to 0.97 after the peak", "wake", "fake_wake.spice", base | {"ua": 0.97},
             {"undershoot_pct": dip(1.10, 0.97, 2.5e-6, 3.5e-6, 4.5e-6)}, tol=tol),
        Case("wake: output 2 dips to 0.95, the others to 0.97 (worst first)", "wake", "fake_wake.spice",
             base | {"ua": 0.97, "ub": 0.95, "kb": 2},
             {"undershoot_pct": dip(1.10, 0.95, 2.5e-6, 3.5e-6, 6.0e-6)}, tol=tol),
        Case("wake: output 7 dips to 0.95, the others to 0.97 (worst last)", "wake", "fake_wake.spice",
             base | {"ua": 0.97, "ub": 0.95, "kb": 7},
             {"undershoot_pct": dip(1.10, 0.95, 2.5e-6, 3.5e-6, 6.0e-6)}, tol=tol),
        Case("wake: output 7 dips to 0.99, the others to 0.97 (the seven are worst)", "wake", "fake_wake.spice",
             base | {"ua": 0.97, "ub": 0.99, "kb": 7},
             {"undershoot_pct": dip(1.10, 0.97, 2.5e-6, 3.5e-6, 4.5e-6)}, tol=tol),
        Case("wake: ready falls twice after its first rise", "wake", "fake_wake.spice",
             base | {"tr4": "5u", "tr5": "5.5u"}, {"ready_falls": 2.0}, tol=tol),
        Case("wake: ready rising once and staying gives no fall", "wake", "fake_wake.spice",
             base | {"tr2": "17u", "tr3": "18u"}, {"ready_falls": 0.0, "wake_us": (3.3e-6 + lag - ten) * 1e6},
             tol=tol | {"wake_us": 2e-3}),
        Case("wake: ready's driver missing gives no value", "wake", "fake_wake.spice", base | {"ua": 0.97},
             {"undershoot_pct": (None, 1.0), "ready_falls": (0.0, 0.0)}, drop=("Bready",), fails=True),
        Case("wake: the outputs' waveform missing must fail", "wake", "fake_wake.spice", base,
             {"undershoot_pct": (None, 1.0), "ready_falls": (0.0, 0.0)}, drop=("Vsa sha",), fails=True),
    ]
    # startup: outputs follow en through an RC of 0.5 us; ready when x passes 95 % (1 ns edge case)
    tau = 0.5e-6
    fs = "fake_startup.spice"
    found += [
        Case("startup: RC outputs, ready at 95 %", "startup", fs, {"tau": "0.5u", "rth": 0.95},
             {"case_us_en1_q0": rc_times(tau, 0.98) * 1e6,
              "case_margin_ns_en1_q0": (rc_times(tau, 0.95) - rc_times(tau, 0.90)) * 1e9},
             tol={"case_us_en1_q0": 5e-3, "case_margin_ns_en1_q0": 1e-2}),
        Case("startup: ready at 85 %, before the outputs reach 90 %, fails", "startup", fs,
             {"tau": "0.5u", "rth": 0.85},
             {"case_margin_ns_en1_q0": (rc_times(tau, 0.85) - rc_times(tau, 0.90)) * 1e9, "worst_us": None},
             tol={"case_margin_ns_en1_q0": 1e-2}),
        Case("startup: master 0.2 uA gives no value", "startup", fs,
             {"im0": "0.2u"}, {"worst_us": None, "peak_ratio": None}),
        PeakCase("startup: a bump of 0.5 at 2.1 us; peak_ratio the worst case, neither first nor last",
                 "startup", fs, {"tau": "0.5u", "rth": 0.95, "pk": 0.5},
                 {"case_peak_en1_q0": bump_peak(0.5), "case_peak_pd100": 1.0, "case_peak_pd3u": 1.0}),
        PeakCase("startup: a bump of 0.25 (a factor of 2 shows)", "startup", fs,
                 {"tau": "0.5u", "rth": 0.95, "pk": 0.25}, {"case_peak_en1_q0": bump_peak(0.25)}),
    ]
    # the power-downs: en falls at 10 us for 0.3 and 3 us; x decays and restarts on en's rise
    for name, width in (("pd300", 0.3e-6), ("pd3u", 3e-6)):
        want = fake_startup(lambda t: 1.8, lambda t: not (10.0005e-6 < t < 10.0015e-6 + width), 0.0, 25.3e-6 + width - 0.3e-6,
                            x0=1.8, tstart=10e-6, tev=10.0015e-6 + width)
        found.append(Case(f"startup: {name}, the restart from en's rise", "startup", fs, {},
                          {f"case_us_{name}": want["us"], f"case_margin_ns_{name}": want["margin_ns"]},
                          tol={f"case_us_{name}": 5e-3, f"case_margin_ns_{name}": 2e-2}))
    # ramp peaks count from half the final supply (10 us ramp: 0.9 V at 5.1 us); the stand-in's
    # outputs live at any supply (vsgth 0), a bump of 0.5 before and after that moment
    ramp10 = lambda t: min(max((t - 100e-9) / 10e-6, 0.0), 1.0) * 1.8
    after = fake_startup(ramp10, lambda t: True, 0.0, 26e-6, vsgth=0.0, pk=0.5, tpk=5.3e-6, peak_from=5.1e-6)
    found += [
        Case("startup: ramp10, a bump before half supply does not count", "startup", fs,
             {"vsgth": 0, "pk": 0.5, "tpk": "4.9u"}, {"case_peak_ramp10_q0": 1.0}, tol=3e-3),
        Case("startup: ramp10, a bump after half supply counts", "startup", fs,
             {"vsgth": 0, "pk": 0.5, "tpk": "5.3u"}, {"case_peak_ramp10_q0": after["peak"]}, tol=3e-3),
    ]
    # the sags: 1.8 V at 2 us down to 1.2 V at 22 us and back at 42 us; the stand-in's outputs die
    # below vsgth and restart from zero above it; with ran forced high, kcv (1 - cv / vdd) is a
    # bump at 43.1 us, so only sag_cv0 (cv forced to 0) shows it
    sag = lambda t: 1.8 if t < 2e-6 else (1.8 - 0.6 * (t - 2e-6) / 20e-6 if t < 22e-6 else
                                          (1.2 + 0.6 * (t - 22e-6) / 20e-6 if t < 42e-6 else 1.8))
    late = fake_startup(sag, lambda t: True, 0.0, 57e-6, vsgth=1.79, x0=1.8, tstart=2e-6, tev=42e-6)
    stale = fake_startup(sag, lambda t: True, 0.0, 57e-6, x0=1.8, tstart=2e-6, tev=42e-6, pk=0.3, tpk=43.1e-6)
    flat = fake_startup(sag, lambda t: True, 0.0, 57e-6, x0=1.8, tstart=2e-6, tev=42e-6)
    stol = {"case_us_sag_cv0": 5e-3, "case_us_sag_cvdd": 5e-3, "case_margin_ns_sag_cv0": 4e-2,
            "case_margin_ns_sag_cvdd": 4e-2}
    found += [
        Case("startup: sags, outputs restart at 1.79 V on the return", "startup", fs, {"vsgth": 1.79},
             {"case_us_sag_cv0": late["us"], "case_margin_ns_sag_cv0": late["margin_ns"],
              "case_us_sag_cvdd": late["us"], "case_margin_ns_sag_cvdd": late["margin_ns"]}, tol=stol),
        PeakCase("startup: sag_cv0, a stale cv of 0 bumps the outputs by 0.3 (worst, next to last)", "startup", fs,
                 {"kcv": 0.3}, {"case_peak_sag_cv0": stale["peak"], "case_peak_sag_cvdd": flat["peak"]}),
        Case("startup: sags, ready never clearing gives no value", "startup", fs, {"vsgth": 0},
             {"case_us_sag_cv0": None, "case_us_sag_cvdd": None, "worst_us": None, "peak_ratio": None}),
        Case("startup: sags, a run not steady before the sag gives no value", "startup", fs,
             {"pk": 0.1, "tpk": "1.9u"}, {"case_us_sag_cv0": None, "worst_us": None}),
        Case("startup: the start-up's cv missing must fail", "startup", fs, {},
             {"worst_us": (0, None)}, drop=("Ccv", "Rcv"), fails=True),
    ]
    # loop: Tian's double injection against the stand-in's known return ratio; a finite load
    # at the break (rld) is where a voltage injection alone would read wrong
    for label, params in (("rld 10 Mohm, pole 300 kHz", {}), ("rld 2 Mohm, pole 1 MHz", {"rld": "2meg", "fp2": "1meg"})):
        p = {"gm": 10e-6, "r0": 10e6, "rld": 10e6, "c0": 10e-12, "kb": 2, "fp2": 300e3}
        p |= {key: float(value.replace("meg", "e6")) for key, value in params.items()}
        pm, fu, a0 = tian_expectation(p["gm"], p["r0"], p["rld"], p["c0"], p["kb"], p["fp2"])
        found.append(Case(f"loop: {label}", "loop", "fake_loop.spice", params,
                          {"pm_deg": pm, "ugf_mhz": fu, "a0_db": a0, "master_ua": 1.0},
                          tol={"pm_deg": 5e-3, "ugf_mhz": 5e-3, "a0_db": 5e-3, "master_ua": 1e-3}))
    found.append(Case("loop: master 0.2 uA gives no value", "loop", "fake_loop.spice", {"im0": "0.2u"}, {"pm_deg": None}))
    # sgood: the supply falls from 1.8 V at 20 us to 1.2 V at 120 us and rises back at 220 us;
    # ready is high from tra to tfa and from trb on, so the trips are the supply at those moments
    fall_v = lambda t: 1.8 - 0.6 * (t - 20e-6) / 100e-6
    rise_v = lambda t: 1.2 + 0.6 * (t - 120e-6) / 100e-6
    tol = {"trip_fall_v": 1e-3, "trip_rise_v": 1e-3, "hyst_mv": 2e-2, "hold_pct": 1e-3, "i_on_ua": 1e-3,
           "i_off_na": 1e-3, "master_ua": 1e-3}
    found += [
        Case("sgood: ready falls at 1.50 V and rises at 1.56 V, master 2 % low at the fall", "vbr_sgood",
             "fake_sgood.spice", {"tfa": "70u", "trb": "180u", "dh": 0.02, "tdrop": "60u"},
             {"trip_fall_v": fall_v(70e-6), "trip_rise_v": rise_v(180e-6), "hyst_mv": 1000 * (rise_v(180e-6) - fall_v(70e-6)),
              "hold_pct": 98.0, "i_on_ua": 0.15, "i_off_na": 2.0, "master_ua": 1.0}, tol=tol),
        Case("sgood: an early fall and an early rise give a negative hysteresis", "vbr_sgood", "fake_sgood.spice",
             {"tfa": "45u", "trb": "150u", "ion": "0.3u", "ioff": "5n"},
             {"trip_fall_v": fall_v(45e-6), "trip_rise_v": rise_v(150e-6), "hyst_mv": 1000 * (rise_v(150e-6) - fall_v(45e-6)),
              "hold_pct": 100.0, "i_on_ua": 0.3, "i_off_na": 5.0}, tol=tol),
        Case("sgood: a dip at 40 us is the first fall, the rise at 180 us the last rise", "vbr_sgood", "fake_sgood.spice",
             {"tgl": "40u", "dh": 0.02, "tdrop": "50u"},
             {"trip_fall_v": fall_v(40e-6), "hold_pct": 100.0, "trip_rise_v": rise_v(180e-6)}, tol=tol),
        Case("sgood: a fall in the wake-up reads the top supply", "vbr_sgood", "fake_sgood.spice",
             {"tfa": "5u"}, {"trip_fall_v": 1.8, "hold_pct": 100.0, "trip_rise_v": rise_v(180e-6)}, tol=tol),
        Case("sgood: ready never falling gives no trip", "vbr_sgood", "fake_sgood.spice", {"tfa": "300u", "trb": "310u"},
             {"trip_fall_v": None, "hold_pct": None, "trip_rise_v": None, "hyst_mv": None, "i_on_ua": 0.15}, tol=tol),
        Case("sgood: ready never rising gives no trip", "vbr_sgood", "fake_sgood.spice",
             {"tra": "300u", "tfa": "310u", "trb": "320u"}, {"trip_fall_v": None, "hold_pct": None, "trip_rise_v": None}),
        Case("sgood: ready still low at the end gives no rise trip", "vbr_sgood", "fake_sgood.spice", {"trb": "240u"},
             {"trip_fall_v": fall_v(70e-6), "trip_rise_v": None, "hyst_mv": None}, tol=tol),
        Case("sgood: master 0.2 uA gives no value", "vbr_sgood", "fake_sgood.spice", {"im0": "0.2u"},
             {"trip_fall_v": None, "hold_pct": None, "trip_rise_v": None, "i_on_ua": None, "i_off_na": None}),
        Case("sgood: the lone vbr_sgood missing must fail", "vbr_sgood", "fake_sgood.spice", {}, {},
             drop=(".subckt vbr_sgood",), fails=True),
    ]
    return found


def main():
    if not PDK or not Path(PDK, "sky130A").is_dir():
        print("bench tests: PDK_ROOT has no sky130A; the tests can't run")
        return 1
    chosen = cases()
    if len(sys.argv) > 1:
        chosen = [case for case in chosen if any(word in case.name for word in sys.argv[1:])]
    jobs = max(1, min(len(os.sched_getaffinity(0)), 8))
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda case: (case, *case.check()), chosen))
    failed = 0
    for case, ok, words in results:
        print(f"{'PASS' if ok else 'FAIL'}  {case.name}: {words}")
        failed += not ok
    print(f"bench tests: {len(results) - failed} of {len(results)} passed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
