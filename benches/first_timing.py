#!/usr/bin/env python3
"""first against phi1 with the routed controller."""

import os
import subprocess
import sys

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, BENCHES)
sys.path.insert(0, os.path.join(ROOT, "flow"))

from flow import FlowError, edges, liberty, run_flow, run_timing  # noqa: E402
from measure import MeasureError, read_figures, require  # noqa: E402

TEMPLATE = os.path.join(BENCHES, "first_timing.sp")

# Liberty that matches each signoff corner in process, supply and temperature
LIBERTY = {"tt": "tt_025C_1v80", "ss_cold": "ss_n40C_1v60", "ff_hot": "ff_100C_1v95"}

# ngspice settings of signoff's own deck runs
SPICEINIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue", "set num_threads=1"]

# Liberty slews run from 20% to 80%, which is 60% of a straight ramp
SLEW_SHARE = 0.6


def parameters(found):
    """The deck's edge .param line from OpenSTA's edges, times in ns."""
    for name in ("first_rise", "first_fall", "clk_core_rise"):
        if name not in found:
            raise MeasureError(f"no {name} edge from OpenSTA")
    first_rise, first_rise_slew = found["first_rise"]
    first_fall, first_fall_slew = found["first_fall"]
    core_rise, core_slew = found["clk_core_rise"]
    values = [
        ("first_rise", first_rise), ("first_fall", first_fall),
        ("first_rise_ramp", first_rise_slew / SLEW_SHARE), ("first_fall_ramp", first_fall_slew / SLEW_SHARE),
        ("core_rise", core_rise), ("core_ramp", core_slew / SLEW_SHARE),
    ]
    return ".param " + " ".join(f"{name}={value:.6g}n" for name, value in values)


def deck(template, header, netlist, edge_line):
    """The run deck: signoff's header and cells, the template's own supply line dropped, its edges set."""
    lines = template.splitlines()
    supply = [index for index, line in enumerate(lines) if line.startswith(".param vdd=")]
    edge = [index for index, line in enumerate(lines) if line.startswith(".param first_rise=")]
    if not lines or len(supply) != 1 or len(edge) != 1:
        raise MeasureError("the deck template needs one supply and one edge .param line")
    body = [edge_line if index == edge[0] else line.replace("$ROOT", ROOT)
            for index, line in enumerate(lines) if index not in (0, supply[0])]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def margins(figures):
    """(rising, falling, worst) margin in ns: phi1 rising after each edge of first, less that edge."""
    first_rise, phi1_rise, first_fall, phi1_fall = require(
        figures, "first_rise_at_ns", "phi1_after_rise_ns", "first_fall_at_ns", "phi1_after_fall_ns")
    rising = phi1_rise - first_rise
    falling = phi1_fall - first_fall
    return rising, falling, min(rising, falling)


def main():
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        work = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"first_timing runs under signoff, and {error.args[0]} is not set", file=sys.stderr)
        return 1
    if corner not in LIBERTY:
        print(f"no Liberty file for corner {corner}", file=sys.stderr)
        return 1

    try:
        # route the controller and time it at this corner
        results = run_flow(work)
        print(f"timing at {LIBERTY[corner]}", flush=True)
        found = edges(run_timing(results, liberty(LIBERTY[corner]), os.path.join(work, "timing.log")))
        for name, (arrival, slew) in found.items():
            print(f"{name}_ns = {arrival:.4f}")
            print(f"{name}_slew_ns = {slew:.4f}")

        # simulate ft_phases with those edges
        with open(TEMPLATE) as handle:
            text = deck(handle.read(), header, netlist, parameters(found))
        path = os.path.join(work, "first_timing.sp")
        with open(path, "w") as handle:
            handle.write(text)
        with open(os.path.join(work, ".spiceinit"), "w") as handle:
            handle.write("\n".join(SPICEINIT) + "\n")
        print("simulating ft_phases", flush=True)
        result = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True, timeout=1200)
        with open(os.path.join(work, "first_timing.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasureError(f"ngspice failed with exit {result.returncode}, see first_timing.log")
        rising, falling, worst = margins(read_figures(result.stdout))
    except (FlowError, MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"first_timing failed: {error}", file=sys.stderr)
        return 1

    print(f"margin_rise_ns = {rising:.4f}")
    print(f"margin_fall_ns = {falling:.4f}")
    print(f"margin_ns = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
