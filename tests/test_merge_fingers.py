"""Finger merging of the extracted core"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import merge_fingers  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "fingers.spice")


def devices(lines):
    found = {}
    for line in lines:
        parsed = merge_fingers.parse_device(line)
        if parsed:
            found[parsed[0]] = parsed
    return found


def merged_case():
    with open(CASE) as handle:
        return merge_fingers.merge(handle.readlines())


def test_fingers_either_way_round_merge_with_mean_areas():
    found = devices(merged_case())
    name, nodes, model, pairs = found["X0"]
    assert nodes == ("d", "g", "s", "vss")
    assert pairs["m"] == "2"
    assert pairs["mult"] == "2"
    # X1's drain is on s: its as=3 pairs with X0's ad=1, its ad=4 with X0's as=2
    assert float(pairs["ad"]) == pytest.approx(2.0)
    assert float(pairs["as"]) == pytest.approx(3.0)
    assert float(pairs["pd"]) == pytest.approx(6.0)
    assert float(pairs["ps"]) == pytest.approx(8.0)
    assert "X1" not in found


def test_other_width_and_capacitors_stay_apart_from_transistors():
    found = devices(merged_case())
    assert "m" not in found["X2"][3]
    assert found["X2"][3]["w"] == "10"
    assert found["X3"][3]["m"] == "2"
    assert "X4" not in found
    assert len(found) == 3


def test_wire_capacitors_pass_unchanged():
    lines = merged_case()
    assert "C0 d vss 1.5f\n" in lines
    assert "C1 d s 0.25f\n" in lines


def test_multiplied_device_is_refused():
    with pytest.raises(ValueError, match="already multiplied"):
        merge_fingers.merge(["X0 d g s b sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2\n"])


def test_garbled_device_line_is_refused():
    with pytest.raises(ValueError, match="unparsed"):
        merge_fingers.merge(["X0 d w=5 g s b sky130_fd_pr__nfet_01v8 l=0.15\n"])


def test_missing_or_empty_netlist_fails(tmp_path):
    script = os.path.join(ROOT, "layout", "merge_fingers.py")
    missing = subprocess.run([sys.executable, script, str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    result = subprocess.run([sys.executable, script, str(empty), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no devices" in result.stderr
