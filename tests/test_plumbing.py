"""Command bench plumbing"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))

from plumbing import BenchFailure, log_problems, signoff_settings  # noqa: E402


def test_settings_read(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    settings = signoff_settings(("SIGNOFF_DIR", "SIGNOFF_HEADER"))
    assert settings == {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header)}


def test_unset_variable_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(BenchFailure, match="SIGNOFF_CORNER"):
        signoff_settings(("SIGNOFF_CORNER",))


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(BenchFailure, match="names no file"):
        signoff_settings(("SIGNOFF_NETLIST",))


def test_problem_lines():
    log = "\n".join(["Circuit: pnoise tt",
                     "Doing analysis at TEMP = 27.000000",
                     "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09",
                     "Error: no such vector v(t9p)",
                     "Warning: vector xdut.q is not available",
                     "No. of Data Rows : 10405"])
    assert log_problems(log) == log.splitlines()[2:5]


def test_clean_log_has_none():
    assert log_problems("Circuit: model tt\nNo. of Data Rows : 200\nNote: Simulation executed\n") == []
