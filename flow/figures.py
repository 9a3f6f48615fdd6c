#!/usr/bin/env python3
"""Route violations and worst setup and hold slack of the holsi_ctrl flow, from its own reports."""
import json
import re
import sys
from pathlib import Path


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def read_json(path):
    if not path.is_file():
        fail(f"missing {path}")
    return json.loads(path.read_text())


def metric(data, key, path):
    if key not in data:
        fail(f"no {key} in {path}")
    return float(data[key])


def section_slacks(report, title):
    """Slacks under one 'finish report_checks' heading, over every path group and corner."""
    text = report.read_text()
    start = text.find(f"finish {title}\n")
    if start < 0:
        fail(f"no '{title}' in {report}")
    end = text.find("\n=====", start + 1)
    body = text[start:end if end > 0 else len(text)]
    slacks = [float(s) for s in re.findall(r"^\s*(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)", body, re.M)]
    if not slacks:
        fail(f"no slack under '{title}' in {report}")
    return min(slacks)


def main():
    work = Path(sys.argv[1])
    logs = work / "logs/sky130hd/holsi_ctrl/base"
    reports = work / "reports/sky130hd/holsi_ctrl/base"

    # detailed route: the last iteration's count, and the violations listed in its report
    route_json = logs / "5_2_route.json"
    route = metric(read_json(route_json), "detailedroute__route__drc_errors", route_json)
    drc = reports / "5_route_drc.rpt"
    if not drc.is_file():
        fail(f"missing {drc}")
    listed = len(re.findall(r"violation type", drc.read_text(), re.I))
    violations = max(int(route), listed)

    # slack after route, worst of the slow and fast corners
    finish_json = logs / "6_report.json"
    finish = read_json(finish_json)
    setup = metric(finish, "finish__timing__setup__ws", finish_json)
    hold = metric(finish, "finish__timing__hold__ws", finish_json)
    finish_report = reports / "6_finish.rpt"
    if not finish_report.is_file():
        fail(f"missing {finish_report}")
    # the text report rounds to 10 ps; it wins only where it is worse beyond that
    setup = min(setup, section_slacks(finish_report, "report_checks -path_delay max") + 0.005)
    hold = min(hold, section_slacks(finish_report, "report_checks -path_delay min") + 0.005)

    print(f"route_violations = {violations}")
    print(f"setup_wns_ns = {setup:.4f}")
    print(f"hold_wns_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
