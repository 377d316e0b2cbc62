#!/usr/bin/env python3
"""Flow figures"""
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
NAMES = ("setup_slack", "hold_slack", "hit_setup_slack", "hit_hold_slack",
         "slew_violations", "capacitance_violations", "fanout_violations",
         "untimed_endpoints", "antenna_violations")


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read_corner(work, corner):
    path = work / f"timing_{corner}.log"
    if not path.is_file():
        fail(f"no {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"figure (\w+) (\w+) (-?[0-9.]+)", line.strip())
        if match and match.group(1) == corner:
            figures[match.group(2)] = float(match.group(3))
    missing = [name for name in NAMES if name not in figures]
    if missing:
        fail(f"{path} lacks {', '.join(missing)}")
    return figures


def route_violations(logs):
    path = logs / "5_2_route.log"
    if not path.is_file():
        fail(f"no {path}")
    counts = re.findall(r"Number of violations = (\d+)\.", path.read_text())
    if not counts:
        fail(f"{path} gives no violation count")
    return int(counts[-1])


def main():
    if len(sys.argv) != 3:
        fail("usage: figures.py WORK LOGS")
    work = Path(sys.argv[1])
    logs = Path(sys.argv[2])

    # read both corners
    corners = {corner: read_corner(work, corner) for corner in CORNERS}
    for corner, figures in corners.items():
        print(f"flow: {corner} corner, setup {figures['setup_slack']:.3f} ns, "
              f"hold {figures['hold_slack']:.3f} ns, hit path setup "
              f"{figures['hit_setup_slack']:.3f} ns and hold {figures['hit_hold_slack']:.3f} ns")
        if figures["untimed_endpoints"] > 0:
            fail(f"{int(figures['untimed_endpoints'])} endpoints are untimed at the {corner} corner")

    # add up the violations
    drc = route_violations(logs)
    antenna = max(int(figures["antenna_violations"]) for figures in corners.values())
    electrical = max(int(figures["slew_violations"] + figures["capacitance_violations"]
                         + figures["fanout_violations"]) for figures in corners.values())
    print(f"flow: {drc} routing DRC, {antenna} antenna and {electrical} slew, "
          "capacitance or fanout violations")

    # print the figures
    print(f"setup_slack_ns = {min(f['setup_slack'] for f in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(f['hold_slack'] for f in corners.values()):.4f}")
    print(f"violations = {drc + antenna + electrical}")


if __name__ == "__main__":
    main()
