"""Linearity and whole-conversion benches with the real-number model."""

import os
import re
import resource
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import fit  # noqa: E402
import post  # noqa: E402
from measure import MeasureError, read_figures, require  # noqa: E402

MODEL = os.path.join(ROOT, "build", "model", "ft_histogram")
COSIM = os.path.join(ROOT, "build", "cosim", "ft_controller")
# the settings of signoff's own deck runs, and the configuration's init lines
SPICEINIT = ("set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set num_threads=1\nset xtrtol=7\n")


class BenchError(RuntimeError):
    """A run that failed or printed no usable result."""


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return [os.environ[name] for name in names]


def deck_lines(path):
    """A project deck's lines with its project includes inlined and $ROOT filled in."""
    lines = []
    with open(path) as handle:
        for line in handle.read().splitlines():
            line = line.replace("$ROOT", ROOT)
            fields = line.split()
            if fields[:1] == [".include"] and fields[1].startswith(ROOT + "/"):
                lines += deck_lines(fields[1])
            else:
                lines.append(line)
    return lines


def deck_body(path, folder):
    """A deck below its title, with the supply parameters left to the header.

    ngspice lowercases the d_cosim path, so the controller image is copied into the run
    folder and named there.
    """
    body = []
    for line in deck_lines(path)[1:]:
        if line.startswith(".param"):
            line = re.sub(r"\b(vdd|dvdd)=\S+", "", line)
            if line.split() == [".param"]:
                continue
        if COSIM in line:
            shutil.copy(COSIM, os.path.join(folder, "ft_controller_cosim"))
            line = line.replace(COSIM, "./ft_controller_cosim")
        body.append(line)
    return "\n".join(body) + "\n"


def simulate(name, source, directory, header, netlist, changes=()):
    """Run one block deck at this corner and return its log.

    changes are (line pattern, replacement) pairs, each of which must match one line."""
    folder = os.path.join(directory, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    body = deck_body(source, folder)
    for pattern, replacement in changes:
        body, count = re.subn(pattern, replacement, body, flags=re.M)
        if count != 1:
            raise BenchError(f"{source} has no single line {pattern!r} to change")
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"fluxtally model run {name}\n.include {header}\n.include {netlist}\n")
        handle.write(body)
    print(f"model: running {name}", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            timeout=1800)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*Error\b|simulation\(s\) aborted", log, re.M):
        raise BenchError(f"ngspice failed on {name}, see {folder}/{name}.log")
    return log


def parameters(directory, header, netlist, reltol=None, statics=True):
    """Fit the model to this corner's OTA curve and front-end steps, print the statics unless
    told not to, and return the parameter file's path.

    Without the statics the front-end run stops after the three runs that the fit uses."""
    curve = fit.read_curve(simulate("ota_curve", os.path.join(HERE, "ota_curve.spice"),
                                    directory, header, netlist))
    changes = []
    if reltol is not None:
        changes.append((r"^option reltol=\S+$", f"option reltol={reltol}"))
    if not statics:
        last = fit.FIT_CYCLES[-1]
        changes += [(r"^tran 5n \S+$", f"tran 5n {(250 * last + 100) / 1000:g}u"),
                    (r"^while cycle <= \d+$", f"while cycle <= {last}")]
    text = simulate("frontend_steps", os.path.join(HERE, "frontend_steps.spice"), directory,
                    header, netlist, changes)
    levels = fit.read_levels(text, fit.LEVEL_CYCLES if statics else fit.FIT_CYCLES)
    values = fit.fit(curve, levels)
    path = os.path.join(directory, "model_parameters.txt")
    with open(path, "w") as handle:
        handle.write(fit.parameter_file(values, curve))
    for name, value in values.items():
        print(f"model_{name} = {value:.6g}")
    if not statics:
        return path

    rows = fit.statics(curve, levels, values)
    for vin, level, model in rows:
        print(f"model: static vin {vin:.3f} V, transistors {level:.6f} V, model {model:.6f} V,"
              f" error {(model - level) / fit.LSB:+.4f} LSB", file=sys.stderr)
    inl, error = fit.static_figures(rows)
    print(f"inl_static_lsb = {inl:.6g}")
    print(f"model_static_error_lsb = {error:.6g}")
    return path


def run_model(parameter_path, codes_path, *arguments):
    """Convert with the model and return its codes."""
    if not os.access(MODEL, os.X_OK):
        raise BenchError(f"no model image {MODEL}: run make model")
    command = [MODEL, f"+parameters={parameter_path}", f"+codes={codes_path}", *arguments]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "conversions = " not in result.stdout:
        raise BenchError(f"model run failed: {result.stdout[-500:]} {result.stderr[-500:]}")
    with open(codes_path) as handle:
        return [int(line) for line in handle.read().split()]


def linearity(directory, header, netlist):
    parameter_path = parameters(directory, header, netlist)
    codes = os.path.join(directory, "codes.txt")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_model(parameter_path, codes)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"model_cpu_s = {seconds:.2f}")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "histogram.py"), codes,
                             "--csv", os.path.join(directory, "linearity.csv")],
                            capture_output=True, text=True, timeout=300)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise BenchError("histogram analysis failed")
    print(result.stdout, end="")


def input_voltage():
    """The conversion's input, from signoff's parameter for this run."""
    text = os.environ.get("SIGNOFF_VIN")
    if text is None:
        raise BenchError("SIGNOFF_VIN unset: the conversion bench runs at a given vin")
    return float(text)


def model_code(parameter_path, vin, codes_path):
    """The model's code for one conversion of a steady vin."""
    codes = run_model(parameter_path, codes_path, "+samples=1", "+amplitude=0", f"+middle={vin!r}")
    if len(codes) != 1:
        raise BenchError(f"model gave {len(codes)} codes for one conversion at {vin} V")
    return codes[0]


def conversion(directory, header, netlist):
    """One whole-circuit conversion at this run's vin, and the model's code for the same input."""
    vin = input_voltage()
    log = simulate("conversion", os.path.join(ROOT, "benches", "conversion.sp"), directory,
                   header, netlist, [(r"^(\.param\b.*\bvin=)\S+", rf"\g<1>{vin!r}")])
    figures = read_figures(log)
    (measured,) = require(figures, "vin_v")
    if abs(measured - vin) > 1e-6:
        raise BenchError(f"transistor conversion ran at {measured} V, not {vin} V")
    result = post.conversion(figures, os.path.join(directory, "conversion"))
    for name, value in {**figures, **result}.items():
        print(f"{name} = {value}")

    # model at this corner's fit, same input
    parameter_path = parameters(directory, header, netlist, statics=False)
    model = model_code(parameter_path, vin, os.path.join(directory, "codes.txt"))
    print(f"model_code = {model}")
    print(f"transistor_code = {result['code']}")
    print(f"code_difference_lsb = {model - result['code']}")


def main(argv):
    statics = len(argv) == 3 and argv[1] == "statics"
    if not statics and (len(argv) != 2 or argv[1] not in ("linearity", "conversion")):
        print("usage: bench.py linearity|conversion|statics RELTOL (run by signoff)", file=sys.stderr)
        return 2
    try:
        directory, header, netlist = environment()
        if statics:
            parameters(directory, header, netlist, float(argv[2]))
        else:
            (linearity if argv[1] == "linearity" else conversion)(directory, header, netlist)
    except (BenchError, fit.FitError, MeasureError, OSError, ValueError,
            subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
