"""Tests of the controller logic bench and its runner."""

import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

from logic import main, parse_log, run_bench  # noqa: E402
from measure import MeasureError  # noqa: E402


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def require_icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")


def run_case(folder, name, **options):
    return run_bench(str(folder), sources=[os.path.join(CASES, name)], **options)


# log parsing
def test_reads_a_passing_log():
    assert parse_log(read_case("logic_pass.log")) == (216742, 0, 0)


def test_keeps_failures_and_unknown_outputs_apart():
    assert parse_log(read_case("logic_fail.log")) == (5000, 3, 2)


def test_a_log_without_summary_fails():
    text = read_case("logic_pass.log").replace("ft_logic_tb summary:", "ft_logic_tb:")
    with pytest.raises(MeasureError, match="0 summary lines"):
        parse_log(text)


def test_a_garbled_count_fails():
    text = read_case("logic_pass.log").replace("failures 0", "failures O")
    with pytest.raises(MeasureError, match="unreadable summary"):
        parse_log(text)


def test_a_negative_count_fails():
    text = read_case("logic_pass.log").replace("unknown_outputs 0", "unknown_outputs -1")
    with pytest.raises(MeasureError, match="unreadable summary"):
        parse_log(text)


def test_two_summaries_fail():
    text = read_case("logic_pass.log")
    with pytest.raises(MeasureError, match="2 summary lines"):
        parse_log(text + "ft_logic_tb summary: checks 5 failures 0 unknown_outputs 0\n")


def test_a_summary_against_its_log_fails():
    text = read_case("logic_fail.log").replace("failures 3", "failures 0")
    with pytest.raises(MeasureError, match="the log 3 and 2"):
        parse_log(text)


def test_a_bench_without_checks_fails():
    text = read_case("logic_pass.log").replace("checks 216742", "checks 0")
    with pytest.raises(MeasureError, match="no checks"):
        parse_log(text)


# runner failures
def test_a_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="not installed"):
        run_bench(str(tmp_path))
    assert main(["--folder", str(tmp_path)]) != 0
    assert "failures =" not in capsys.readouterr().out


def test_a_compile_error_fails(tmp_path):
    require_icarus()
    with pytest.raises(MeasureError, match="iverilog failed"):
        run_case(tmp_path, "logic_broken_tb.sv")


def test_a_crash_fails(tmp_path):
    require_icarus()
    with pytest.raises(MeasureError, match="vvp exited with 1"):
        run_case(tmp_path, "logic_fatal_tb.sv")


def test_a_run_without_summary_fails(tmp_path):
    require_icarus()
    with pytest.raises(MeasureError, match="0 summary lines"):
        run_case(tmp_path, "logic_silent_tb.sv")


def test_a_hanging_run_fails(tmp_path):
    require_icarus()
    with pytest.raises(MeasureError, match="took over 1 s"):
        run_case(tmp_path, "logic_endless_tb.sv", run_seconds=1)


# the bench on the controller and the model
def test_controller_bench(tmp_path, capsys):
    require_icarus()
    assert main(["--folder", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    print(output)
    lines = output.splitlines()
    assert "failures = 0" in lines
    assert "unknown_outputs = 0" in lines
    checks, _, _ = parse_log((tmp_path / "ft_logic_tb.log").read_text())
    assert checks > 100000
