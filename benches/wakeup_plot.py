"""Wake-up of the bias and OTA from the wake-up bench's samples.

Usage: python3 benches/wakeup_plot.py RUN_LOG PNG

RUN_LOG is the run.log of `signoff sim signoff/fluxtally.toml wakeup`, whose wake_sample lines
hold time (us), OTA output (V), ibias (uA), vbp (V) and vbn (V) once per wake-up cycle.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, read_figures, require, wake_samples  # noqa: E402


def plot(text, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = wake_samples(text)
    t_enable, t_start = require(read_figures(text), "t_en_us", "t_start1_us")
    times = [row[0] - t_enable for row in rows]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(times, [row[1] for row in rows], "o-", label="OTA out (reset level)")
    top.plot(times, [row[3] for row in rows], "s-", label="vbp")
    top.plot(times, [row[4] for row in rows], "^-", label="vbn")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize="small")
    bottom.plot(times, [row[2] for row in rows], "o-")
    bottom.set_ylabel("ibias (uA)")
    for axis in (top, bottom):
        axis.axvline(t_start - t_enable, color="grey", linestyle=":")
    bottom.set_xlabel("time from en (us); dotted: first conversion starts")
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            plot(handle.read(), argv[2])
    except (OSError, MeasureError) as error:
        print(f"wakeup_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
