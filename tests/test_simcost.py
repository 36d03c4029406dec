"""Tests of the simulation cost reader."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

from measure import MeasureError  # noqa: E402
from simcost import analysis_seconds, collect  # noqa: E402


def write_run(top, config, bench, run, text):
    folder = top / config / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_reads_the_analysis_time():
    log = "Doing analysis at TEMP = 27\nTotal analysis time (seconds) = 412.5\nTransient analysis time = 400\n"
    assert analysis_seconds(log) == pytest.approx(412.5)


def test_adds_the_analyses_of_one_run():
    log = "Total analysis time (seconds) = 3\nTotal analysis time (seconds) = 5.5\n"
    assert analysis_seconds(log) == pytest.approx(8.5)


def test_a_log_without_time_fails():
    with pytest.raises(MeasureError):
        analysis_seconds("Total elapsed time (seconds) = 3\n")


def test_a_garbled_time_fails():
    with pytest.raises(MeasureError):
        analysis_seconds("Total analysis time (seconds) = fast\n")


def test_collects_every_run(tmp_path):
    write_run(tmp_path, "fluxtally", "transfer", "tt", "Total analysis time (seconds) = 20\n")
    write_run(tmp_path, "fluxtally", "conversion", "tt_vin_0.5", "Total analysis time (seconds) = 400\n")
    write_run(tmp_path, "fluxtally", "conversion", "tt_vin_0.99", "Total analysis time (seconds) = 440\n")
    (tmp_path / "fluxtally" / "spec" / "table.md").write_text("| Row |\n")
    table = collect(tmp_path)
    assert sorted(seconds for _, seconds in table[("fluxtally", "conversion")]) == [400, 440]
    assert table[("fluxtally", "transfer")] == [("tt", 20)]


def test_adds_the_simulations_of_a_command_run(tmp_path):
    run = tmp_path / "fluxtally" / "spec" / "conversion" / "tt_vin_0.5"
    for name, seconds in (("conversion", 400), ("ota_curve", 2), ("frontend_steps", 50)):
        (run / name).mkdir(parents=True)
        (run / name / f"{name}.log").write_text(f"Total analysis time (seconds) = {seconds}\n")
    (run / "command.log").write_text("code = 128\n")
    assert collect(tmp_path)[("fluxtally", "conversion")] == [("tt_vin_0.5", 452)]


def test_a_command_run_with_a_log_without_time_fails(tmp_path):
    run = tmp_path / "fluxtally" / "spec" / "conversion" / "tt_vin_0.5"
    (run / "conversion").mkdir(parents=True)
    (run / "conversion" / "conversion.log").write_text("Error: no such device\n")
    with pytest.raises(MeasureError):
        collect(tmp_path)


def test_a_run_without_log_fails(tmp_path):
    (tmp_path / "fluxtally" / "spec" / "sampling" / "tt").mkdir(parents=True)
    with pytest.raises(MeasureError):
        collect(tmp_path)


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        collect(tmp_path)
