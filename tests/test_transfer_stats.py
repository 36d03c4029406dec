"""Offset and gain statistics over the transfer bench's samples."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import transfer_stats  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_samples(root, corner, pairs):
    for index, (offset, gain) in enumerate(pairs, 1):
        folder = root / "transfer" / f"{corner}_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"offset_lsb = {offset}\ngain_lsb = {gain}\n")


def test_known_mean_and_sigma(tmp_path):
    write_samples(tmp_path, "ff_hot", [(-1.0, 0.2), (-3.0, 0.4), (-2.0, 0.0)])
    write_samples(tmp_path, "tt", [(0.5, -0.1), (0.1, 0.1)])
    found = transfer_stats.samples(str(tmp_path))
    assert sorted(found) == ["ff_hot", "tt"]
    mean, sigma, low, high = transfer_stats.statistics([pair[0] for pair in found["ff_hot"]])
    assert (mean, sigma, low, high) == pytest.approx((-2.0, 1.0, -3.0, -1.0))
    mean, sigma, _, _ = transfer_stats.statistics([pair[1] for pair in found["ff_hot"]])
    assert (mean, sigma) == pytest.approx((0.2, 0.2))


def test_count_checked(tmp_path, capsys):
    write_samples(tmp_path, "tt", [(0.5, -0.1), (0.1, 0.1)])
    assert transfer_stats.main(["transfer_stats.py", str(tmp_path), "2"]) == 0
    assert transfer_stats.main(["transfer_stats.py", str(tmp_path), "30"]) == 1
    assert "2 samples, 30 expected" in capsys.readouterr().err


def test_missing_figure_fails(tmp_path):
    folder = tmp_path / "transfer" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("offset_lsb = 0.3\n")
    with pytest.raises(MeasureError):
        transfer_stats.samples(str(tmp_path))


def test_no_samples_fail(tmp_path):
    with pytest.raises(MeasureError, match="no transfer samples"):
        transfer_stats.samples(str(tmp_path))


def test_one_sample_has_no_sigma():
    with pytest.raises(MeasureError):
        transfer_stats.statistics([0.3])
