#!/usr/bin/env python3
"""usage: figures.py STA_LOG ROUTE_LOG DRC_REPORT ANTENNA_REPORT"""

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# no path found: OpenSTA's infinite slack
UNTIMED = 1e20


class Unread(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise Unread(f"{path}: {err.strerror}")


def slacks(text):
    """{(corner, check): ns} from sta.tcl's 'slack CORNER CHECK SECONDS' lines, each pair once."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        m = re.fullmatch(r"slack (\w+) (\w+) (\S+)", line.strip())
        if not m or m.group(1) not in CORNERS or m.group(2) not in CHECKS:
            raise Unread(f"unparsed slack line: {line!r}")
        try:
            seconds = float(m.group(3))
        except ValueError:
            raise Unread(f"unparsed slack value: {line!r}")
        if seconds != seconds or abs(seconds) >= UNTIMED:
            raise Unread(f"no timed path: {line!r}")
        key = (m.group(1), m.group(2))
        if key in found:
            raise Unread(f"slack {key[0]} {key[1]} given twice")
        found[key] = seconds * 1e9
    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS if (c, k) not in found]
    if missing:
        raise Unread("no slack for " + ", ".join(missing))
    return found


def last_count(text, pattern, what):
    counts = re.findall(pattern, text)
    if not counts:
        raise Unread(f"no {what} in the log")
    return int(counts[-1])


def drc(log, report):
    """the router's last count (DRT-0199), which its report must list"""
    count = last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "DRC count (DRT-0199)")
    listed = len(re.findall(r"(?m)^\s*violation type:", report))
    if listed != count:
        raise Unread(f"the router counted {count} DRC violations and its report lists {listed}")
    return count


def antenna(log):
    """nets of the last antenna check (ANT-0002)"""
    return last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna check (ANT-0002)")


def figures(sta_log, route_log, drc_report, antenna_report):
    found = slacks(read(sta_log))
    log = read(route_log)
    read(antenna_report)
    return {
        "setup_slack_ns": min(found[c, "setup"] for c in CORNERS),
        "hold_slack_ns": min(found[c, "hold"] for c in CORNERS),
        "drc_violations": drc(log, read(drc_report)),
        "antenna_violations": antenna(log),
    }, found


def main(argv):
    if len(argv) != 5:
        print(__doc__)
        return 1
    try:
        values, found = figures(*argv[1:])
    except Unread as err:
        print(f"flow figures: {err}")
        return 1
    for corner in CORNERS:
        print(f"{corner}: setup slack {found[corner, 'setup']:.3f} ns, hold slack {found[corner, 'hold']:.3f} ns")
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
