"""Controller logic bench in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/ft_controller.sv", "model/ft_model.sv", "benches/ft_logic_tb.sv"]
SUMMARY_START = "ft_logic_tb summary:"
SUMMARY = re.compile(r"ft_logic_tb summary: checks (\d+) failures (\d+) unknown_outputs (\d+)")
COMPILE_SECONDS = 120
RUN_SECONDS = 600


def parse_log(text):
    """Return checks, failures and unknown outputs from the bench's log.

    The summary must appear once, and its counts must agree with the FAIL and UNKNOWN lines.
    """
    lines = text.splitlines()
    summaries = [line.strip() for line in lines if line.startswith(SUMMARY_START)]
    if len(summaries) != 1:
        raise MeasureError(f"the log holds {len(summaries)} summary lines, not 1")
    match = SUMMARY.fullmatch(summaries[0])
    if match is None:
        raise MeasureError(f"unreadable summary: {summaries[0]!r}")
    checks, failures, unknown = (int(group) for group in match.groups())
    if checks == 0:
        raise MeasureError("the bench made no checks")

    # A summary that disagrees with the log means the bench lost count
    failed = sum(line.startswith("FAIL:") for line in lines)
    unknown_lines = sum(line.startswith("UNKNOWN:") for line in lines)
    if failed != failures or unknown_lines != unknown:
        raise MeasureError(f"the summary gives {failures} failures and {unknown} unknown outputs, "
                           f"the log {failed} and {unknown_lines}")
    return checks, failures, unknown


def run_bench(folder, sources=None, run_seconds=RUN_SECONDS):
    """Compile and run the bench in folder; return the parsed counts."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not installed")
    sources = [os.path.join(ROOT, path) for path in SOURCES] if sources is None else sources
    image = os.path.join(folder, "ft_logic_tb.vvp")

    # Compile
    print("logic: compiling " + " ".join(os.path.relpath(path, ROOT) for path in sources), flush=True)
    try:
        built = subprocess.run(["iverilog", "-g2012", "-o", image, *sources], capture_output=True,
                               text=True, timeout=COMPILE_SECONDS)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"iverilog took over {COMPILE_SECONDS} s") from None
    if built.returncode != 0:
        raise MeasureError(f"iverilog failed:\n{built.stdout}{built.stderr}")

    # Run
    print("logic: running the bench", flush=True)
    try:
        result = subprocess.run(["vvp", "-n", image], cwd=folder, capture_output=True, text=True,
                                timeout=run_seconds)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"vvp took over {run_seconds} s") from None
    with open(os.path.join(folder, "ft_logic_tb.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if not line.startswith("  ok:"):
            print(line)
    if result.returncode != 0:
        raise MeasureError(f"vvp exited with {result.returncode}:\n{result.stderr}")
    return parse_log(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", help="working folder (default $SIGNOFF_DIR, else a temporary one)")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            os.makedirs(folder, exist_ok=True)
            counts = run_bench(folder)
        else:
            with tempfile.TemporaryDirectory(prefix="ft_logic_") as scratch:
                counts = run_bench(scratch)
    except MeasureError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    checks, failures, unknown = counts
    print(f"logic: {checks} checks made")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
