"""Model runs with real vref and vcm sources."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402
import sources  # noqa: E402


def ideal_file():
    values = {"gain": 0.2, "half_gain": 0.1, **fit.SOURCES}
    return "".join(f"{name} {value!r}\n" for name, value in values.items()) + "curve 0.0 0.0\n"


def test_sources_replace_their_lines_only():
    text = sources.with_sources(ideal_file(), {"vref": (10e3, 100e-12)})
    lines = text.splitlines()
    assert "vref_resistance 10000.0" in lines
    assert "vref_capacitance 1e-10" in lines
    assert "vcm_resistance 0.0" in lines
    assert "gain 0.2" in lines
    assert len(lines) == len(ideal_file().splitlines())


def test_stated_sources_name_both_pins():
    assert sorted(sources.STATED) == ["vcm", "vref"]
    for resistance, capacitance in sources.STATED.values():
        assert resistance > 0 and capacitance > 0


def test_file_without_a_source_line_fails():
    text = "".join(line + "\n" for line in ideal_file().splitlines()
                   if not line.startswith("vcm_capacitance"))
    with pytest.raises(sources.SourceError, match="vcm_capacitance"):
        sources.with_sources(text, {"vcm": (1e3, 1e-12)})


def test_repeated_source_line_fails():
    with pytest.raises(sources.SourceError):
        sources.with_sources(ideal_file() + "vref_resistance 5.0\n", {"vref": (1e3, 1e-12)})
