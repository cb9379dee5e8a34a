#!/usr/bin/env python3
"""Runs flow/run.sh and prints its violations and the slack at each corner from the flow's reports."""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ctrl_netlist  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = "sky130hd/reith_ctrl/base"
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"missing report {path.name}")
    return path.read_text()


def last_count(text, pattern, where):
    """The last integer that pattern captures in text; the report must hold at least one."""
    found = re.findall(pattern, text, re.M)
    if not found:
        raise ReportError(f"no line '{pattern}' in {where}")
    return int(found[-1])


def figures(work):
    reports = work / "reports" / RUN
    logs = work / "logs" / RUN
    route_log = read(logs / "5_2_route.log")
    finish = read(reports / "6_finish.rpt")
    values = {}

    # routing and DRC
    values["route_drc"] = last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "5_2_route.log")
    if read(reports / "5_route_drc.rpt").strip() and values["route_drc"] == 0:
        raise ReportError("5_route_drc.rpt lists violations that the route log does not count")
    drc_count = read(reports / "6_drc_count.rpt").split()
    if len(drc_count) != 1 or not drc_count[0].isdigit():
        raise ReportError(f"6_drc_count.rpt holds {drc_count!r}, not one count")
    values["klayout_drc"] = int(drc_count[0])

    # antennas after the detailed route
    values["antenna_nets"] = last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "5_2_route.log")
    values["antenna_pins"] = last_count(route_log, r"\[INFO ANT-0001\] Found (\d+) pin violations\.", "5_2_route.log")

    # slew, capacitance and fanout of the final design
    values["electrical"] = sum(
        last_count(finish, rf"^max {kind} violation count (\d+)$", "6_finish.rpt") for kind in ("slew", "cap", "fanout")
    )
    values["violations"] = sum(values[key] for key in ("route_drc", "klayout_drc", "antenna_nets", "antenna_pins", "electrical"))

    # setup and hold at each corner
    corners = read(reports / "6_corners.rpt")
    for corner in CORNERS:
        match = re.search(rf"^corner {corner} setup_ns (-?[\d.]+) hold_ns (-?[\d.]+)$", corners, re.M)
        if not match:
            raise ReportError(f"no {corner} corner in 6_corners.rpt")
        setup, hold = float(match.group(1)), float(match.group(2))
        values[f"{corner}_setup_ns"] = setup
        values[f"{corner}_hold_ns"] = hold
        values[f"{corner}_slack_ns"] = min(setup, hold)
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", action="store_true", help="read the last run in build/flow instead of running the flow")
    args = parser.parse_args()
    work = ROOT / "build" / "flow"

    start = time.monotonic()
    if not args.reuse and subprocess.run([str(ROOT / "flow" / "run.sh")], check=False).returncode != 0:
        print("ctrl_flow: the flow failed", file=sys.stderr)
        return 1
    seconds = time.monotonic() - start

    try:
        values = figures(work)
        final_v = work / "results" / RUN / "6_final.v"
        fresh = ctrl_netlist.write_spice(final_v)
        committed = (ROOT / "ip" / "reith_ctrl.spice").read_text()
        cells = len(re.findall(r"^X", fresh, re.M))
    except (ReportError, ctrl_netlist.NetlistError, OSError) as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1

    (work / "reith_ctrl.spice").write_text(fresh)
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cells = {cells}")
    print(f"netlist_stale = {0 if fresh == committed else 1}")
    if not args.reuse:
        print(f"flow_seconds = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
