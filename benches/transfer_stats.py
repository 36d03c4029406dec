"""Mean and sigma of the offset and gain errors over the transfer bench's mismatch samples.

Usage: python3 benches/transfer_stats.py RUNS [SAMPLES]

RUNS is the spec folder of a `signoff sim` or `signoff run` that ran the transfer bench with
samples; each CORNER_sample_N folder holds the post script's figures. With SAMPLES given, every
corner must have exactly that many.
"""

import glob
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, read_figures, require  # noqa: E402

FIGURES = ("offset_lsb", "gain_lsb")


def samples(runs):
    """{corner: [(offset, gain), ...]} from the sample folders below runs."""
    found = {}
    for folder in sorted(glob.glob(os.path.join(runs, "transfer", "*_sample_*"))):
        match = re.fullmatch(r"(.+)_sample_(\d+)", os.path.basename(folder))
        with open(os.path.join(folder, "post.log")) as handle:
            values = require(read_figures(handle.read()), *FIGURES)
        found.setdefault(match.group(1), []).append(tuple(values))
    if not found:
        raise MeasureError(f"no transfer samples below {runs}")
    return found


def statistics(values):
    """Mean, sample standard deviation, smallest and largest."""
    if len(values) < 2:
        raise MeasureError("a sigma needs two samples or more")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, min(values), max(values)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        found = samples(argv[1])
        expected = int(argv[2]) if len(argv) == 3 else None
        print("corner    samples  figure       mean     sigma      min      max")
        for corner, pairs in found.items():
            if expected is not None and len(pairs) != expected:
                raise MeasureError(f"{corner} has {len(pairs)} samples, {expected} expected")
            for index, name in enumerate(FIGURES):
                mean, sigma, low, high = statistics([pair[index] for pair in pairs])
                print(f"{corner:9} {len(pairs):7d}  {name:10} {mean:8.3f} {sigma:8.3f} "
                      f"{low:8.3f} {high:8.3f}")
    except (OSError, MeasureError, ValueError) as error:
        print(f"transfer_stats: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
