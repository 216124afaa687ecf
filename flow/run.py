#!/usr/bin/env python3
"""Runs tm_decoder through the stock OpenROAD flow and prints its routing and timing figures."""

import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STAGE = os.path.join("ihp-sg13g2", "tm_decoder", "base")


class FlowError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing {path}")
    with open(path) as handle:
        return handle.read()


def route_violations(route_metrics):
    """Detailed-route DRC errors plus nets that break the antenna rule, from the route step's metrics."""
    try:
        metrics = json.loads(route_metrics)
        drc = metrics["detailedroute__route__drc_errors"]
        antenna = metrics["detailedroute__antenna__violating__nets"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"route metrics unreadable: {error!r}")
    if not all(isinstance(value, int) and value >= 0 for value in (drc, antenna)):
        raise FlowError(f"route metrics are not counts: {drc!r}, {antenna!r}")
    return drc + antenna


def derate_percent(sdc):
    """The smaller of the early and late derates in the final SDC, in percent."""
    early = re.findall(r"^set_timing_derate\s+-early\s+([0-9.]+)\s*$", sdc, re.M)
    late = re.findall(r"^set_timing_derate\s+-late\s+([0-9.]+)\s*$", sdc, re.M)
    if len(early) != 1 or len(late) != 1:
        raise FlowError(f"expected one early and one late derate, found {early} and {late}")
    return round(min(100 * (1 - float(early[0])), 100 * (float(late[0]) - 1)), 4)


def corner_slacks(report, corners=("slow", "fast")):
    """Worst of setup and hold slack for each corner, in ns."""
    slacks = {}
    for line in report.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) (setup|hold) (-?[0-9]+\.[0-9]+)", line.strip())
        if not match:
            raise FlowError(f"unparsed slack line: {line!r}")
        corner, check, value = match.groups()
        if (corner, check) in slacks:
            raise FlowError(f"{corner} {check} slack given twice")
        slacks[corner, check] = float(value)
    worst = {}
    for corner in corners:
        if (corner, "setup") not in slacks or (corner, "hold") not in slacks:
            raise FlowError(f"no setup and hold slack for the {corner} corner")
        worst[corner] = min(slacks[corner, "setup"], slacks[corner, "hold"])
    return worst


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME", "")
    makefile = os.path.join(flow_home, "Makefile")
    if not flow_home or not os.path.isfile(makefile):
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")

    os.makedirs(work, exist_ok=True)
    command = ["make", "-f", makefile,
               f"DESIGN_CONFIG={os.path.join(ROOT, 'flow', 'config.mk')}",
               f"WORK_HOME={work}",
               f"OPENROAD_EXE={shutil.which('openroad')}",
               f"YOSYS_EXE={shutil.which('yosys')}",
               "NUM_CORES=2"]
    log_path = os.path.join(work, "flow.log")
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        with open(log_path) as log:
            sys.stderr.write("".join(log.readlines()[-30:]))
        raise FlowError(f"the flow stopped with status {result.returncode}, see {log_path}")


def main():
    work = os.path.abspath(sys.argv[1] if len(sys.argv) > 1
                           else os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "flow")))
    try:
        run_flow(work)
        route = read_text(os.path.join(work, "logs", STAGE, "5_2_route.json"))
        sdc = read_text(os.path.join(work, "results", STAGE, "6_final.sdc"))
        slack = read_text(os.path.join(work, "reports", STAGE, "6_corner_slack.rpt"))
        figures = {"route_violations": route_violations(route),
                   "derate_pct": derate_percent(sdc)}
        worst = corner_slacks(slack)
    except FlowError as error:
        sys.exit(f"flow: {error}")
    figures["slack_slow_ns"] = worst["slow"]
    figures["slack_fast_ns"] = worst["fast"]
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
