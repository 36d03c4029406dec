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


# Levels recorded from a transistor run at tt (tests/cases/block_runs_tt.log)
RECORDED = os.path.join(ROOT, "tests", "cases", "block_runs_tt.log")


def recorded():
    with open(RECORDED) as handle:
        text = handle.read()
    curve = fit.read_curve(text)
    levels = fit.read_levels(text)
    return curve, levels, fit.fit(curve, levels)


def test_recorded_run_gives_the_design_ratios():
    _, _, values = recorded()
    # Cs/Ci and Ch/Ci are 2 and 1 units over 10, within the drawn array's wiring
    assert 0.19 < values["gain"] < 0.21
    assert 0.095 < values["half_gain"] < 0.105
    assert 1.5e-4 < values["injection0"] < 3e-4
    assert abs(values["reset_level"]) < 0.5e-3


def test_recorded_run_statics():
    curve, levels, values = recorded()
    rows = fit.statics(curve, levels, values)
    assert [vin for vin, _, _ in rows] == sorted(run[0] for run in fit.RUNS)
    for vin, level, _ in rows:
        assert level == pytest.approx(vin, abs=2e-3)
    inl, error = fit.static_figures(rows)
    assert inl < 0.1
    assert error < 0.02


def test_recorded_run_without_injection_misses_the_transistors():
    curve, levels, values = recorded()
    values = {**values, "injection0": 0.0, "injection1": 0.0, "injection2": 0.0}
    _, error = fit.static_figures(fit.statics(curve, levels, values))
    # q0 / k of the recorded run, about 0.27 LSB
    assert 0.2 < error < 0.4


def rows_with(deviations):
    """Static rows at the runs' inputs, transistor levels bent by (vin: LSB) and the model's by (vin: LSB)."""
    transistor, model = deviations
    return [(vin, vin + transistor.get(vin, 0.0) * fit.LSB, vin + model.get(vin, 0.0) * fit.LSB)
            for vin, _, _ in fit.RUNS]


@pytest.mark.parametrize("sign", [1, -1])
def test_static_inl_reads_a_bow_with_its_size(sign):
    inl, error = fit.static_figures(rows_with(({0.5: 2.0 * sign, 0.25: 0.5 * sign}, {})))
    assert inl == pytest.approx(2.0)
    # the model stays on the ideal line, so it misses the bent transistor level at 0.25 V
    assert error == pytest.approx(0.5)


def test_static_inl_removes_end_points():
    # offset and gain errors alone leave no INL
    rows = [(vin, 0.01 + 1.02 * vin, 0.01 + 1.02 * vin) for vin, _, _ in fit.RUNS]
    inl, error = fit.static_figures(rows)
    assert inl == pytest.approx(0.0, abs=1e-9)
    assert error == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.3, -0.05), (-0.05, 0.3), (0.05, -0.3)])
def test_model_error_is_the_largest_at_checked_inputs(first, second):
    inl, error = fit.static_figures(rows_with(({}, {0.25: first, 0.75: second, 0.5: 5.0})))
    # 0.5 V is a fit input, so its error is not counted
    assert error == pytest.approx(max(abs(first), abs(second)))
    assert inl == pytest.approx(0.0, abs=1e-9)


def test_run_without_both_decisions_fails():
    with pytest.raises(fit.FitError, match="both"):
        fit.static_level([(0, 0.1), (0, 0.1)])


def test_static_level_of_ideal_steps():
    # k vin and k (vin - vref) at vin = 0.3 V
    assert fit.static_level([(0, 0.06), (1, -0.14), (0, 0.06)]) == pytest.approx(0.3)
    # swapped decisions step the wrong way
    with pytest.raises(fit.FitError, match="no integrator"):
        fit.static_level([(1, 0.06), (0, -0.14)])
