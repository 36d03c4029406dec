"""Code-density linearity of a sine record."""

import argparse
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

from measure import MeasureError

CODES = 256
SAMPLES = 108816
CONFIDENCE_Z = 1.645
DECIMAL = re.compile(r"[0-9]+")
CSV_HEADER = "code,dnl_lsb,inl_lsb"
CSV_NOTE = "# written by benches/histogram.py"


@dataclass
class Linearity:
    """Transition levels, DNL and INL of one record."""

    counts: np.ndarray
    transitions: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    missing: np.ndarray
    amplitude_lsb: float

    @property
    def samples(self):
        return int(self.counts.sum())

    @property
    def inner_codes(self):
        return np.arange(1, CODES - 1)


def parse_record(text, samples=SAMPLES):
    """Codes of a record that holds one decimal code per line and nothing else."""
    lines = text.splitlines()
    if not lines:
        raise MeasureError("the record is empty")
    codes = np.empty(len(lines), dtype=np.int64)
    for number, line in enumerate(lines, start=1):
        word = line.strip()
        if not DECIMAL.fullmatch(word) or int(word) >= CODES:
            raise MeasureError(f"line {number} is {line!r}, not a code from 0 to {CODES - 1}")
        codes[number - 1] = int(word)
    if len(codes) != samples:
        raise MeasureError(f"the record holds {len(codes)} codes, not {samples}")
    return codes


def read_record(path, samples=SAMPLES):
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path} is not plain text: {error}") from error
    return parse_record(text, samples)


def linearity(codes):
    """DNL and INL by the cumulative histogram of a sine that overdrives both ends.

    Transition k sits at -cos(pi C_k / N) in units of the sine's amplitude, where C_k counts
    the samples below code k. INL is fitted through the end transitions.
    """
    codes = np.asarray(codes)
    if codes.size == 0:
        raise MeasureError("no codes to analyse")
    if codes.min() < 0 or codes.max() >= CODES:
        raise MeasureError(f"codes run from {codes.min()} to {codes.max()}, outside 0 to {CODES - 1}")
    counts = np.bincount(codes, minlength=CODES)

    # Refuse a sine that misses an end code, because its end transitions are then unknown.
    for code in (0, CODES - 1):
        if counts[code] == 0:
            raise MeasureError(f"code {code} has no hits, so the sine does not overdrive that end")

    # Place the transitions from the cumulative counts
    below = np.cumsum(counts)[:-1]
    transitions = -np.cos(np.pi * below / counts.sum())
    span = transitions[-1] - transitions[0]
    if span <= 0:
        raise MeasureError("the first and last transitions coincide")
    lsb = span / (CODES - 2)

    # Fit the end points
    dnl = np.diff(transitions) / lsb - 1.0
    inl = (transitions[:-1] - transitions[0]) / lsb - np.arange(CODES - 2)
    missing = np.flatnonzero(counts[1:-1] == 0) + 1
    return Linearity(counts, transitions, dnl, inl, missing, float(1.0 / lsb))


def random_phase_resolution(samples, amplitude_lsb, z=CONFIDENCE_Z):
    """DNL resolution in LSB of a random-phase sine record (IEEE Std 1241, code density test)."""
    if samples <= 0 or amplitude_lsb <= 0:
        raise MeasureError(f"no resolution for {samples} samples at {amplitude_lsb} LSB")
    return z * np.sqrt(np.pi * amplitude_lsb / samples)


def coherent_resolution(samples, amplitude_lsb):
    """DNL resolution in LSB of a coherently sampled, noiseless sine record.

    The sine fills a code at mid-scale with N / (pi A) samples, fewer than anywhere else.
    Coherent sampling puts every count within 2 of its expectation, so a width is known to
    2 pi A / N of an LSB.
    """
    if samples <= 0 or amplitude_lsb <= 0:
        raise MeasureError(f"no resolution for {samples} samples at {amplitude_lsb} LSB")
    return 2.0 * np.pi * amplitude_lsb / samples


def figures(result):
    return {
        "dnl_lsb": float(np.abs(result.dnl).max()),
        "inl_lsb": float(np.abs(result.inl).max()),
        "missing_codes": int(result.missing.size),
        "amplitude_lsb": result.amplitude_lsb,
        "dnl_resolution_lsb": float(coherent_resolution(result.samples, result.amplitude_lsb)),
        "random_phase_resolution_lsb": float(
            random_phase_resolution(result.samples, result.amplitude_lsb)),
    }


def write_csv(path, result):
    with open(path, "w") as handle:
        handle.write(CSV_NOTE + "\n" + CSV_HEADER + "\n")
        for code, dnl, inl in zip(result.inner_codes, result.dnl, result.inl):
            handle.write(f"{code},{dnl:.5f},{inl:.5f}\n")


def read_csv(path):
    """Codes, DNL and INL of a CSV file that write_csv made."""
    with open(path) as handle:
        lines = [line.strip() for line in handle if not line.startswith("#")]
    if not lines or lines[0] != CSV_HEADER:
        raise MeasureError(f"{path} does not start with {CSV_HEADER}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            code, dnl, inl = int(fields[0]), float(fields[1]), float(fields[2])
        except (ValueError, IndexError) as error:
            raise MeasureError(f"{path}: unreadable row {number}: {line!r}") from error
        if len(fields) != 3 or not (np.isfinite(dnl) and np.isfinite(inl)):
            raise MeasureError(f"{path}: unreadable row {number}: {line!r}")
        rows.append((code, dnl, inl))
    table = np.array(rows, dtype=float).reshape(-1, 3)
    if not np.array_equal(table[:, 0], np.arange(1, CODES - 1)):
        raise MeasureError(f"{path} does not list codes 1 to {CODES - 2} in order")
    return table[:, 0].astype(int), table[:, 1], table[:, 2]


def plot(path, curves):
    """DNL above INL against code, one line per labelled curve."""
    try:
        import matplotlib
    except ImportError as error:
        raise MeasureError("the plot needs matplotlib") from error
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Draw DNL above INL
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for label, code, dnl, inl in curves:
        top.plot(code, dnl, linewidth=0.8, label=label)
        bottom.plot(code, inl, linewidth=0.8, label=label)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.legend(loc="upper right", fontsize="small")
    fig.tight_layout()
    fig.savefig(path, dpi=80, metadata={"Description": CSV_NOTE.lstrip("# ")})
    plt.close(fig)


def analyse(path, samples, csv_path):
    print(f"histogram: reading {path}", file=sys.stderr)
    result = linearity(read_record(path, samples))
    for name, value in figures(result).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    if csv_path:
        write_csv(csv_path, result)
        print(f"histogram: wrote {csv_path}", file=sys.stderr)


def draw(path, csv_paths):
    curves = []
    for csv_path in csv_paths:
        print(f"histogram: reading {csv_path}", file=sys.stderr)
        label = os.path.splitext(os.path.basename(csv_path))[0]
        curves.append((label, *read_csv(csv_path)))
    plot(path, curves)
    print(f"histogram: wrote {path}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("inputs", nargs="+", metavar="FILE",
                        help="record of codes, or CSV files from --csv with --plot")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="expected record length")
    parser.add_argument("--csv", metavar="OUT", help="write DNL and INL per code")
    parser.add_argument("--plot", metavar="PNG", help="draw the CSV files given as inputs")
    args = parser.parse_args(argv)

    # Check the mode's arguments
    if args.plot and (args.csv or args.samples != SAMPLES):
        parser.error("--plot takes CSV files only, without --csv or --samples")
    if not args.plot and len(args.inputs) != 1:
        parser.error("give exactly one record")
    if args.samples <= 0:
        parser.error("--samples must be positive")

    # Analyse one record or draw the CSV files
    try:
        if args.plot:
            draw(args.plot, args.inputs)
        else:
            analyse(args.inputs[0], args.samples, args.csv)
    except (OSError, MeasureError) as error:
        print(f"histogram: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
