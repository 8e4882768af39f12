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
    assert row(text, "function").endswith("| at least 6 | outputs | 6 | 5 |  |  |"
                                          " extracted core, other blocks schematic |")
    assert row(text, "tune_highest_code").endswith("|  |  |  | 2.276 | extracted core, other blocks schematic |")


def test_where_with_supply_and_samples():
    text = table(CASES / "signoff_run", LIMITS)
    assert "| at most 1.95 | V |  |  | 2.475 |  |" in row(text, "terminal_voltage")
    assert "| 0.7423 |" in row(text, "spacing_mismatch")


def test_row_says_what_it_judges():
    text = table(CASES / "signoff_run", LIMITS)
    assert "| frequency at the highest tuning code |" in row(text, "tune_highest_code")
    assert "| at most 2 (stretch) |" in row(text, "spacing_loaded_stretch")


def test_own_rows_and_sources():
    text = table(CASES / "signoff_run", LIMITS, LIMITS.parent / "lagrim.toml")
    assert "| at least 6 | outputs |" in row(text, "rotation_after_steps")
    assert row(text, "decoder_truth").endswith("| decoder transistor netlist |")
    assert row(text, "decoder_slack_slow").endswith("| routed decoder in OpenROAD, at its slow Liberty corner |")
    assert row(text, "model_agreement").endswith("| model against the extracted core |")


def test_one_setting_rows_name_it():
    text = table(CASES / "signoff_run", LIMITS)
    assert row(text, "spacing_mismatch").endswith(
        "| 0.7423 |  |  |  | extracted core, other blocks schematic; sigma of the out1-to-out2"
        " spacing, 30 samples, code 4, s = 1 |")
    assert row(text, "phase_noise").endswith("; code 4, s = 1 |")
    assert row(text, "function").endswith("| extracted core, other blocks schematic |")


def test_unresolved_phase_noise_marked_at_ff_cold_only():
    text = table(CASES / "signoff_run", LIMITS)
    assert "| dBc/Hz |  | -112.3 |  | -121.9 (unresolved) |" in row(text, "phase_noise")


def test_own_rows_left_out_without_config():
    text = table(CASES / "signoff_run", LIMITS)
    assert "rotation_after_steps" not in text


def test_missing_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        table(tmp_path, LIMITS)


def test_model_curve_slopes():
    import numpy as np
    from records.plots import model_curve

    offsets = np.array([1e5, 1e6])
    white = model_curve(-120.0, -300.0, offsets)
    flicker = model_curve(-300.0, -120.0, offsets)
    both = model_curve(-120.0, -120.0, offsets)
    assert white == pytest.approx([-100.0, -120.0], abs=1e-6)
    assert flicker == pytest.approx([-90.0, -120.0], abs=1e-6)
    assert both[1] == pytest.approx(-120.0 + 10 * np.log10(2), abs=1e-6)
