#!/usr/bin/env python3
import math
import re

K_OVER_Q = 8.617333e-5
LN8 = math.log(8.0)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class FitError(Exception):
    pass


def number(text, what):
    try:
        x = float(text)
    except (TypeError, ValueError):
        raise FitError(f"{what}: not a number: {text!r}")
    if not math.isfinite(x):
        raise FitError(f"{what}: not finite: {text!r}")
    return x


def figures(text, names):
    """name = number lines of a run's log; every name asked for must be there, once, as a number."""
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m and m.group(1) in names:
            if m.group(1) in found:
                raise FitError(f"{m.group(1)} printed twice")
            found[m.group(1)] = number(m.group(2), m.group(1))
    missing = [n for n in names if n not in found]
    if missing:
        raise FitError("missing from the run: " + ", ".join(missing))
    return found


def columns(text, ncol):
    """wrdata's columns (scale, value pairs), as lists; every row must be whole and numeric."""
    rows = []
    for k, line in enumerate(text.splitlines()):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != ncol:
            raise FitError(f"line {k + 1}: {len(parts)} columns, not {ncol}")
        rows.append([number(p, f"line {k + 1}") for p in parts])
    if len(rows) < 3:
        raise FitError(f"{len(rows)} rows of data")
    return [list(c) for c in zip(*rows)]


def crossing(t, y, level, rising, after=None):
    """First time after `after` that y crosses level (rising or falling), interpolated."""
    if len(t) != len(y) or len(t) < 2:
        raise FitError("crossing: unequal or short vectors")
    for k in range(1, len(t)):
        if after is not None and t[k] <= after:
            continue
        a, b = y[k - 1] - level, y[k] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return t[k - 1] + (t[k] - t[k - 1]) * a / (a - b)
    raise FitError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


def fit_core(temp_c, dvbe_v, r_ohm):
    """delta-VBE over (kT/q) ln 8 (mean over the sweep) and R(T) = R0 (1 + TC1 dT + TC2 dT^2),
    dT = T - 27, by least squares."""
    n = len(temp_c)
    if n < 4 or len(dvbe_v) != n or len(r_ohm) != n:
        raise FitError("core: need at least four points of temp, dvbe and r")
    if max(temp_c) - min(temp_c) < 50:
        raise FitError("core: the temperature span is under 50 K")
    if min(dvbe_v) <= 0 or min(r_ohm) <= 0:
        raise FitError("core: delta-VBE and R must be positive")
    k = [d / (K_OVER_Q * (t + 273.15) * LN8) for t, d in zip(temp_c, dvbe_v)]
    k_dvbe = sum(k) / n
    # normal equations of r = a + b x + c x^2
    x = [t - 27.0 for t in temp_c]
    s = [sum(xi ** p for xi in x) for p in range(5)]
    v = [sum(ri * xi ** p for ri, xi in zip(r_ohm, x)) for p in range(3)]
    m = [[s[0], s[1], s[2]], [s[1], s[2], s[3]], [s[2], s[3], s[4]]]
    a, b, c = solve3(m, v)
    worst = max(abs(a + b * xi + c * xi * xi - ri) / ri for xi, ri in zip(x, r_ohm))
    return {"K_DVBE": k_dvbe, "R0_OHM": a, "TC1": b / a, "TC2": c / a,
            "k_spread": max(k) - min(k), "r_fit_err": worst}


def solve3(m, v):
    det = lambda q: (q[0][0] * (q[1][1] * q[2][2] - q[1][2] * q[2][1])
                     - q[0][1] * (q[1][0] * q[2][2] - q[1][2] * q[2][0])
                     + q[0][2] * (q[1][0] * q[2][1] - q[1][1] * q[2][0]))
    d = det(m)
    if abs(d) < 1e-30 * max(1.0, abs(m[2][2])) ** 3:
        raise FitError("core: singular fit")
    out = []
    for j in range(3):
        q = [row[:] for row in m]
        for i in range(3):
            q[i][j] = v[i]
        out.append(det(q) / d)
    return out


def master(temp_c, vdd, p):
    """The model's master current in A: (K (kT/q) ln 8 - Vos) / R(T) (1 + S (vdd - 1.8))."""
    dt = temp_c - 27.0
    r = p["R0_OHM"] * (1.0 + p["TC1"] * dt + p["TC2"] * dt * dt)
    return ((p["K_DVBE"] * K_OVER_Q * (temp_c + 273.15) * LN8 - p["V_OS"]) / r
            * (1.0 + p["S_PER_V"] * (vdd - 1.8)))


def supply_term(v_lo, i_lo, v_hi, i_hi):
    """S of I = I0 (1 + S (vdd - 1.8)) through two points."""
    if not v_hi > v_lo:
        raise FitError("supply: the two supplies must rise")
    if i_lo <= 0 or i_hi <= 0:
        raise FitError("supply: a master current is not positive")
    r = i_hi / i_lo
    a, b = v_lo - 1.8, v_hi - 1.8
    return (r - 1.0) / (b - r * a)


def tau_from_ugf(ugf_mhz):
    """Closed-loop time constant of a dominant-pole loop, 1 / (2 pi f_u), in ns."""
    if ugf_mhz <= 0:
        raise FitError("loop: unity-gain frequency not positive")
    return 1e3 / (2 * math.pi * ugf_mhz)


def zeta_from_pm(pm_deg):
    """Damping of a two-pole loop with that phase margin:
    tan(pm) = 2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)."""
    if not 0 < pm_deg < 90:
        raise FitError(f"loop: phase margin {pm_deg} outside 0 to 90 degrees")
    pm = lambda z: math.degrees(math.atan(2 * z / math.sqrt(math.sqrt(1 + 4 * z ** 4) - 2 * z * z)))
    lo, hi = 1e-4, 100.0
    for _ in range(200):
        z = (lo + hi) / 2
        lo, hi = (z, hi) if pm(z) < pm_deg else (lo, z)
    return (lo + hi) / 2


def peak_share(x0, zeta):
    """The second-order step's peak, from x0 toward 1, in shares of final."""
    if zeta >= 1:
        return 1.0
    return 1.0 + (1.0 - x0) * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))


def node_rate(overdrive, t_flip_ns):
    """A comparator node as an integrator of its overdrive (share of final), rail to rail in
    0..1, flipping at 0.5: its rate in 1/(share ns)."""
    if overdrive <= 0 or t_flip_ns <= 0:
        raise FitError("comparator: overdrive and flip time must be positive")
    return 0.5 / (overdrive * t_flip_ns)


def kick(t, en, boost, share, vdd):
    """Start-up block: en's 50 % to the kick line's collapse (below half its peak after en), and
    the share of final current at that moment. Returns (kick_ns, x_kick)."""
    t_en = crossing(t, en, vdd / 2, True)
    after = [(b, k) for k, b in enumerate(boost) if t[k] > t_en]
    if not after:
        raise FitError("kick: no samples after en")
    peak, kpk = max(after)
    if peak < 0.1 * vdd:
        raise FitError(f"kick: the kick line never rose (peak {peak:.3g} V)")
    t_end = crossing(t, boost, peak / 2, False, after=t[kpk])
    # share at the collapse, interpolated
    x = None
    for k in range(1, len(t)):
        if t[k - 1] <= t_end <= t[k]:
            w = 0 if t[k] == t[k - 1] else (t_end - t[k - 1]) / (t[k] - t[k - 1])
            x = share[k - 1] + w * (share[k] - share[k - 1])
            break
    if x is None or not 0 <= x < 1:
        raise FitError(f"kick: share at the kick's end is {x}")
    return (t_end - t_en) * 1e9, x


def mean_between(t, y, t0, t1):
    """Time average of y over t0..t1 (trapezoids on the samples inside)."""
    if not t1 > t0:
        raise FitError("mean: empty interval")
    pts = [(a, b) for a, b in zip(t, y) if t0 <= a <= t1]
    if len(pts) < 2:
        raise FitError("mean: fewer than two samples in the interval")
    area = sum((b1 + b0) / 2 * (a1 - a0) for (a0, b0), (a1, b1) in zip(pts, pts[1:]))
    return area / (pts[-1][0] - pts[0][0])


def window(x, win, vdd):
    """Ready's window in shares of final: the edges of the span of x where win is high that holds
    x = 1 (the settled loop). Returns (lo, hi)."""
    if len(x) != len(win) or len(x) < 3:
        raise FitError("window: unequal or short vectors")
    if any(b <= a for a, b in zip(x, x[1:])):
        raise FitError("window: the sweep must rise")
    if not x[0] < 1 < x[-1]:
        raise FitError("window: the sweep must span the settled point")
    high = [w > vdd / 2 for w in win]
    k1 = min(range(len(x)), key=lambda k: abs(x[k] - 1))
    if not high[k1]:
        raise FitError("window: the comparator is out of its window at the settled point")
    lo = k1
    while lo > 0 and high[lo - 1]:
        lo -= 1
    hi = k1
    while hi < len(x) - 1 and high[hi + 1]:
        hi += 1
    if lo == 0 or hi == len(x) - 1:
        raise FitError("window: an edge lies outside the sweep")
    edge = lambda k0, k1_: x[k0] + (x[k1_] - x[k0]) * (vdd / 2 - win[k0]) / (win[k1_] - win[k0])
    return edge(lo - 1, lo), edge(hi, hi + 1)


def ready_delay(t, step_at, ready, vdd):
    """Ready block: from the step into the window to ready's rise, in ns."""
    return (crossing(t, ready, vdd / 2, True, after=step_at) - step_at) * 1e9


def wake(t_en_ns, t_out_ns, t_ready_ns):
    """Wake-up as the wake bench defines it: en to the later of the last moment any output is
    outside 2 % of final and ready's last rise; in us."""
    if t_ready_ns is None or t_out_ns is None:
        raise FitError("wake: ready never rose or the outputs never settled")
    if t_out_ns < t_en_ns or t_ready_ns < t_en_ns:
        raise FitError("wake: an event before en")
    return (max(t_out_ns, t_ready_ns) - t_en_ns) * 1e-3


def err_pct(model, transistors):
    if transistors <= 0 or model <= 0:
        raise FitError("error: a wake-up time is not positive")
    return 100.0 * abs(model - transistors) / transistors
