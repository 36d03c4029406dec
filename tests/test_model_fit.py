"""Fit of the model's parameters from block run logs."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402

VREF = 1.0


def curve_lines(gain=2000.0, offset=-50e-6, compression=0.0):
    points = []
    for index in range(fit.CURVE_POINTS):
        x = -0.5 + index * 0.025
        error = offset - x / gain - compression * x ** 3
        points.append(f"curve {x:.6f} {error:.9e}")
    return "\n".join(points) + "\n"


def settle(curve, target, load):
    """Root of x - load e(x) = target by bisection."""
    low, high = -0.6, 0.6
    for _ in range(80):
        middle = 0.5 * (low + high)
        if middle - load * fit.ota_error(curve, middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def level_lines(curve, gain=0.2, half_gain=0.1, reset=-40e-6, injection=(3e-4, 2e-5, -2e-5)):
    """The front-end run's phase-1 levels from the model's own charge balance."""
    def q(vin):
        x = vin - 0.5
        return injection[0] + injection[1] * x + injection[2] * x * x

    levels = {}
    for vin, start, decisions in fit.RUNS:
        levels[start] = reset
        x = settle(curve, reset - fit.ota_error(curve, reset) + gain * vin - half_gain * VREF + q(vin),
                   1 + gain + half_gain)
        levels[start + 1] = x
        for index, d in enumerate(decisions, 1):
            x = settle(curve, x - fit.ota_error(curve, x) + gain * (vin - d * VREF) + q(vin), 1 + gain)
            levels[start + index + 1] = x
    for cycle in fit.LEVEL_CYCLES:
        levels.setdefault(cycle, 0.0)
    return "".join(f"phase1_level {cycle} {levels[cycle] + fit.VCM:.9f}\n"
                   for cycle in fit.LEVEL_CYCLES)


def fitted(**arguments):
    curve = fit.read_curve(curve_lines())
    return fit.fit(curve, fit.read_levels(level_lines(curve, **arguments)))


def test_known_parameters_come_back():
    values = fitted()
    assert values["gain"] == pytest.approx(0.2, abs=1e-5)
    assert values["half_gain"] == pytest.approx(0.1, abs=1e-5)
    assert values["reset_level"] == pytest.approx(-40e-6, abs=1e-9)
    assert values["injection0"] == pytest.approx(3e-4, abs=2e-7)
    assert values["injection1"] == pytest.approx(2e-5, abs=2e-7)
    assert values["injection2"] == pytest.approx(-2e-5, abs=5e-7)


def test_gain_doubled_and_injection_signs_follow():
    values = fitted(gain=0.4, half_gain=0.2, injection=(-1e-3, -4e-4, 6e-3))
    assert values["gain"] == pytest.approx(0.4, abs=1e-5)
    assert values["half_gain"] == pytest.approx(0.2, abs=1e-5)
    assert values["injection0"] == pytest.approx(-1e-3, abs=2e-7)
    assert values["injection1"] == pytest.approx(-4e-4, abs=2e-7)
    assert values["injection2"] == pytest.approx(6e-3, abs=1e-6)


def test_low_gain_ota_is_taken_out_of_the_steps():
    curve = fit.read_curve(curve_lines(gain=30.0, compression=0.05))
    values = fit.fit(curve, fit.read_levels(level_lines(curve)))
    assert values["gain"] == pytest.approx(0.2, abs=1e-5)
    assert values["injection0"] == pytest.approx(3e-4, abs=1e-6)


def test_parameter_file_lists_values_then_curve():
    curve = fit.read_curve(curve_lines())
    text = fit.parameter_file({"gain": 0.2, "half_gain": 0.1}, curve)
    lines = text.splitlines()
    assert lines[:2] == ["gain 0.2", "half_gain 0.1"]
    assert len(lines) == 2 + fit.CURVE_POINTS
    assert lines[2].startswith("curve -0.5 ")


def test_short_curve_fails():
    text = "\n".join(curve_lines().splitlines()[:-1])
    with pytest.raises(fit.FitError, match="40"):
        fit.read_curve(text)


def test_garbled_curve_fails():
    lines = curve_lines().splitlines()
    lines[3] = "curve -0.425 nan"
    with pytest.raises(fit.FitError):
        fit.read_curve("\n".join(lines))
    lines[3] = "curve -0.425"
    with pytest.raises(fit.FitError):
        fit.read_curve("\n".join(lines))


def test_curve_out_of_order_fails():
    lines = curve_lines().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    with pytest.raises(fit.FitError, match="rise"):
        fit.read_curve("\n".join(lines))


def test_missing_level_fails():
    curve = fit.read_curve(curve_lines())
    lines = level_lines(curve).splitlines()
    del lines[5]
    with pytest.raises(fit.FitError, match="no level"):
        fit.read_levels("\n".join(lines))


def test_failed_measure_sentinel_fails():
    curve = fit.read_curve(curve_lines())
    lines = level_lines(curve).splitlines()
    lines[5] = "phase1_level 8 -1"
    with pytest.raises(fit.FitError, match="out of range"):
        fit.read_levels("\n".join(lines))


def test_repeated_level_fails():
    curve = fit.read_curve(curve_lines())
    lines = level_lines(curve).splitlines()
    lines.append(lines[0])
    with pytest.raises(fit.FitError, match="repeated"):
        fit.read_levels("\n".join(lines))


def test_flat_steps_are_no_integrator():
    curve = fit.read_curve(curve_lines())
    text = "".join(f"phase1_level {cycle} 0.9\n" for cycle in fit.LEVEL_CYCLES)
    with pytest.raises(fit.FitError, match="no integrator"):
        fit.fit(curve, fit.read_levels(text))
