"""Deck assembly and failure paths of the model's command benches."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import bench  # noqa: E402


def test_supply_parameters_are_left_to_the_header(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param vdd=1.8 dvdd=1.8 vref=1.0\n.param vdd=1.8 dvdd=1.8\n"
                    ".param vin=0.5\nr1 a 0 1k\n")
    body = bench.deck_body(str(deck), str(tmp_path)).splitlines()
    assert body[0].split() == [".param", "vref=1.0"]
    assert body[1] == ".param vin=0.5"
    assert body[2] == "r1 a 0 1k"
    assert "title" not in body


def test_project_includes_are_inlined_with_the_controller_image(tmp_path, monkeypatch):
    image = tmp_path / "image"
    image.write_text("compiled controller")
    monkeypatch.setattr(bench, "COSIM", str(image))
    part = tmp_path / "part.spice"
    part.write_text(f'* part\n.model rtl d_cosim sim_args=["{image}"]\n')
    monkeypatch.setattr(bench, "ROOT", str(tmp_path))
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $ROOT/part.spice\n.include /elsewhere/models.spice\n")
    folder = tmp_path / "run"
    folder.mkdir()
    body = bench.deck_body(str(deck), str(folder))
    assert 'sim_args=["./ft_controller_cosim"]' in body
    assert ".include /elsewhere/models.spice" in body
    assert (folder / "ft_controller_cosim").read_text() == "compiled controller"


def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "bench.py"), "linearity"],
                            capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode == 1
    assert "not run by signoff" in result.stderr
    assert "dnl_lsb" not in result.stdout


def test_unknown_bench_fails():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "bench.py"), "noise"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2


def test_missing_model_image_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "MODEL", str(tmp_path / "none"))
    with pytest.raises(bench.BenchError, match="no model image"):
        bench.run_model(str(tmp_path / "p.txt"), str(tmp_path / "codes.txt"))


def test_failed_simulation_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("title\nr1 a 0 1k\nx1 a 0 nosuch\n.control\nset num_threads=1\nop\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.simulate("broken", str(deck), str(tmp_path), str(header), str(netlist))


def test_model_code_takes_exactly_one_conversion(tmp_path, monkeypatch):
    for codes in ([], [128, 129]):
        monkeypatch.setattr(bench, "run_model", lambda *arguments, codes=codes: codes)
        with pytest.raises(bench.BenchError):
            bench.model_code("p.txt", 0.5, str(tmp_path / "codes.txt"))
    monkeypatch.setattr(bench, "run_model", lambda *arguments: [130])
    assert bench.model_code("p.txt", 0.5, str(tmp_path / "codes.txt")) == 130


def test_code_difference_is_model_minus_transistor(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VIN", "0.5")
    monkeypatch.setattr(bench, "simulate", lambda *arguments, **keywords: "dvdd_v = 1.8\nvin_v = 0.5\n")
    monkeypatch.setattr(bench.post, "conversion", lambda figures, folder: {"code": 128})
    monkeypatch.setattr(bench, "parameters", lambda *arguments, **keywords: "p.txt")
    for model, difference in ((130, 2), (126, -2)):
        monkeypatch.setattr(bench, "run_model", lambda *arguments, model=model: [model])
        bench.conversion(str(tmp_path), "header.spice", "cells.spice")
        figures = bench.read_figures(capsys.readouterr().out)
        assert figures["code_difference_lsb"] == difference
        assert figures["transistor_code"] == 128


def test_conversion_input_must_be_given(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VIN", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_VIN"):
        bench.input_voltage()
    monkeypatch.setenv("SIGNOFF_VIN", "half")
    with pytest.raises(ValueError):
        bench.input_voltage()


def test_conversion_deck_takes_the_run_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VIN", "0.005")
    monkeypatch.setattr(bench, "COSIM", str(tmp_path / "no_controller_image"))
    seen = {}

    def fake_simulate(name, source, directory, header, netlist, changes=()):
        body = bench.deck_body(source, str(tmp_path))
        for pattern, replacement in changes:
            body, count = bench.re.subn(pattern, replacement, body, flags=bench.re.M)
            assert count == 1
        seen["body"] = body
        # the deck ran at another input than asked
        return "dvdd_v = 1.8\nvin_v = 0.5\n"

    monkeypatch.setattr(bench, "simulate", fake_simulate)
    with pytest.raises(bench.BenchError, match="not 0.005"):
        bench.conversion(str(tmp_path), "header.spice", "cells.spice")
    params = [line for line in seen["body"].splitlines() if line.startswith(".param")]
    assert any("vin=0.005" in line.split() for line in params)
