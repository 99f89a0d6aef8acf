#!/usr/bin/env python3
"""trim_sar through the stock OpenROAD flow, with router violations and slack at slow and fast."""
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
SLACK_TCL = ROOT / "flow" / "slack.tcl"
CORNERS = ("slow", "fast")
UNTIMED = 1e20


class FlowError(Exception):
    pass


def run(command, log_path, env=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = Path(log_path).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log_path}:\n" + "\n".join(tail))


def flow_variables(text, names):
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError("flow variables not printed: " + ", ".join(missing))
    return values


def route_violations(metrics_path):
    try:
        metrics = json.loads(Path(metrics_path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"route metrics unreadable: {error}") from error
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"no router violation count in {metrics_path}")
    return count


def read_slack(text):
    figures = {}
    for name in ("setup_slack", "hold_slack", "time_unit"):
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{name} printed {len(found)} times")
        try:
            figures[name] = float(found[0])
        except ValueError as error:
            raise FlowError(f"{name} is not a number: {found[0]}") from error
    if not math.isclose(figures["time_unit"], 1e-9, rel_tol=1e-6):
        raise FlowError(f"time unit {figures['time_unit']} s, not 1 ns")
    for name in ("setup_slack", "hold_slack"):
        if not math.isfinite(figures[name]) or abs(figures[name]) >= UNTIMED:
            raise FlowError(f"{name} is {figures[name]}, so no path was timed")
    return figures["setup_slack"], figures["hold_slack"]


def worst(slacks):
    if not slacks:
        raise FlowError("no corner was timed")
    return min(slacks)


def main():
    if "SIGNOFF_DIR" not in os.environ or "FLOW_HOME" not in os.environ:
        raise FlowError("SIGNOFF_DIR and FLOW_HOME must be set")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Yosys's abc hangs with a long TMPDIR and no terminal, so keep it short.
    env = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-C", str(work), "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2"]

    run(make + ["finish"], work / "flow.log", env)

    names = ["RESULTS_DIR", "LOG_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    printed = subprocess.run(make + ["-s"] + [f"print-{name}" for name in names],
                             capture_output=True, text=True, env=env)
    if printed.returncode != 0:
        raise FlowError("make print- failed: " + printed.stderr[-500:])
    variables = flow_variables(printed.stdout, names)

    violations = route_violations(Path(variables["LOG_DIR"]) / "5_2_route.json")

    # one corner a session, as sign-off times them
    setup, hold = [], []
    for corner in CORNERS:
        libraries = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"{corner} corner has {len(libraries)} Liberty files, expected one")
        corner_env = dict(env, CORNER_LIB=libraries[0], RESULTS_DIR=variables["RESULTS_DIR"],
                          SDC_FILE=str(SDC))
        log_path = work / f"slack_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", str(SLACK_TCL)], log_path, corner_env)
        corner_setup, corner_hold = read_slack(log_path.read_text())
        print(f"{corner}_setup_slack_ns = {corner_setup:.4f}")
        print(f"{corner}_hold_slack_ns = {corner_hold:.4f}")
        setup.append(corner_setup)
        hold.append(corner_hold)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst(setup):.4f}")
    print(f"hold_slack_ns = {worst(hold):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"trim_flow: {error}", file=sys.stderr)
        sys.exit(1)
