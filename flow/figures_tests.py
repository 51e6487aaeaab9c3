#!/usr/bin/env python3

import subprocess
import sys
import tempfile
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent / "figures.py"

STA = """[INFO RCX-0443] 346 nets finished
slack slow setup {ss}
slack slow hold {sh}
slack fast setup {fs}
slack fast hold {fh}
die 73.98 x 73.98 um
"""
VIOLATION = "violation type: Short\n\tsrcs: net:a net:b\n\tbbox = (1.0, 2.0) - (1.1, 2.1) on Layer met1\n"
ROUTE = """[INFO DRT-0199]   Number of violations = 139.
[INFO DRT-0199]   Number of violations = 28.
[INFO DRT-0199]   Number of violations = {drc}.
[INFO ANT-0002] Found 7 net violations.
[INFO ANT-0001] Found 9 pin violations.
[INFO ANT-0002] Found {ant} net violations.
[INFO ANT-0001] Found 5 pin violations.
"""


def run(sta=None, route=None, drc=None, antenna="", drop=()):
    with tempfile.TemporaryDirectory() as tmp:
        paths = []
        for name, text in (("sta.log", sta), ("route.log", route), ("drc.rpt", drc), ("ant.log", antenna)):
            path = Path(tmp) / name
            if name not in drop:
                path.write_text(text)
            paths.append(str(path))
        done = subprocess.run([sys.executable, str(SCRIPT), *paths], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done.returncode, figures, done.stdout


def good(**kw):
    values = dict(ss="7.6e-10", sh="6.4e-10", fs="1.5e-9", fh="1.6e-10")
    values.update(kw)
    return STA.format(**values)


def route(drc=2, ant=3):
    return ROUTE.format(drc=drc, ant=ant)


# known answers on made-up logs; a missing or garbled input exits 1 with no figure
failures = []


def case(name, got, want):
    code, figures, out = got
    if want is None:
        ok = code != 0 and not figures
    else:
        ok = code == 0 and set(figures) == set(want) and all(abs(figures[k] - v) < 1e-6 for k, v in want.items())
    print(f"{'ok  ' if ok else 'MISS'} {name}")
    if not ok:
        failures.append(name)
        print("     " + out.replace("\n", "\n     "))


# known answer: slow is worse for setup, fast for hold; the router's last count
case("known answer", run(good(), route(), VIOLATION * 2),
     {"setup_slack_ns": 0.76, "hold_slack_ns": 0.16, "drc_violations": 2, "antenna_violations": 3})
# the other order: fast worse for setup, slow for hold, and the corners' lines swapped
swapped = "slack fast setup 2.5e-10\nslack fast hold 9e-10\nslack slow setup 3e-9\nslack slow hold 4e-11\n"
case("worst in the other order", run(swapped, route(0, 0), ""),
     {"setup_slack_ns": 0.25, "hold_slack_ns": 0.04, "drc_violations": 0, "antenna_violations": 0})
# a negative slack wins over a larger positive one
case("negative slack", run(good(fh="-1.2e-10"), route(0, 0), ""),
     {"setup_slack_ns": 0.76, "hold_slack_ns": -0.12, "drc_violations": 0, "antenna_violations": 0})
# missing or garbled input: exit 1, no figures
case("missing STA log", run(good(), route(), VIOLATION * 2, drop=("sta.log",)), None)
case("missing DRC report", run(good(), route(), VIOLATION * 2, drop=("drc.rpt",)), None)
case("missing antenna report", run(good(), route(), VIOLATION * 2, drop=("ant.log",)), None)
case("missing corner", run(good().replace("slack fast hold", "# fast hold"), route(), VIOLATION * 2), None)
case("garbled slack", run(good(fs="1.5e-9ns"), route(), VIOLATION * 2), None)
case("unknown corner", run(good() + "slack typ setup 1e-9\n", route(), VIOLATION * 2), None)
case("slack given twice", run(good() + "slack slow setup 1e-9\n", route(), VIOLATION * 2), None)
case("untimed (infinite slack)", run(good(sh="1e+30"), route(), VIOLATION * 2), None)
case("no DRC count", run(good(), route().replace("DRT-0199", "DRT-0198"), VIOLATION * 2), None)
case("DRC report disagrees", run(good(), route(2), VIOLATION * 3), None)
case("no antenna check", run(good(), route().replace("ANT-0002", "ANT-0009"), VIOLATION * 2), None)

print(f"flow figures: {len(failures)} failed")
sys.exit(1 if failures else 0)
