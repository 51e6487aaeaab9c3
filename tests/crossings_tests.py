#!/usr/bin/env python3
"""Short tests of tests/crossings.py, the record of make crossings: known figures from a log, a
garbled figure, limits picked in both directions, and a figure that a run never printed."""

import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossings  # noqa: E402

failed = 0
total = 0


def check(label, got, want):
    global failed, total
    ok = got == want
    total += 1
    failed += not ok
    print(f"{'PASS' if ok else 'FAIL'}  crossings: {label}: {got!r}" + ("" if ok else f" (want {want!r})"))


log = "Circuit: wake\nwake_us = 2.5838\nready_margin_ns = -12.5\nstartup_pct = none\nwake_us = 3.1\n"
found = crossings.figures(log)
check("the last print of a name wins", found["wake_us"], 3.1)
check("a negative figure keeps its sign", found["ready_margin_ns"], -12.5)
check("none is no value", found["startup_pct"], None)
try:
    crossings.figures("err_pct = 1.2.3\n")
    check("a garbled figure raises", "no error", "ValueError")
except ValueError:
    check("a garbled figure raises", "ValueError", "ValueError")
check("a max row: under", crossings.judge(4.9, (None, 5.0)), "met")
check("a max row: over", crossings.judge(5.1, (None, 5.0)), "MISSED")
check("a min row: over", crossings.judge(0.5, (0.0, None)), "met")
check("a min row: under", crossings.judge(-0.5, (0.0, None)), "MISSED")
check("no value is a miss", crossings.judge(None, (None, 5.0)), "no value")
check("a figure never printed", crossings.render({"a": 1.0}, "", "w.b", "b", {}), ("not printed", 1))
check("a failed run", crossings.render(None, "exit 1", "w.b", "b", {})[1], 1)
with tempfile.TemporaryDirectory() as folder:
    path = Path(folder, "l.toml")
    path.write_text('[[spec]]\nname = "a"\nfigure = "x.a"\nmax = 2.0\n[[spec]]\nname = "b"\nfigure = "x.b"\n'
                    'min = 45.0\n[[spec]]\nname = "c"\nfigure = "x.c"\nmax = 1.0\nstretch = true\n'
                    '[[spec]]\nname = "d"\nfigure = "x.d"\nmax = 1.0\ncorners = ["tt"]\n')
    check("limits: binding rows at every corner only", crossings.limits(path),
          {"x.a": (None, 2.0), "x.b": (45.0, None)})
print(f"crossings tests: {total - failed} of {total} passed")
sys.exit(1 if failed else 0)
