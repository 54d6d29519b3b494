#!/usr/bin/env python3

import json
import math
import os
import re
import subprocess
import sys
import tempfile
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
STA_SCRIPT = os.path.join(ROOT, "flow", "sta.tcl")
SDC = os.path.join(ROOT, "flow", "trim_search.sdc")
DESIGN_PATH = os.path.join("sky130hd", "trim_search", "base")
CORNERS = ("slow", "fast")
OPENROAD = os.environ.get("OPENROAD", "openroad")
MAKE = "make"

# A slack this large means that no path was timed.
SLACK_LIMIT_NS = 1000.0


class FlowError(Exception):
    pass


# PARSERS
def route_violations(report_text, metrics_text):
    listed = 0
    for line in report_text.splitlines():
        if line.startswith("violation type:"):
            listed += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"unparsed line in the route DRC report: {line.strip()!r}")
    try:
        counted = json.loads(metrics_text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no violation count in the route metrics: {error}") from error
    if type(counted) is not int:
        raise FlowError(f"route metrics give {counted!r} violations")
    if counted != listed:
        raise FlowError(f"the router counted {counted} violations and its report lists {listed}")
    return listed


def slacks(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"(setup|hold)_slack_ns = (.*)$", line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise FlowError(f"{name}_slack_ns is printed twice")
        try:
            number = float(value)
        except ValueError as error:
            raise FlowError(f"unparsed slack: {line.strip()!r}") from error
        if not math.isfinite(number) or abs(number) >= SLACK_LIMIT_NS:
            raise FlowError(f"{name} slack {value} ns: no path was timed")
        found[name] = number
    for name in ("setup", "hold"):
        if name not in found:
            raise FlowError(f"no {name}_slack_ns line")
    return found


# STEPS
def run(command, folder, log_name, environment=None):
    # A make above this one would hand the flow its own flags and job server.
    if environment is None:
        environment = {name: value for name, value in os.environ.items()
                       if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    log_path = os.path.join(folder, log_name)
    try:
        with open(log_path, "w") as log:
            done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, text=True,
                                  env=environment)
    except OSError as error:
        raise FlowError(f"{command[0]}: {error}") from error
    with open(log_path) as log:
        text = log.read()
    if done.returncode != 0:
        sys.stderr.write("".join(text.splitlines(keepends=True)[-30:]))
        raise FlowError(f"{os.path.basename(command[0])} exited with {done.returncode} (log: {log_path})")
    return text


def read(path):
    try:
        with open(path) as found:
            return found.read()
    except OSError as error:
        raise FlowError(f"{path}: {error}") from error


def flow_make(folder, *targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    return [MAKE, "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={folder}", *targets]


def liberty(folder, corner):
    variable = f"{corner.upper()}_LIB_FILES"
    text = run(flow_make(folder, f"print-{variable}"), folder, f"print_{corner}.log")
    match = re.search(rf"^{variable}: (\S+\.lib)\s*$", text, re.MULTILINE)
    if not match or not os.path.isfile(match.group(1)):
        raise FlowError(f"the flow's {variable} names no Liberty file")
    return match.group(1)


def main(argv):
    if len(argv) > 2:
        sys.stderr.write("usage: flow_bench.py [RUN_FOLDER]\n")
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        folder = tempfile.mkdtemp(prefix="flow_")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    results = os.path.join(folder, "results", DESIGN_PATH)

    try:
        libraries = {corner: liberty(folder, corner) for corner in CORNERS}

        start = time.monotonic()
        run(flow_make(folder, os.path.join(folder, "logs", DESIGN_PATH, "6_report.log")), folder,
            "flow.log")
        minutes = (time.monotonic() - start) / 60

        violations = route_violations(
            read(os.path.join(folder, "reports", DESIGN_PATH, "5_route_drc.rpt")),
            read(os.path.join(folder, "logs", DESIGN_PATH, "5_2_route.json")))

        timing = {}
        for corner in CORNERS:
            environment = dict(os.environ, STA_LIBERTY=libraries[corner], STA_RESULTS=results,
                               TRIM_SEARCH_SDC=SDC)
            command = [OPENROAD, "-exit", "-no_init", "-no_splash", "-threads", "1", STA_SCRIPT]
            timing[corner] = slacks(run(command, folder, f"sta_{corner}.log", environment))
    except FlowError as error:
        sys.stderr.write(f"flow: {error}\n")
        return 1

    print(f"flow: {minutes:.1f} minutes from synthesis to the final report")
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        for name in ("setup", "hold"):
            print(f"{name}_slack_{corner}_ns = {timing[corner][name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
