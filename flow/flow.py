#!/usr/bin/env python3
"""ft_controller through the stock OpenROAD flow."""

import math
import os
import re
import shutil
import subprocess
import sys

FLOW = os.path.dirname(os.path.abspath(__file__))
CONFIG = os.path.join(FLOW, "config.mk")
SDC = os.path.join(FLOW, "ft_controller.sdc")
TIMING = os.path.join(FLOW, "timing.tcl")
TOOLS = ["make", "yosys", "openroad", "sta", "klayout"]

# Liberty of each corner that the flow repairs and that its figures are judged at
CORNERS = {"slow": "ss_n40C_1v60", "fast": "ff_100C_1v95"}

ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
EDGE = re.compile(r"^(first rise|first fall|clk_core rise) arrival (max|min) (\S+) slew (\S+)\s*$")


class FlowError(Exception):
    pass


def number(text, line):
    try:
        value = float(text)
    except ValueError as error:
        raise FlowError(f"unreadable number in {line!r}") from error
    if not math.isfinite(value):
        raise FlowError(f"no finite number in {line!r}")
    return value


def route_violations(text):
    """Violations left after the last detailed-route iteration of a route log."""
    count = None
    for line in text.splitlines():
        if "Number of violations" not in line:
            continue
        match = ROUTE_VIOLATIONS.search(line)
        if not match:
            raise FlowError(f"unreadable violation count: {line!r}")
        try:
            count = int(match.group(1))
        except ValueError as error:
            raise FlowError(f"unreadable violation count: {line!r}") from error
    if count is None:
        raise FlowError("the route log reports no violation count")
    return count


def worst_slacks(text):
    """(setup, hold) worst slack in ns from one OpenSTA log."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = WORST_SLACK.match(line)
        if not match:
            raise FlowError(f"unreadable slack line: {line!r}")
        kind = match.group(1)
        if kind in slacks:
            raise FlowError(f"two {kind} slack lines in one log")
        slacks[kind] = number(match.group(2), line)
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"the timing log reports no worst {kind} slack")
    return slacks["max"], slacks["min"]


def edges(text):
    """{edge: (arrival ns, 20-80% slew ns)} of first and clk_core from one OpenSTA log."""
    found = {}
    for line in text.splitlines():
        if not re.match(r"^(first|clk_core) (rise|fall) arrival", line):
            continue
        match = EDGE.match(line)
        if not match:
            raise FlowError(f"unreadable edge line: {line!r}")
        name = match.group(1).replace(" ", "_")
        arrival = number(match.group(3), line)
        slew = number(match.group(4), line)
        if slew <= 0:
            raise FlowError(f"edge without slew: {line!r}")
        found[name] = (arrival, slew)
    for name in ("first_rise", "first_fall", "clk_core_rise"):
        if name not in found:
            raise FlowError(f"the timing log reports no {name.replace('_', ' ')} edge")
    return found


def liberty(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FlowError("PDK_ROOT is not set")
    path = os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib", f"sky130_fd_sc_hd__{corner}.lib")
    if not os.path.isfile(path):
        raise FlowError(f"no Liberty file {path}")
    return path


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError("missing tools: " + " ".join(missing))
    if not os.path.isdir(os.environ.get("FLOW_HOME", "")):
        raise FlowError("FLOW_HOME does not name the OpenROAD flow folder")


def tail(path, lines=30):
    with open(path, errors="replace") as handle:
        return "".join(handle.readlines()[-lines:])


def run_flow(work):
    """Synthesise, place and route into work/orfs and return the results folder."""
    check_tools()
    home = os.path.join(os.path.abspath(work), "orfs")

    # Start from an empty folder, because make would take earlier results as up to date.
    shutil.rmtree(home, ignore_errors=True)
    os.makedirs(home)

    log = os.path.join(home, "flow.log")
    print(f"running the flow in {home}", flush=True)
    # One thread: the router's second thread cost more CPU time than it saved on this small
    # block, and sign-off runs other benches beside it.
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={home}",
               "NUM_CORES=1", "finish"]
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"the flow failed, exit {result.returncode}; end of {log}:\n{tail(log)}")

    results = os.path.join(home, "results", "sky130hd", "ft_controller", "base")
    for name in ("6_final.v", "6_final.spef", "6_final.odb"):
        if not os.path.isfile(os.path.join(results, name)):
            raise FlowError(f"the flow wrote no {name}")
    return results


def run_timing(results, library, log):
    """OpenSTA on the routed netlist and its parasitics at one Liberty file; returns the log text."""
    environment = dict(os.environ, FT_LIBERTY=library, FT_RESULTS=results, FT_SDC_FILE=SDC)
    with open(log, "w") as handle:
        result = subprocess.run(["sta", "-no_init", "-exit", TIMING], stdout=handle, stderr=subprocess.STDOUT,
                                env=environment, timeout=600)
    with open(log, errors="replace") as handle:
        text = handle.read()
    if result.returncode != 0:
        raise FlowError(f"OpenSTA failed, exit {result.returncode}; end of {log}:\n{tail(log)}")
    return text


def figures(violations, slacks):
    """Printed figures from the violation count and {corner: (setup, hold)}, worst over the corners."""
    if not slacks:
        raise FlowError("no corner was timed")
    lines = [f"route_violations = {violations}"]
    for name, (setup, hold) in slacks.items():
        lines.append(f"setup_slack_{name}_ns = {setup:.4f}")
        lines.append(f"hold_slack_{name}_ns = {hold:.4f}")
    lines.append(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.4f}")
    lines.append(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.4f}")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: flow.py WORK_FOLDER", file=sys.stderr)
        return 2
    work = os.path.abspath(argv[1])
    try:
        results = run_flow(work)

        # count what detailed routing left
        route_log = os.path.join(work, "orfs", "logs", "sky130hd", "ft_controller", "base", "5_2_route.log")
        if not os.path.isfile(route_log):
            raise FlowError(f"no route log {route_log}")
        with open(route_log, errors="replace") as handle:
            violations = route_violations(handle.read())

        # time the routed netlist at each corner
        slacks = {}
        for name, corner in CORNERS.items():
            print(f"timing at {corner}", flush=True)
            text = run_timing(results, liberty(corner), os.path.join(work, f"timing_{name}.log"))
            slacks[name] = worst_slacks(text)
        lines = figures(violations, slacks)
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow check failed: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
