"""Short tests of the datasheet plots' readers (docs/plots.py), on small hand-made files."""

import os
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "docs"))
import plots  # noqa: E402

fails = []


def check(name, ok):
    print(("pass " if ok else "FAIL ") + name)
    if not ok:
        fails.append(name)


def raises(fn, *args):
    try:
        fn(*args)
    except (ValueError, OSError):
        return True
    return False


def write(text):
    f = tempfile.NamedTemporaryFile("w", delete=False, suffix=".txt")
    f.write(text)
    f.close()
    return f.name


log = write("title\nwake_us = 2.5e+00\nready_margin_ns = none\ndeviations_pct: 1 -1 2 -2 0.5 -0.5 3 -3\n")
check("figure read", plots.figure(log, "wake_us") == 2.5)
check("figure none fails", raises(plots.figure, log, "ready_margin_ns"))
check("figure missing fails", raises(plots.figure, log, "master_ua"))
check("deviations read in order", plots.deviations(log) == [1, -1, 2, -2, 0.5, -0.5, 3, -3])
check("deviations short fails", raises(plots.deviations, write("deviations_pct: 1 2 3\n")))
check("deviations missing fails", raises(plots.deviations, write("wake_us = 1\n")))
check("missing file fails", raises(plots.figure, "/nonexistent/run.log", "wake_us"))
rows = "".join(f"{i}e-9 {0.01 * i} {i}e-9 {0.02 * i} {i}e-9 0 {i}e-9 {1.8 * (i >= 50)}\n" for i in range(200))
t, smin, smax, ready, en = plots.read_wave(write(rows))
check("wave columns", smin[10] == 0.1 and smax[10] == 0.2 and len(t) == 200)
check("en edge", abs(plots.first_cross(t, en, 0.9) - 50e-9) < 1e-15)
check("never rises fails", raises(plots.first_cross, t, ready, 0.9))
check("wave garbled fails", raises(plots.read_wave, write("1 2 3\n" * 200)))
check("wave short fails", raises(plots.read_wave, write(rows.splitlines(True)[0] * 10)))
print(f"plots tests: {12 - len(fails)} of 12 pass")
sys.exit(1 if fails else 0)
