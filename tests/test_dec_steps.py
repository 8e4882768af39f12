"""Code sources of the dec bench"""

import os
import re
import sys
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import dec_steps  # noqa: E402


def times_ns(points):
    return [float(time.rstrip("n")) for time, _ in points]


def test_every_step_once():
    sequence = dec_steps.code_circuit()
    steps = list(zip(sequence, sequence[1:]))
    assert len(steps) == 56
    assert len(set(steps)) == 56
    assert all(a != b for a, b in steps)
    assert sequence[0] == sequence[-1] == 0


@pytest.mark.parametrize("bit", range(3))
def test_edges_follow_the_code(bit):
    sequence = dec_steps.code_circuit()
    points = dec_steps.pwl(sequence, bit)
    times = times_ns(points)
    assert times == sorted(times) and len(set(times)) == len(times)

    # each edge is 0.1 ns long and sits at a hold boundary where the bit changes
    changes = [index for index in range(1, len(sequence))
               if (sequence[index] ^ sequence[index - 1]) >> bit & 1]
    starts = times[1::2]
    assert starts == [index * dec_steps.HOLD_NS for index in changes]
    assert all(end - start == pytest.approx(dec_steps.EDGE_NS) for start, end in zip(times[1::2], times[2::2]))


def test_holds_long_enough_for_the_truth_check():
    assert dec_steps.HOLD_NS - dec_steps.EDGE_NS >= 2.0


def test_deck_matches_the_generator():
    with open(os.path.join(ROOT, "benches", "dec.sp")) as handle:
        deck = handle.read()
    block = "\n".join(dec_steps.sources(dec_steps.code_circuit()))
    assert block in deck


def test_post_stops_where_the_deck_stops():
    stop_ns = len(dec_steps.code_circuit()) * dec_steps.HOLD_NS
    with open(os.path.join(ROOT, "benches", "dec.sp")) as handle:
        tran = re.search(r"^tran\s+\S+\s+(\S+)n\s*$", handle.read(), re.M)
    assert float(tran.group(1)) == stop_ns
    with open(os.path.join(ROOT, "signoff", "lagrim.toml"), "rb") as handle:
        benches = tomllib.load(handle)["bench"]
    post = next(bench["post"] for bench in benches if bench["name"] == "dec")
    assert f"--stop {stop_ns:g}" in post


def test_deck_without_markers_is_refused(tmp_path):
    deck = tmp_path / "dec.sp"
    deck.write_text("title\n.end\n")
    assert dec_steps.main(["--deck", str(deck)]) == 1
    assert deck.read_text() == "title\n.end\n"


def test_inner_nodes_of_a_known_cell(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text("* cell\n.subckt lagrim_dec a y vdd vss\n"
                    "xn mid a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1\n"
                    "xp mid a vdd vdd sky130_fd_pr__pfet_01v8\n+ L=0.15 W=2\n"
                    "xc y vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4\n"
                    "xr mid y vss sky130_fd_pr__res_high_po W=0.35 L=2.5\n.ends\n")
    assert dec_steps.inner_nodes(str(cell)) == ["mid"]
    assert "v(xdut.mid)" in " ".join(dec_steps.saves(["mid"]))


def test_cell_without_nodes_is_refused(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text("* cell\n.subckt lagrim_dec a y\n.ends\n")
    with pytest.raises(ValueError, match="no subcircuit nodes"):
        dec_steps.inner_nodes(str(cell))
