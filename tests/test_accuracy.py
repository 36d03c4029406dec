"""Accuracy record: configuration, transition search and run readers."""

import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import accuracy  # noqa: E402


def main_config():
    with open(os.path.join(ROOT, accuracy.CONFIG)) as handle:
        return handle.read()


def test_tight_config_tightens_only_the_tolerance():
    text = main_config()
    tight = accuracy.tight_config(text, accuracy.linearity_cells(text))
    assert 'options = "method=gear reltol=0.0001"' in tight
    assert 'command = "python3 model/bench.py statics 2.5e-05"' in tight
    assert tight.count("ft_caparray") == text.count("ft_caparray") + 1
    assert 'name = "statics_half"' in tight


def test_config_without_options_line_fails():
    with pytest.raises(accuracy.AccuracyError, match="options"):
        accuracy.tight_config('options = "method=trap"\n', "[]")


def test_config_without_linearity_cells_fails():
    with pytest.raises(accuracy.AccuracyError, match="linearity"):
        accuracy.linearity_cells('[[bench]]\nname = "conversion"\n')


@pytest.mark.parametrize("shift", [0.3, -0.4])
def test_transition_of_a_known_staircase(shift):
    def code_at(vin):
        return math.floor(256 * vin + shift)

    edge = accuracy.transition(code_at, 90, 88 / 256, 92 / 256)
    assert edge == pytest.approx((90 - shift) / 256, abs=1e-8)


def test_transition_outside_the_bounds_fails():
    def code_at(vin):
        return math.floor(256 * vin)

    with pytest.raises(accuracy.AccuracyError, match="between"):
        accuracy.transition(code_at, 90, 92 / 256, 95 / 256)


def test_missing_conversion_runs_fail(tmp_path):
    with pytest.raises(accuracy.AccuracyError, match="no conversion"):
        accuracy.conversion_codes(str(tmp_path))


def test_conversion_codes_read_bits(tmp_path):
    bits = {0.3: "0 0 1 1 0 1 0 0", 0.1: "1.8 0 0 0 0 0 0 0"}
    for index, (vin, levels) in enumerate(bits.items()):
        folder = tmp_path / "spec" / "conversion" / f"run{index}"
        folder.mkdir(parents=True)
        lines = [f"dvdd_v = 1.8", f"vin_v = {vin}"]
        lines += [f"bit{bit}_v = {1.8 if level != '0' else 0}"
                  for bit, level in enumerate(reversed(levels.split()))]
        (folder / "command.log").write_text("\n".join(lines) + "\n")
    codes = accuracy.conversion_codes(str(tmp_path))
    assert [vin for vin, _ in codes] == [0.1, 0.3]
    assert codes[0][1] == 128


def test_garbled_statics_log_fails(tmp_path):
    folder = tmp_path / "spec" / "linearity" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("inl_static_lsb = 0.02\nmodel_static_error_lsb = x\n")
    with pytest.raises(accuracy.AccuracyError):
        accuracy.statics_figures(str(tmp_path), "linearity", "tt")


def test_record_lists_differences_and_failures(tmp_path):
    path = tmp_path / "accuracy.rst"
    accuracy.write_record(str(path), ([("tt", (0.02, 0.003), (0.021, 0.004))],
                                      [(0.35, 90, 89), (0.36, 90, 90)],
                                      [(0.5, 128, 129)], ["half_ff_hot failed"]))
    text = path.read_text()
    assert "     - -1" in text
    assert "     - +1" in text
    assert "half_ff_hot failed" in text
