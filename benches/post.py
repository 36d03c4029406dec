"""Figures from fluxtally bench logs."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import (  # noqa: E402
    MeasureError,
    code_error_lsb,
    code_from_bits,
    read_figures,
    require,
    settle_index,
    transition_errors,
    wake_samples,
    wakeup_time,
)
from waveforms import figures as waveform_figures, read_raw  # noqa: E402


def conversion(figures, directory):
    supply, vin, vref = require(figures, "dvdd_v", "vin_v", "vref_v")
    bits = require(figures, *[f"bit{index}_v" for index in range(8)])
    code = code_from_bits(bits, supply)
    result = {"code": code, "code_error_lsb": code_error_lsb(code, vin, vref)}
    # phases, bootstrapped gate, integrator range and decisions, from the saved waveforms
    result.update(waveform_figures(read_raw(os.path.join(directory, "conversion.raw"))))
    return result


def wakeup(figures, text):
    t_enable, first_start, second_start = require(figures, "t_en_us", "t_start1_us", "t_start2_us")
    final_out, final_bias, final_vbp, final_vbn = require(
        figures, "final_out_v", "final_ibias_ua", "final_vbp_v", "final_vbn_v")
    samples = wake_samples(text)
    # a sample after cycle 0 of the first conversion has seen an integration step
    late = [sample[0] for sample in samples if sample[0] >= first_start + 0.25]
    if late:
        raise MeasureError(f"wake-up sample at {late[0]} us falls after cycle 0 at {first_start} us")

    # OTA output and bias lines within 1 mV, bias current within 1%
    times = [sample[0] for sample in samples]
    limits = [(1, final_out, 1e-3), (2, final_bias, 0.01 * abs(final_bias)),
              (3, final_vbp, 1e-3), (4, final_vbn, 1e-3)]
    index = max(settle_index([sample[column] for sample in samples], final, tolerance)
                for column, final, tolerance in limits)
    settled_at = times[index] if index < len(times) else second_start
    delay = wakeup_time(t_enable, [first_start, second_start], settled_at)
    if delay is None:
        raise MeasureError("no conversion starts after the bias and OTA settle")
    return {"settled_us": settled_at - t_enable, "wakeup_us": delay}


def transfer(figures):
    points = []
    for level in ("low", "high"):
        s0, s1, v0 = require(figures, f"{level}_s0_v", f"{level}_s1_v", f"{level}_v0_v")
        points.append({"s0": s0, "s1": s1, "v0": v0})
    offset, gain = transition_errors(*points)
    return {"offset_lsb": offset, "gain_lsb": gain}


def main(argv):
    if len(argv) != 2 or argv[1] not in ("wakeup", "transfer"):
        print("usage: post.py wakeup|transfer (reads $SIGNOFF_DIR/run.log)", file=sys.stderr)
        return 2
    directory = os.environ.get("SIGNOFF_DIR", ".")
    log = os.path.join(directory, "run.log")
    try:
        with open(log, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
        figures = read_figures(text)
        if argv[1] == "wakeup":
            result = wakeup(figures, text)
        else:
            result = transfer(figures)
    except (OSError, MeasureError) as error:
        print(f"post.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
