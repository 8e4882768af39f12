"""Datasheet table from a sign-off run"""

from pathlib import Path

import pytest

from records.plots import table

CASES = Path(__file__).parent / "cases"
LIMITS = Path(__file__).parent.parent / "signoff" / "lagrim.limits.toml"


def row(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def test_each_corner_in_its_column():
    text = table(CASES / "signoff_run", LIMITS)
    assert row(text, "function") == "| function | at least 6 | outputs | 6 | 5 |  |  |"
    assert row(text, "tune_highest_code").endswith("|  |  |  | 2.276 |")


def test_where_with_supply_and_samples():
    text = table(CASES / "signoff_run", LIMITS)
    assert row(text, "terminal_voltage") == "| terminal_voltage | at most 1.95 | V |  |  | 2.475 |  |"
    assert "| 0.7423 |" in row(text, "spacing_mismatch")


def test_missing_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        table(tmp_path, LIMITS)
