"""Model parameters from the block runs of one corner."""

import math

VCM = 0.9
VREF = 1.0
CURVE_POINTS = 41

LSB = VREF / 256

# runs of model/frontend_steps.spice: (vin, first cycle, decisions of the four cycles after cycle 0)
RUNS = ((0.125, 3, (0, 0, 0, 1)), (0.5, 9, (0, 1, 0, 1)), (0.875, 15, (1, 1, 1, 0)),
        (0.0, 21, (0, 0, 0, 1)), (0.25, 27, (0, 0, 1, 0)), (0.375, 33, (0, 1, 0, 0)),
        (0.625, 39, (1, 0, 1, 0)), (0.75, 45, (1, 0, 1, 1)), (1.0, 51, (1, 1, 1, 0)))

# Each run reads its levels in phase 1 of its six cycles.
LEVEL_CYCLES = range(RUNS[0][1], RUNS[-1][1] + 6)

# The model is fitted on the first three runs and checked against the other six. A fit alone
# needs the levels up to the end of the third run.
FIT_RUNS = RUNS[:3]
CHECK_RUNS = RUNS[3:]
FIT_CYCLES = range(FIT_RUNS[0][1], FIT_RUNS[-1][1] + 6)

# Sources of vref and vcm: ideal unless a bench states them, and the sampling capacitor that
# draws their charge (2 units of 47 fF).
SOURCES = {
    "vref_resistance": 0.0,
    "vref_capacitance": 0.0,
    "vcm_resistance": 0.0,
    "vcm_capacitance": 0.0,
    "sampling_capacitance": 94e-15,
}


class FitError(ValueError):
    """Block run output that cannot give a model parameter."""


def _numbers(fields, count, line):
    if len(fields) != count:
        raise FitError(f"garbled line: {line!r}")
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise FitError(f"garbled line: {line!r}") from error
    if not all(math.isfinite(value) for value in values):
        raise FitError(f"value out of range: {line!r}")
    return values


def read_curve(text):
    """OTA output and input error from vcm, in rising output order, from 'curve x e' lines."""
    points = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["curve"]:
            points.append(tuple(_numbers(fields[1:], 2, line)))
    if len(points) != CURVE_POINTS:
        raise FitError(f"expected {CURVE_POINTS} curve points, found {len(points)}")
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise FitError("curve outputs do not rise")
    return points


def read_levels(text, cycles=LEVEL_CYCLES):
    """Integrator output from vcm in phase 1 of each cycle, from "phase1_level cycle volts" lines.

    Every cycle named must be there."""
    levels = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["phase1_level"]:
            cycle, value = _numbers(fields[1:], 2, line)
            if cycle != int(cycle) or int(cycle) in levels:
                raise FitError(f"bad or repeated cycle: {line!r}")
            # A failed measure leaves the sentinel -1 V, far outside the integrator's range.
            if not 0.2 < value < 1.7:
                raise FitError(f"level out of range: {line!r}")
            levels[int(cycle)] = value - VCM
    missing = [cycle for cycle in cycles if cycle not in levels]
    if missing:
        raise FitError(f"no level for cycles {missing}")
    return levels


def ota_error(curve, x):
    """Input error at output x, linear between points and flat beyond, as the model does."""
    if x <= curve[0][0]:
        return curve[0][1]
    for (x0, e0), (x1, e1) in zip(curve, curve[1:]):
        if x <= x1:
            return e0 + (e1 - e0) * (x - x0) / (x1 - x0)
    return curve[-1][1]


def fit(curve, levels):
    """Gain, half-step gain, reset level and injection against vin, as a parameter dict.

    Each transfer obeys x1 - (1 + k) e(x1) = x0 - e(x0) + k (vin - d vref) + q(vin), with e the
    OTA curve. The d = 1 and d = 0 steps at one vin give k, the rest gives q at that vin, and a
    parabola through the three inputs gives q against vin.
    """
    def moved(x0, x1, load):
        return x1 - load * ota_error(curve, x1) - x0 + ota_error(curve, x0)

    def steps(load):
        """Each run's (decision, moved charge) pairs of the four cycles after cycle 0."""
        return [[(d, moved(levels[start + index], levels[start + index + 1], load))
                 for index, d in enumerate(decisions, 1)] for _, start, decisions in FIT_RUNS]

    def mean(values):
        return sum(values) / len(values)

    gain = 0.2
    for _ in range(3):
        gain = mean([(mean([step for d, step in run if not d]) - mean([step for d, step in run if d]))
                     / VREF for run in steps(1 + gain)])
    if not 0.05 < gain < 0.5:
        raise FitError(f"integrator gain {gain:.4f} is no integrator")

    injections = [mean([step - gain * (vin - d * VREF) for d, step in run])
                  for (vin, _, _), run in zip(FIT_RUNS, steps(1 + gain))]

    # parabola through the three inputs, about 0.5 V
    (xa, qa), (xb, qb), (xc, qc) = [(vin - 0.5, q) for (vin, _, _), q in zip(FIT_RUNS, injections)]
    slope_ab = (qb - qa) / (xb - xa)
    slope_bc = (qc - qb) / (xc - xb)
    curvature = (slope_bc - slope_ab) / (xc - xa)
    slope = slope_ab - curvature * (xa + xb)
    constant = qb - slope * xb - curvature * xb * xb

    def injection(vin):
        x = vin - 0.5
        return constant + slope * x + curvature * x * x

    # cycle 0: x1 - (1 + k + h) e(x1) = r - e(r) + k vin - h vref + q(vin)
    reset_level = mean([levels[start] for _, start, _ in FIT_RUNS])
    half_gain = 0.1
    for _ in range(3):
        half_gain = mean([(gain * vin + injection(vin)
                           - moved(reset_level, levels[start + 1], 1 + gain + half_gain)) / VREF
                          for vin, start, _ in FIT_RUNS])
    if not 0.02 < half_gain < 0.3:
        raise FitError(f"half-step gain {half_gain:.4f} is out of range")

    return {
        "gain": gain,
        "half_gain": half_gain,
        "reset_level": reset_level,
        "injection0": constant,
        "injection1": slope,
        "injection2": curvature,
        "comparator_offset": 0.0,
        **SOURCES,
    }


def settle(curve, target, load):
    """Root of x - load e(x) = target on the OTA curve, as the model solves its charge balance."""
    for (low, e_low), (high, e_high) in zip(curve, curve[1:]):
        f_low = low - load * e_low - target
        f_high = high - load * e_high - target
        if f_low <= 0.0 <= f_high:
            return low if f_high == f_low else low - f_low * (high - low) / (f_high - f_low)
    return curve[0][0] if target < curve[0][0] - load * curve[0][1] else curve[-1][0]


def static_level(steps):
    """Equivalent input s0 / (s0 - s1) of one run's (decision, step) pairs, in volts."""
    zeros = [step for d, step in steps if not d]
    ones = [step for d, step in steps if d]
    if not zeros or not ones:
        raise FitError("a run needs steps of both decisions")
    s0 = sum(zeros) / len(zeros)
    s1 = sum(ones) / len(ones)
    if s0 - s1 < 0.05 * VREF:
        raise FitError(f"steps {s0:.4g} and {s1:.4g} V are no integrator")
    return VREF * s0 / (s0 - s1)


def statics(curve, levels, values):
    """Static transfer of the transistor runs against the model's, at every run's input.

    Returns rows of (vin, transistor level, model level) in volts, in rising vin. The model
    steps start from the transistor level before each transfer, so that only one transfer's
    error is compared.
    """
    def injection(vin):
        x = vin - 0.5
        return values["injection0"] + values["injection1"] * x + values["injection2"] * x * x

    rows = []
    for vin, start, decisions in sorted(RUNS):
        measured = []
        modelled = []
        for index, d in enumerate(decisions, 1):
            x0 = levels[start + index]
            x1 = levels[start + index + 1]
            target = x0 - ota_error(curve, x0) + values["gain"] * (vin - d * VREF) + injection(vin)
            measured.append((d, x1 - x0))
            modelled.append((d, settle(curve, target, 1 + values["gain"]) - x0))
        rows.append((vin, static_level(measured), static_level(modelled)))
    return rows


def static_figures(rows):
    """End-point INL of the transistor transfer and the model's largest error at the checked inputs, in LSB."""
    rows = sorted(rows)
    (v_first, l_first, _), (v_last, l_last, _) = rows[0], rows[-1]
    slope = (l_last - l_first) / (v_last - v_first)
    inl = max(abs(level - l_first - slope * (vin - v_first)) for vin, level, _ in rows) / LSB
    checked = {vin for vin, _, _ in CHECK_RUNS}
    errors = [abs(model - level) / LSB for vin, level, model in rows if vin in checked]
    if len(errors) != len(CHECK_RUNS):
        raise FitError("statics lack a checked input")
    return inl, max(errors)


def parameter_file(parameters, curve):
    """The model's parameter file: 'name value' lines, then 'curve x e' lines."""
    lines = [f"{name} {value:.9g}" for name, value in parameters.items()]
    lines += [f"curve {x:.9g} {e:.9g}" for x, e in curve]
    return "\n".join(lines) + "\n"
