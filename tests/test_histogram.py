"""Tests of the code-density linearity analysis."""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import histogram  # noqa: E402
from measure import MeasureError, read_figures  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "histogram.py")
SAMPLES = histogram.SAMPLES
PERIODS = 1009
IDEAL = np.arange(1, 256) - 0.5
FIGURES = ("dnl_lsb", "inl_lsb", "missing_codes", "amplitude_lsb", "dnl_resolution_lsb",
           "random_phase_resolution_lsb")


def sine_lsb(amplitude_v=0.512, samples=SAMPLES, periods=PERIODS):
    """The coherent test sine around 0.5 V, in LSB of a 1.0 V reference."""
    phase = 2 * np.pi * periods * np.arange(samples) / samples + np.pi / samples
    return 256 * (0.5 + amplitude_v * np.sin(phase))


def convert(transitions, amplitude_v=0.512, samples=SAMPLES, periods=PERIODS):
    """Codes of a converter whose transition k sits at transitions[k - 1] LSB."""
    return np.searchsorted(transitions, sine_lsb(amplitude_v, samples, periods), side="right")


def with_widths(changes):
    """Ideal transitions with the widths of some codes changed by the given LSB."""
    widths = np.ones(254)
    for code, change in changes.items():
        widths[code - 1] += change
    assert widths.sum() == pytest.approx(254)
    return 0.5 + np.concatenate(([0.0], np.cumsum(widths)))


def bowed(peak):
    """Ideal transitions bent by a parabola of the given height at mid-scale."""
    return IDEAL + peak * (1 - ((IDEAL - 127.5) / 127) ** 2)


def run_cli(*args):
    # Hold numpy to one thread, because OpenBLAS spins a thread per core at import.
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True,
                          text=True, timeout=60, env=env)


def write_record(path, codes):
    path.write_text("".join(f"{code}\n" for code in codes))
    return path


def test_ideal_quantizer_is_linear():
    result = histogram.linearity(convert(IDEAL))
    figures = histogram.figures(result)
    assert figures["dnl_lsb"] < 0.02
    assert figures["inl_lsb"] < 0.02
    assert figures["missing_codes"] == 0
    assert figures["amplitude_lsb"] == pytest.approx(131.072, abs=0.05)


@pytest.mark.parametrize("changes, worst", [
    ({100: 0.5, 101: -0.5}, 0.5),
    ({100: -0.5, 101: 0.5}, 0.5),
    ({100: 0.5, 101: -0.25, 102: -0.25}, 0.5),
    ({100: -0.5, 101: 0.25, 102: 0.25}, 0.5),
    ({100: -0.25, 101: -0.25, 102: 0.5}, 0.5),
    ({100: 0.25, 101: 0.25, 102: -0.5}, 0.5),
])
def test_dnl_step_is_found_with_its_sign(changes, worst):
    result = histogram.linearity(convert(with_widths(changes)))
    for code in range(95, 110):
        assert result.dnl[code - 1] == pytest.approx(changes.get(code, 0.0), abs=0.05), code
    assert histogram.figures(result)["dnl_lsb"] == pytest.approx(worst, abs=0.05)


def test_missing_code():
    result = histogram.linearity(convert(with_widths({76: 0.5, 77: -1.0, 78: 0.5})))
    assert histogram.figures(result)["missing_codes"] == 1
    assert list(result.missing) == [77]
    assert result.dnl[77 - 1] == pytest.approx(-1.0, abs=1e-9)


@pytest.mark.parametrize("peak", [0.8, -0.8])
def test_inl_bow_has_its_size_and_sign_in_the_csv(peak, tmp_path):
    result = histogram.linearity(convert(bowed(peak)))
    assert histogram.figures(result)["inl_lsb"] == pytest.approx(0.8, abs=0.05)
    assert histogram.figures(result)["dnl_lsb"] < 0.05

    histogram.write_csv(tmp_path / "bow.csv", result)
    codes, dnl, inl = histogram.read_csv(tmp_path / "bow.csv")
    assert list(codes) == list(range(1, 255))
    assert inl[128 - 1] == pytest.approx(peak, abs=0.05)
    assert inl[1 - 1] == pytest.approx(0.0, abs=1e-9)
    assert abs(inl[10 - 1]) < abs(inl[128 - 1])


@pytest.mark.parametrize("rise, fall", [(0.8, 0.4), (0.4, 0.8)])
def test_largest_inl_is_taken_in_both_orders(rise, fall):
    wave = np.sin(2 * np.pi * (IDEAL - 0.5) / 254)
    transitions = IDEAL + np.where(wave > 0, rise, fall) * wave
    result = histogram.linearity(convert(transitions))
    assert histogram.figures(result)["inl_lsb"] == pytest.approx(0.8, abs=0.05)
    assert result.inl[64 - 1] == pytest.approx(rise, abs=0.05)
    assert result.inl[191 - 1] == pytest.approx(-fall, abs=0.05)


@pytest.mark.parametrize("offset", [-2.0, 2.0])
@pytest.mark.parametrize("gain", [-2.0, 2.0])
def test_offset_and_gain_leave_hits_at_both_ends(offset, gain):
    transitions = 0.5 + offset + np.arange(255) * (254 + gain) / 254
    result = histogram.linearity(convert(transitions))
    assert result.counts[0] > 0 and result.counts[255] > 0
    figures = histogram.figures(result)
    assert figures["dnl_lsb"] < 0.02
    assert figures["inl_lsb"] < 0.02
    assert figures["missing_codes"] == 0
    assert figures["amplitude_lsb"] == pytest.approx(131.072 * 254 / (254 + gain), abs=0.05)


@pytest.mark.parametrize("shift, amplitude_v, empty", [
    (0.0, 125 / 256, "code 0 "),
    (5.0, 0.512, "code 255 "),
    (-5.0, 0.512, "code 0 "),
])
def test_sine_that_misses_an_end_code_fails(shift, amplitude_v, empty):
    with pytest.raises(MeasureError, match=empty):
        histogram.linearity(convert(IDEAL + shift, amplitude_v))


def test_record_of_end_codes_alone_fails():
    codes = np.where(sine_lsb() > 128, 255, 0)
    with pytest.raises(MeasureError, match="coincide"):
        histogram.linearity(codes)


def test_resolution_at_known_points():
    assert histogram.random_phase_resolution(108816, 128) == pytest.approx(0.100, abs=0.001)
    assert histogram.random_phase_resolution(108816, 131.072) == pytest.approx(0.1012, abs=0.001)
    assert histogram.coherent_resolution(108816, 131.072) == pytest.approx(0.00757, abs=0.0001)
    with pytest.raises(MeasureError):
        histogram.random_phase_resolution(0, 128)


def test_cli_prints_every_figure_and_writes_the_csv(tmp_path):
    record = write_record(tmp_path / "ideal.txt", convert(with_widths({100: 0.5, 101: -0.5})))
    run = run_cli(record, "--csv", tmp_path / "ideal.csv")
    assert run.returncode == 0, run.stderr
    figures = read_figures(run.stdout)
    assert set(FIGURES) <= set(figures)
    assert figures["dnl_lsb"] == pytest.approx(0.5, abs=0.05)
    assert figures["missing_codes"] == 0
    assert figures["dnl_resolution_lsb"] == pytest.approx(0.00757, abs=0.0001)
    assert figures["random_phase_resolution_lsb"] == pytest.approx(0.1012, abs=0.001)
    codes, dnl, inl = histogram.read_csv(tmp_path / "ideal.csv")
    assert dnl[100 - 1] == pytest.approx(0.5, abs=0.05)
    assert dnl[101 - 1] == pytest.approx(-0.5, abs=0.05)


def test_cli_takes_another_record_length(tmp_path):
    record = write_record(tmp_path / "short.txt", convert(IDEAL, samples=8192, periods=7))
    assert run_cli(record, "--samples", 8192).returncode == 0
    assert run_cli(record).returncode != 0


@pytest.mark.parametrize("name, edit, message", [
    ("short", lambda lines: lines[:1000], "1000 codes"),
    ("long", lambda lines: lines + ["128"], "108817 codes"),
    ("garbled", lambda lines: lines[:499] + ["12a"] + lines[500:], "line 500"),
    ("blank", lambda lines: lines[:499] + [""] + lines[500:], "line 500"),
    ("high", lambda lines: lines[:499] + ["256"] + lines[500:], "line 500"),
    ("negative", lambda lines: lines[:499] + ["-1"] + lines[500:], "line 500"),
    ("fraction", lambda lines: lines[:499] + ["12.0"] + lines[500:], "line 500"),
    ("empty", lambda lines: [], "empty"),
])
def test_cli_refuses_a_bad_record(name, edit, message, tmp_path):
    lines = [str(code) for code in convert(IDEAL)]
    path = tmp_path / f"{name}.txt"
    path.write_text("".join(line + "\n" for line in edit(lines)))
    run = run_cli(path)
    assert run.returncode != 0
    assert message in run.stderr
    assert "dnl_lsb" not in run.stdout


def test_cli_refuses_a_missing_file(tmp_path):
    run = run_cli(tmp_path / "absent.txt")
    assert run.returncode != 0
    assert "absent.txt" in run.stderr


def test_cli_refuses_a_sine_without_hits_at_the_top(tmp_path):
    run = run_cli(write_record(tmp_path / "small.txt", convert(IDEAL, 125 / 256)))
    assert run.returncode != 0
    assert "no hits" in run.stderr


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:1] + lines[2:],
    lambda lines: lines[:1] + ["code,dnl,inl"] + lines[2:],
    lambda lines: lines[:10] + lines[11:],
    lambda lines: lines[:10] + ["10,0.1"] + lines[11:],
    lambda lines: lines[:10] + ["10,nan,0.1"] + lines[11:],
    lambda lines: lines[:10] + ["10,0.1,0.1,0.1"] + lines[11:],
])
def test_csv_reader_refuses_a_damaged_file(edit, tmp_path):
    histogram.write_csv(tmp_path / "good.csv", histogram.linearity(convert(IDEAL)))
    lines = (tmp_path / "good.csv").read_text().splitlines()
    (tmp_path / "bad.csv").write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(MeasureError):
        histogram.read_csv(tmp_path / "bad.csv")


def test_plot_draws_a_small_png(tmp_path):
    for name, peak in (("tt", 0.3), ("ss_cold", -0.5)):
        histogram.write_csv(tmp_path / f"{name}.csv", histogram.linearity(convert(bowed(peak))))
    run = run_cli("--plot", tmp_path / "linearity.png", tmp_path / "tt.csv", tmp_path / "ss_cold.csv")
    assert run.returncode == 0, run.stderr
    data = (tmp_path / "linearity.png").read_bytes()
    assert data.startswith(b"\x89PNG")
    assert len(data) < 100_000
