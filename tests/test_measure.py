"""Tests of the bench measurements."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_waveforms import conversion_record, write_record  # noqa: E402


def bits_of(code, supply=1.8):
    return [supply if code >> index & 1 else 0.0 for index in range(8)]


def test_code_from_bits_weights_and_order():
    assert measure.code_from_bits(bits_of(0b00000001), 1.8) == 1
    assert measure.code_from_bits(bits_of(0b10000000), 1.8) == 128
    assert measure.code_from_bits(bits_of(0b01100101), 1.8) == 0x65


def test_code_from_bits_rejects_mid_level_and_short_bus():
    bits = bits_of(3)
    bits[4] = 0.9
    with pytest.raises(MeasureError):
        measure.code_from_bits(bits, 1.8)
    with pytest.raises(MeasureError):
        measure.code_from_bits(bits_of(3)[:7], 1.8)


def test_ideal_code_rounds_and_clips():
    assert measure.ideal_code(0.5, 1.0) == 128
    assert measure.ideal_code(0.005, 1.0) == 1
    assert measure.ideal_code(0.99, 1.0) == 253
    assert measure.ideal_code(1.0, 1.0) == 255
    assert measure.ideal_code(-0.01, 1.0) == 0
    assert measure.ideal_code(0.5, 2.0) == 64


def test_code_error_sign():
    assert measure.code_error_lsb(130, 0.5, 1.0) == 2
    assert measure.code_error_lsb(126, 0.5, 1.0) == -2


def test_read_figures_skips_text_and_garbage():
    text = "code = 12\nnoise line\nbad = 1.2.3\n  iavdd_ua =  45.5 \n"
    assert measure.read_figures(text) == {"code": 12.0, "iavdd_ua": 45.5}
    with pytest.raises(MeasureError):
        measure.require({"code": 1.0}, "code", "missing")
    with pytest.raises(MeasureError):
        measure.require({"code": float("nan")}, "code")


def test_settle_index_finds_last_excursion():
    samples = [0.0, 0.5, 0.99, 1.0, 1.0]
    assert measure.settle_index(samples, 1.0, 0.02) == 2
    assert measure.settle_index([1.0, 0.0, 1.0], 1.0, 0.02) == 2
    assert measure.settle_index([1.0, 1.0], 1.0, 0.02) == 0
    with pytest.raises(MeasureError):
        measure.settle_index([], 1.0, 0.1)


def test_wakeup_skips_starts_before_settling():
    assert measure.wakeup_time(2.0, [7.5, 71.5], 6.0) == pytest.approx(5.5)
    assert measure.wakeup_time(2.0, [71.5, 7.5], 8.0) == pytest.approx(69.5)
    assert measure.wakeup_time(2.0, [7.5], 9.0) is None


def ideal_point(vin, vref=1.0, k=0.2):
    return {"s0": k * vin, "s1": k * (vin - vref), "v0": k * vin - k * vref / 2}


def test_transfer_ideal_is_zero():
    lsb = 1.0 / 256
    offset, gain = measure.transition_errors(ideal_point(0.5 * lsb), ideal_point(254.5 * lsb))
    assert offset == pytest.approx(0.0, abs=1e-9)
    assert gain == pytest.approx(0.0, abs=1e-9)


def test_transfer_offset_sign_and_size():
    lsb = 1.0 / 256
    low, high = ideal_point(0.5 * lsb), ideal_point(254.5 * lsb)
    # A level after cycle 0 one reference step low moves both transitions up by one LSB.
    step = 0.2
    low["v0"] -= step
    high["v0"] -= step
    offset, gain = measure.transition_errors(low, high)
    assert offset == pytest.approx(1.0, rel=1e-6)
    assert gain == pytest.approx(0.0, abs=1e-6)


def test_transfer_gain_sign_and_size():
    lsb = 1.0 / 256
    # A reference step 1% large compresses the transfer: the last transition moves up.
    low = ideal_point(0.5 * lsb)
    high = ideal_point(254.5 * lsb)
    for point in (low, high):
        point["s1"] -= 0.01 * 0.2
    offset, gain = measure.transition_errors(low, high)
    assert gain == pytest.approx(254 * 0.01 / 1.01, rel=0.02)
    assert gain > 2 * abs(offset)


def test_transfer_rejects_reversed_steps():
    with pytest.raises(MeasureError):
        measure.transition_errors({"s0": -0.1, "s1": 0.1, "v0": 0.0}, ideal_point(0.99))


def run_post(tmp_path, kind, text):
    (tmp_path / "run.log").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"), kind],
                          env=env, capture_output=True, text=True)


def test_conversion_known_code(tmp_path):
    write_record(tmp_path / "conversion.raw", conversion_record())
    bits = "".join(f"bit{index}_v = {value}\n" for index, value in enumerate(bits_of(130)))
    figures = measure.read_figures("dvdd_v = 1.8\nvin_v = 0.5\nvref_v = 1.0\n" + bits)
    result = post.conversion(figures, str(tmp_path))
    assert result["code"] == 130
    assert result["code_error_lsb"] == 2
    assert result["phase_gap_ns"] == pytest.approx(8.0, abs=0.2)


def test_conversion_fails_without_waveforms(tmp_path):
    bits = "".join(f"bit{index}_v = {value}\n" for index, value in enumerate(bits_of(130)))
    figures = measure.read_figures("dvdd_v = 1.8\nvin_v = 0.5\nvref_v = 1.0\n" + bits)
    with pytest.raises(OSError):
        post.conversion(figures, str(tmp_path))


def test_conversion_fails_on_missing_or_garbled_figures(tmp_path):
    write_record(tmp_path / "conversion.raw", conversion_record())
    with pytest.raises(MeasureError):
        post.conversion(measure.read_figures("dvdd_v = 1.8\nvin_v = 0.5\n"), str(tmp_path))
    bits = "".join(f"bit{index}_v = 0.9\n" for index in range(8))
    garbled = measure.read_figures("dvdd_v = 1.8\nvin_v = 0.5\nvref_v = 1.0\n" + bits)
    with pytest.raises(MeasureError):
        post.conversion(garbled, str(tmp_path))


def test_post_fails_on_missing_log_or_unknown_kind(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "absent"))
    absent = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"), "transfer"],
                            env=env, capture_output=True, text=True)
    assert absent.returncode != 0
    assert run_post(tmp_path, "conversion", "dvdd_v = 1.8\n").returncode == 2


def test_post_wakeup(tmp_path):
    lines = ["t_en_us = 2.0", "t_start1_us = 7.5", "t_start2_us = 71.5",
             "final_out_v = 0.9", "final_ibias_ua = 5.0", "final_vbp_v = 1.2",
             "final_vbn_v = 0.6"]
    # wake-up cycles and cycle 0 of the first conversion, sampled 0.11 us into each
    for step in range(23):
        time = 2.11 + 0.25 * step
        out = 0.9 if step >= 8 else 0.5
        bias = 5.0 if step >= 4 else 1.0
        vbn = 0.6 if step >= 2 else 0.0
        lines.append(f"wake_sample {time} {out} {bias} 1.2 {vbn}")
    result = run_post(tmp_path, "wakeup", "\n".join(lines) + "\n")
    assert result.returncode == 0, result.stderr
    assert "wakeup_us = 5.5" in result.stdout
    assert measure.read_figures(result.stdout)["settled_us"] == pytest.approx(2.11)
    # a sample in cycle 1 of the conversion has seen an integration step and must not be read
    late = lines + ["wake_sample 7.86 0.9 5.0 1.2 0.6"]
    assert run_post(tmp_path, "wakeup", "\n".join(late) + "\n").returncode != 0
    lines.append("wake_sample 8.0 0.5")
    assert run_post(tmp_path, "wakeup", "\n".join(lines) + "\n").returncode != 0
