"""Known answers of the real-number model under the controller (Verilator image)."""

import math
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "model", "ft_histogram")
LSB = 1.0 / 256


def convert(tmp_path, vin, parameters=None):
    if not os.access(MODEL, os.X_OK):
        pytest.fail(f"no model image {MODEL}: run make model")
    codes = tmp_path / "codes.txt"
    command = [MODEL, f"+codes={codes}", "+samples=1", "+amplitude=0", f"+middle={vin!r}"]
    if parameters is not None:
        path = tmp_path / "parameters.txt"
        path.write_text(parameters)
        command.append(f"+parameters={path}")
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return int(codes.read_text().split()[0])


IDEAL = {"gain": 0.2, "half_gain": 0.1, "reset_level": 0.0, "injection0": 0.0, "injection1": 0.0,
         "injection2": 0.0, "comparator_offset": 0.0, "vref_resistance": 0.0,
         "vref_capacitance": 0.0, "vcm_resistance": 0.0, "vcm_capacitance": 0.0,
         "sampling_capacitance": 94e-15}
FLAT_CURVE = "".join(f"curve {-1.0 + index * 0.05!r} 0.0\n" for index in range(41))


def parameter_text(curve=FLAT_CURVE, **changes):
    """A whole parameter file: the ideal core with the named changes."""
    values = {**IDEAL, **changes}
    return "".join(f"{name} {value!r}\n" for name, value in values.items()) + curve


def ideal(vin):
    return min(255, max(0, math.ceil(256 * vin - 0.5)))


@pytest.mark.parametrize("lsb", [0.1, 0.49, 0.51, 1.3, 77.6, 128.2, 200.9, 254.4, 254.6, 256.5])
def test_ideal_core_gives_ideal_code(tmp_path, lsb):
    assert convert(tmp_path, lsb * LSB) == ideal(lsb * LSB)


@pytest.mark.parametrize("shift", [2, -2])
def test_injected_step_shifts_code_by_its_input_equivalent(tmp_path, shift):
    # 0.2 * 2 LSB per cycle is an input offset of 2 LSB, with its sign
    parameters = parameter_text(injection0=0.2 * shift * LSB)
    assert convert(tmp_path, 128.2 * LSB, parameters) == 128 + shift


def test_capacitor_ratio_leaves_codes(tmp_path):
    parameters = parameter_text(gain=0.4, half_gain=0.2)
    for lsb in (3.3, 128.7, 250.2):
        assert convert(tmp_path, lsb * LSB, parameters) == ideal(lsb * LSB)


def test_half_step_sets_first_transition(tmp_path):
    # without the half step the transitions move up by half an LSB
    assert convert(tmp_path, 128.25 * LSB) == 128
    assert convert(tmp_path, 128.25 * LSB, parameter_text(half_gain=0.0)) == 129


def test_low_gain_ota_loses_code(tmp_path):
    # An OTA gain of 5 leaks a share of the integrator every cycle, which pulls codes
    # towards mid-scale, where the integrator averages near vcm.
    lines = [f"curve {-0.5 + index * 0.025!r} {(0.5 - index * 0.025) / 5!r}" for index in range(41)]
    curve = parameter_text("\n".join(lines) + "\n")
    assert convert(tmp_path, 240.3 * LSB, curve) <= 238
    assert convert(tmp_path, 15.3 * LSB, curve) >= 17
    assert convert(tmp_path, 128.2 * LSB, curve) == 128


def run_with_parameters(tmp_path, text):
    path = tmp_path / "parameters.txt"
    if text is not None:
        path.write_text(text)
    return subprocess.run([MODEL, f"+parameters={path}", f"+codes={tmp_path / 'c.txt'}",
                           "+samples=1"], capture_output=True, text=True, timeout=60)


def test_unknown_parameter_fails(tmp_path):
    result = run_with_parameters(tmp_path, parameter_text() + "gian 0.2\n")
    assert result.returncode != 0
    assert "unknown parameter" in result.stdout + result.stderr


def test_missing_parameter_file_fails(tmp_path):
    assert run_with_parameters(tmp_path, None).returncode != 0


def test_garbled_curve_fails(tmp_path):
    assert run_with_parameters(tmp_path, "curve 0.1 x\n").returncode != 0


def test_flat_file_is_the_ideal_core(tmp_path):
    for lsb in (0.49, 0.51, 128.2, 254.6):
        assert convert(tmp_path, lsb * LSB, parameter_text()) == ideal(lsb * LSB)


@pytest.mark.parametrize("name", sorted(IDEAL))
def test_missing_parameter_fails(tmp_path, name):
    text = "".join(line + "\n" for line in parameter_text().splitlines()
                   if line.split()[0] != name)
    result = run_with_parameters(tmp_path, text)
    assert result.returncode != 0
    assert f"parameter {name} missing" in result.stdout + result.stderr


def test_short_curve_fails(tmp_path):
    text = "".join(line + "\n" for line in parameter_text().splitlines()[:-1])
    result = run_with_parameters(tmp_path, text)
    assert result.returncode != 0
    assert "curve points" in result.stdout + result.stderr


def test_repeated_parameter_fails(tmp_path):
    result = run_with_parameters(tmp_path, parameter_text() + "gain 0.2\n")
    assert result.returncode != 0
    assert "given twice" in result.stdout + result.stderr


def test_reference_droop_lowers_the_ones_step(tmp_path):
    # A 100 kOhm source on vref with 20 pF of decoupling sags with the decision density
    # (about 0.5 of them at mid-scale), so the reference the loop subtracts is low and the
    # code comes out high; at code 10 few ones sag it little.
    parameters = parameter_text(vref_resistance=100e3, vref_capacitance=20e-12)
    middle = convert(tmp_path, 128.2 * LSB, parameters)
    low = convert(tmp_path, 10.2 * LSB, parameters)
    assert middle >= 130
    assert low - 10 < middle - 128


def test_source_resistance_without_decoupling_fails(tmp_path):
    result = run_with_parameters(tmp_path, parameter_text(vref_resistance=1e3))
    assert result.returncode != 0
