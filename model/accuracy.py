"""Simulator accuracy record.

Usage: python3 model/accuracy.py RUNS RECORD.rst [CORES]

Runs the statics at every corner at the linearity bench's tolerance and at half of it, finds
four of the model's code transitions at tt, converts 0.1 LSB either side of each on the
transistors at CI's tolerance, and converts the conversion bench's three inputs at CI's
tolerance and at reltol 1e-4. RECORD.rst is written with the commit, also when a run fails,
and the script then exits non-zero.
"""

import glob
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import MeasureError, code_from_bits, read_figures, require  # noqa: E402
from record import commit  # noqa: E402

import bench  # noqa: E402

CONFIG = "signoff/fluxtally.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
STATICS_RELTOL = 5e-5
CONVERSION_RELTOL = 1e-4
BENCH_INPUTS = (0.005, 0.5, 0.99)
TRANSITION_CODES = (20, 90, 160, 230)
LSB = 1.0 / 256


class AccuracyError(RuntimeError):
    """A run that failed or printed no usable result."""


def tight_config(text, cells):
    """The main configuration at reltol 1e-4, with a statics bench at half the statics tolerance."""
    text, count = re.subn(r'^options = "method=gear"$',
                          f'options = "method=gear reltol={CONVERSION_RELTOL}"', text, flags=re.M)
    if count != 1:
        raise AccuracyError(f"{CONFIG} has no single options line to tighten")
    return text + (f'\n[[bench]]\nname = "statics_half"\n'
                   f'command = "python3 model/bench.py statics {STATICS_RELTOL / 2}"\n'
                   f"cell = {cells}\nminutes = 20\n")


def linearity_cells(text):
    match = re.search(r'name = "linearity"\n(?:[^\[]*\n)*?cell = (\[[^\]]*\])', text)
    if not match:
        raise AccuracyError(f"{CONFIG} has no linearity bench with cells")
    return match.group(1)


def sim(config, bench, out, corner, *extra):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", out, *extra]
    print("accuracy: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(out + ".log", "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise AccuracyError(f"{bench} at {corner} failed, see {out}.log")


def statics_figures(out, bench, corner):
    path = os.path.join(out, "spec", bench, corner, "command.log")
    try:
        with open(path) as handle:
            figures = read_figures(handle.read())
        return require(figures, "inl_static_lsb", "model_static_error_lsb")
    except (OSError, MeasureError) as error:
        raise AccuracyError(f"no statics in {path}: {error}") from error


def conversion_codes(out):
    """(vin, code) of every conversion run below out, in rising vin."""
    codes = []
    for log in glob.glob(os.path.join(out, "spec", "conversion", "*", "command.log")):
        with open(log) as handle:
            figures = read_figures(handle.read())
        supply, vin = require(figures, "dvdd_v", "vin_v")
        bits = require(figures, *[f"bit{index}_v" for index in range(8)])
        codes.append((vin, code_from_bits(bits, supply)))
    if not codes:
        raise AccuracyError(f"no conversion runs below {out}")
    return sorted(codes)


def transition(code_at, code, low, high, steps=30):
    """Input at which code_at first gives code, by bisection between low and high."""
    if not code_at(low) < code <= code_at(high):
        raise AccuracyError(f"code {code} is not between {low} and {high} V")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if code_at(middle) >= code:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def write_record(path, rows):
    statics, transitions, bench_inputs, failures = rows
    lines = ["Simulator accuracy", "==================", "",
             "The statics and the whole conversions depend on ngspice's node tolerance. The runs",
             f"below were made by ``make accuracy`` at commit {commit()}, with the drawn blocks",
             "extracted and the others schematic. They are recorded here and are not a CI gate.", ""]
    lines += ["Statics", "-------", "",
              f"Row inl_static and row model_static_error at the linearity bench's reltol of",
              f"{STATICS_RELTOL:g} and at half of it.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", f"     - inl_static at {STATICS_RELTOL:g}",
              f"     - inl_static at {STATICS_RELTOL / 2:g}",
              f"     - model_static_error at {STATICS_RELTOL:g}",
              f"     - model_static_error at {STATICS_RELTOL / 2:g}"]
    for corner, (inl, error), (inl_half, error_half) in statics:
        lines += [f"   * - {corner}", f"     - {inl:.4f} LSB", f"     - {inl_half:.4f} LSB",
                  f"     - {error:.4f} LSB", f"     - {error_half:.4f} LSB"]
    lines += ["", "Codes near the model's transitions", "----------------------------------", "",
              "Whole conversions at tt, at the conversion bench's tolerance, 0.1 LSB below and",
              "above four transitions of the model fitted at tt.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Input (V)", "     - Model code", "     - Transistor code", "     - Difference"]
    for vin, model, transistor in transitions:
        lines += [f"   * - {vin:.6f}", f"     - {model}", f"     - {transistor}",
                  f"     - {transistor - model:+d}"]
    lines += ["", "Conversion bench inputs", "-----------------------", "",
              f"Whole conversions at tt at the conversion bench's tolerance and at reltol "
              f"{CONVERSION_RELTOL:g}.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Input (V)", "     - Code, bench tolerance",
              f"     - Code, reltol {CONVERSION_RELTOL:g}", "     - Difference"]
    for vin, loose, tight in bench_inputs:
        lines += [f"   * - {vin:g}", f"     - {loose}", f"     - {tight}", f"     - {tight - loose:+d}"]
    if failures:
        lines += ["", "Failed runs", "-----------", ""] + [f"- {failure}" for failure in failures]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    runs, record = os.path.abspath(argv[1]), os.path.abspath(argv[2])
    cores = argv[3] if len(argv) == 4 else "8"
    os.makedirs(runs, exist_ok=True)
    failures = []
    statics = []
    transitions = []
    bench_inputs = []
    try:
        with open(os.path.join(ROOT, CONFIG)) as handle:
            text = handle.read()
        tight = os.path.relpath(os.path.join(runs, "accuracy.toml"), ROOT)
        with open(os.path.join(ROOT, tight), "w") as handle:
            handle.write(tight_config(text, linearity_cells(text)))

        # statics at both tolerances
        corners = ",".join(CORNERS)
        loose_statics = os.path.join(runs, "linearity")
        half_statics = os.path.join(runs, "statics_half")
        for config, bench, out in ((CONFIG, "linearity", loose_statics),
                                   (tight, "statics_half", half_statics)):
            try:
                sim(config, bench, out, corners, "-j", cores)
            except AccuracyError as error:
                failures.append(str(error))
        for corner in CORNERS:
            try:
                statics.append((corner, statics_figures(loose_statics, "linearity", corner),
                                statics_figures(half_statics, "statics_half", corner)))
            except AccuracyError as error:
                failures.append(str(error))

        # model transitions at tt
        parameters = os.path.join(loose_statics, "spec", "linearity", "tt",
                                  "model_parameters.txt")
        if not os.path.exists(parameters):
            raise AccuracyError(f"no model parameters at tt ({parameters})")
        codes_path = os.path.join(runs, "model_code.txt")
        inputs = []
        for code in TRANSITION_CODES:
            edge = transition(lambda vin: bench.model_code(parameters, vin, codes_path), code,
                              (code - 2) * LSB, (code + 2) * LSB)
            inputs += [edge - 0.1 * LSB, edge + 0.1 * LSB]
        expected = {vin: bench.model_code(parameters, vin, codes_path) for vin in inputs}

        loose_out = os.path.join(runs, "conversion_loose")
        sim(CONFIG, "conversion", loose_out, "tt", "-j", cores,
            "--at", "vin=" + ",".join(f"{vin:.7f}" for vin in inputs + list(BENCH_INPUTS)))
        loose = dict(conversion_codes(loose_out))
        tight_out = os.path.join(runs, "conversion_tight")
        sim(tight, "conversion", tight_out, "tt", "-j", cores,
            "--at", "vin=" + ",".join(f"{vin:g}" for vin in BENCH_INPUTS))
        tight_codes = dict(conversion_codes(tight_out))

        def nearest(codes, vin):
            key = min(codes, key=lambda other: abs(other - vin))
            if abs(key - vin) > 1e-6:
                raise AccuracyError(f"no conversion at {vin} V")
            return codes[key]

        transitions = [(vin, expected[vin], nearest(loose, vin)) for vin in inputs]
        bench_inputs = [(vin, nearest(loose, vin), nearest(tight_codes, vin)) for vin in BENCH_INPUTS]
    except (AccuracyError, bench.BenchError, MeasureError, OSError, ValueError) as error:
        failures.append(str(error))
    write_record(record, (statics, transitions, bench_inputs, failures))
    print(f"accuracy: wrote {record}")
    for failure in failures:
        print(f"accuracy: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
