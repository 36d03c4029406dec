"""Measurements on fluxtally bench output."""

import math
import re

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class MeasureError(ValueError):
    """A bench output that cannot give a figure."""


def read_figures(text):
    """Return every 'name = number' line of a bench log as a dict of floats."""
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    return figures


def require(figures, *names):
    """Return the named figures, failing on any that is missing or not finite."""
    values = []
    for name in names:
        if name not in figures:
            raise MeasureError(f"bench printed no {name}")
        value = figures[name]
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        values.append(value)
    return values


def wake_samples(text):
    """The wake-up bench's 'wake_sample' lines as lists of five numbers, at least three of them."""
    samples = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["wake_sample"]:
            if len(fields) != 6:
                raise MeasureError(f"garbled sample line: {line!r}")
            try:
                samples.append([float(field) for field in fields[1:]])
            except ValueError as error:
                raise MeasureError(f"garbled sample line: {line!r}") from error
    if len(samples) < 3:
        raise MeasureError(f"only {len(samples)} wake-up samples")
    return samples


def logic_level(voltage, supply):
    """Read one logic output, failing when it sits between the 20% and 80% levels."""
    if voltage < 0.2 * supply:
        return 0
    if voltage > 0.8 * supply:
        return 1
    raise MeasureError(f"logic output at {voltage:.3f} V of {supply:.3f} V is neither 0 nor 1")


def code_from_bits(bits, supply):
    """Assemble a code from its bit voltages, least significant bit first."""
    if len(bits) != 8:
        raise MeasureError(f"expected 8 code bits, got {len(bits)}")
    return sum(logic_level(voltage, supply) << index for index, voltage in enumerate(bits))


def ideal_code(vin, vref):
    """round(256 vin / vref), halves rounded up, clipped to 0..255."""
    if vref <= 0:
        raise MeasureError(f"reference of {vref} V")
    return min(255, max(0, math.floor(256.0 * vin / vref + 0.5)))


def code_error_lsb(code, vin, vref):
    """Code minus the ideal code."""
    return code - ideal_code(vin, vref)


def settle_index(samples, final, tolerance):
    """Index of the first sample after which every sample stays within tolerance of final."""
    if not samples:
        raise MeasureError("no samples to settle")
    index = len(samples)
    for position in range(len(samples) - 1, -1, -1):
        if abs(samples[position] - final) > tolerance:
            break
        index = position
    return index


def wakeup_time(t_enable, starts, settled_at):
    """Time from enable to the first conversion start at or after settling.

    A conversion that starts before the bias and the OTA have settled does not count.
    Returns None when no listed start qualifies.
    """
    for start in sorted(starts):
        if start >= settled_at and start >= t_enable:
            return start - t_enable
    return None


def transition_errors(low, high, codes=256):
    """Offset and gain error in LSB from the integrator steps at the two test inputs.

    low and high are dicts with the integrator step with d = 0 (s0) and d = 1 (s1), and the
    output after cycle 0 relative to the comparator threshold (v0), taken at 0.5 LSB and
    254.5 LSB. The continuous code is c = ((codes - 1) s0 + v0) / (s0 - s1), and a transition
    k to k + 1 sits where c = k, so the errors follow from c at the two inputs.
    """
    def continuous_code(point):
        s0, s1, v0 = point["s0"], point["s1"], point["v0"]
        if s0 - s1 <= 0:
            raise MeasureError(f"reference step s0 - s1 = {s0 - s1} is not positive")
        return ((codes - 1) * s0 + v0) / (s0 - s1)

    c_low = continuous_code(low)
    c_high = continuous_code(high)
    offset = -c_low
    gain = -(c_high - (codes - 2)) - offset
    return offset, gain
