"""Histogram runs of the model with real vref and vcm sources.

Usage:
  python3 model/sources.py sweep PARAMETERS      INL for a grid of source resistances and decoupling
  python3 model/sources.py run PARAMETERS LOG     the histogram with the datasheet's sources

PARAMETERS is a model parameter file fitted by the linearity bench, with ideal sources. The
datasheet's limits are STATED below: the largest source resistance with its decoupling for
which the sweep keeps the model's INL within 1 LSB at every corner, with margin.
"""

import os
import resource
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
MODEL = os.path.join(ROOT, "build", "model", "ft_histogram")
HISTOGRAM = os.path.join(ROOT, "benches", "histogram.py")

# datasheet limits: (resistance in Ohm, decoupling in F)
STATED = {"vref": (50e3, 10e-12), "vcm": (100e3, 10e-12)}

SWEEP_RESISTANCES = (1e3, 10e3, 30e3, 50e3, 100e3)
SWEEP_CAPACITANCES = (10e-12, 100e-12, 1e-9)


class SourceError(RuntimeError):
    """A model or analysis run that failed."""


def with_sources(text, sources):
    """The parameter file with the named sources set; every replaced line must exist once."""
    lines = text.splitlines()
    for pin, (resistance, capacitance) in sources.items():
        for name, value in ((f"{pin}_resistance", resistance), (f"{pin}_capacitance", capacitance)):
            places = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
            if len(places) != 1:
                raise SourceError(f"parameter file has {len(places)} {name} lines")
            lines[places[0]] = f"{name} {value!r}"
    return "\n".join(lines) + "\n"


def histogram(parameters, sources, folder):
    """DNL, INL and missing codes of one model record with the given sources."""
    os.makedirs(folder, exist_ok=True)
    with open(parameters) as handle:
        text = with_sources(handle.read(), sources)
    path = os.path.join(folder, "parameters.txt")
    with open(path, "w") as handle:
        handle.write(text)
    codes = os.path.join(folder, "codes.txt")
    result = subprocess.run([MODEL, f"+parameters={path}", f"+codes={codes}"],
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "conversions = " not in result.stdout:
        raise SourceError(f"model run failed: {result.stdout[-300:]} {result.stderr[-300:]}")
    result = subprocess.run([sys.executable, HISTOGRAM, codes], capture_output=True, text=True,
                            timeout=300)
    if result.returncode != 0:
        raise SourceError(f"histogram analysis failed: {result.stderr[-300:]}")
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name.strip()] = float(value)
    if not {"dnl_lsb", "inl_lsb", "missing_codes"} <= figures.keys():
        raise SourceError(f"histogram printed no figures: {result.stdout[-300:]}")
    return figures


def sweep(parameters, folder):
    print("pin   resistance  decoupling  dnl_lsb  inl_lsb  missing")
    for pin in STATED:
        for capacitance in SWEEP_CAPACITANCES:
            for resistance in SWEEP_RESISTANCES:
                figures = histogram(parameters, {pin: (resistance, capacitance)},
                                    os.path.join(folder, f"{pin}_{resistance:g}_{capacitance:g}"))
                print(f"{pin:5} {resistance / 1e3:7.0f} k  {capacitance * 1e12:7.0f} p"
                      f"  {figures['dnl_lsb']:7.3f}  {figures['inl_lsb']:7.3f}"
                      f"  {int(figures['missing_codes']):7d}", flush=True)


def run(parameters, log):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = histogram(parameters, STATED, os.path.splitext(os.path.abspath(log))[0])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["model_cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    text = "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())
    with open(log, "w") as handle:
        handle.write(text)
    print(text, end="")


def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "sweep":
            sweep(argv[2], os.path.join(ROOT, "build", "sources"))
        elif len(argv) == 4 and argv[1] == "run":
            run(argv[2], argv[3])
        else:
            print(__doc__.strip(), file=sys.stderr)
            return 2
    except (SourceError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"sources: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
