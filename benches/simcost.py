"""CPU time of each bench run, read from the ngspice logs under a signoff output folder."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError  # noqa: E402

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$")


def analysis_seconds(text):
    """Sum of the analysis times that a log reports, one per analysis."""
    seconds = []
    for line in text.splitlines():
        if line.startswith("Total analysis time"):
            match = ANALYSIS.match(line)
            if not match:
                raise MeasureError(f"unreadable time line: {line!r}")
            try:
                seconds.append(float(match.group(1)))
            except ValueError as error:
                raise MeasureError(f"unreadable time line: {line!r}") from error
    if not seconds:
        raise MeasureError("the log reports no analysis time")
    return sum(seconds)


def run_logs(folder):
    """A deck run's run.log, or the ngspice logs NAME/NAME.log that a command run leaves."""
    log = os.path.join(folder, "run.log")
    if os.path.isfile(log):
        return [log]
    logs = sorted(os.path.join(folder, name, f"{name}.log") for name in os.listdir(folder)
                  if os.path.isfile(os.path.join(folder, name, f"{name}.log")))
    if not logs:
        raise MeasureError(f"{folder} holds no run.log and no simulation logs")
    return logs


def collect(top):
    """{(configuration, bench): [(run, seconds), ...]} for every run below top/CONFIG/spec."""
    table = {}
    for config in sorted(os.listdir(top)):
        spec = os.path.join(top, config, "spec")
        if not os.path.isdir(spec):
            continue
        # signoff also leaves table.md and values.csv beside the bench folders
        benches = [name for name in sorted(os.listdir(spec)) if os.path.isdir(os.path.join(spec, name))]
        for bench in benches:
            for run in sorted(os.listdir(os.path.join(spec, bench))):
                seconds = 0.0
                for log in run_logs(os.path.join(spec, bench, run)):
                    with open(log, encoding="utf-8", errors="replace") as handle:
                        try:
                            seconds += analysis_seconds(handle.read())
                        except MeasureError as error:
                            raise MeasureError(f"{log}: {error}") from error
                table.setdefault((config, bench), []).append((run, seconds))
    if not table:
        raise MeasureError(f"no bench runs below {top}")
    return table


def main(argv):
    if len(argv) != 2:
        print("usage: simcost.py FOLDER (holds CONFIG/spec/BENCH/RUN)", file=sys.stderr)
        return 2
    try:
        table = collect(argv[1])
    except (OSError, MeasureError) as error:
        print(f"simcost.py: {error}", file=sys.stderr)
        return 1
    print(f"{'folder':22} {'bench':12} {'runs':>4} {'longest run s':>14} {'all runs s':>11}")
    total = 0.0
    for (config, bench), runs in sorted(table.items()):
        longest = max(seconds for _, seconds in runs)
        summed = sum(seconds for _, seconds in runs)
        total += summed
        print(f"{config:22} {bench:12} {len(runs):4d} {longest:14.1f} {summed:11.1f}")
    print(f"total CPU time of the analyses: {total:.0f} s ({total / 60:.1f} min)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
