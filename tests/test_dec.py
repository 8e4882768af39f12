"""Decoder truth table tests"""

import os

import numpy as np
import pytest

from lagrim import dec
from tests.command import run_module

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.89
HOLD = 12e-9
SEQUENCE = [0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 0, 7, 1, 2, 1, 3, 1, 4, 1, 5, 1, 6, 1, 7,
            2, 3, 2, 4, 2, 5, 2, 6, 2, 7, 3, 4, 3, 5, 3, 6, 3, 7, 4, 5, 4, 6, 4, 7, 5, 6, 5, 7, 6, 7, 0]
STOP = len(SEQUENCE) * HOLD


def decoder_columns(table=dec.expected, sequence=SEQUENCE, step=0.05e-9, lag=1e-9):
    """Source bits and seven lines, each line settling to table(code) lag after the step."""
    time = np.arange(0.0, len(sequence) * HOLD + step / 2, step)
    index = np.minimum((time // HOLD).astype(int), len(sequence) - 1)
    codes = np.array(sequence)[index]
    settled = np.array(sequence)[np.maximum(((time - lag) // HOLD).astype(int), 0)]
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    for bit in range(3):
        columns[f"v(b{bit}_drive)"] = VDD * ((codes >> bit) & 1)
    lines = np.array([table(code) for code in settled], dtype=float)
    for k in range(7):
        columns[f"v(xdut.t{k + 1})"] = VDD * lines[:, k]
    return columns


def cli(*arguments):
    code, figures, _ = run_module("lagrim.dec", arguments)
    return code, figures


def one_wrong(code, line):
    """The table with one line of one code flipped."""
    def table(asked):
        levels = list(dec.expected(asked))
        if asked == code:
            levels[line] = not levels[line]
        return tuple(levels)
    return table


def test_table():
    assert dec.expected(0) == (False,) * 7
    assert dec.expected(7) == (True,) * 7
    assert dec.expected(3) == (True, True, True, False, False, False, False)


def test_right_table_passes(tmp_path, waveforms):
    path = waveforms.write_wrdata(tmp_path / "dec.txt", decoder_columns())
    code, figures = cli(str(path), "--stop", f"{STOP * 1e9:g}")
    assert code == 0
    assert figures["wrong_codes"] == 0


@pytest.mark.parametrize("wrong_code, line", [(0, 0), (3, 3), (5, 2), (7, 6)])
def test_one_wrong_bit_fails(tmp_path, waveforms, wrong_code, line):
    path = waveforms.write_wrdata(tmp_path / "dec.txt", decoder_columns(one_wrong(wrong_code, line)))
    code, figures = cli(str(path), "--stop", f"{STOP * 1e9:g}")
    assert code == 0
    assert figures["wrong_codes"] == 1


def test_swapped_lines_count_each_code(tmp_path, waveforms):
    # t3 and t4 swapped is wrong exactly at code 3
    def swapped(code):
        levels = list(dec.expected(code))
        levels[2], levels[3] = levels[3], levels[2]
        return tuple(levels)
    path = waveforms.write_wrdata(tmp_path / "dec.txt", decoder_columns(swapped))
    code, figures = cli(str(path), "--stop", f"{STOP * 1e9:g}")
    assert code == 0
    assert figures["wrong_codes"] == 1


def test_line_between_levels_is_wrong(tmp_path, waveforms):
    columns = decoder_columns()
    time = columns["time"]
    held_at_six = (np.array(SEQUENCE)[np.minimum((time // HOLD).astype(int), len(SEQUENCE) - 1)] == 6)
    columns["v(xdut.t6)"] = np.where(held_at_six, 0.5 * VDD, columns["v(xdut.t6)"])
    path = waveforms.write_wrdata(tmp_path / "dec.txt", columns)
    code, figures = cli(str(path), "--stop", f"{STOP * 1e9:g}")
    assert code == 0
    assert figures["wrong_codes"] == 1


def test_late_lines_are_judged_at_the_end_of_each_hold(tmp_path, waveforms):
    # lines that settle 3 ns after each step are still right at the end of a 12 ns hold
    path = waveforms.write_wrdata(tmp_path / "dec.txt", decoder_columns(lag=3e-9))
    assert cli(str(path), "--stop", f"{STOP * 1e9:g}") == (0, {"wrong_codes": 0})

    # lines that settle only after the next step are wrong
    path = waveforms.write_wrdata(tmp_path / "dec.txt", decoder_columns(lag=13e-9))
    code, figures = cli(str(path), "--stop", f"{STOP * 1e9:g}")
    assert code == 0
    assert figures["wrong_codes"] == 8


def test_missing_file_fails(tmp_path):
    code, figures = cli(str(tmp_path / "absent.txt"), "--stop", f"{STOP * 1e9:g}")
    assert code != 0
    assert "wrong_codes" not in figures


def test_cut_short_file_fails(tmp_path, waveforms):
    columns = decoder_columns()
    keep = columns["time"] <= STOP / 2
    path = waveforms.write_wrdata(tmp_path / "dec.txt", {name: values[keep] for name, values in columns.items()})
    code, figures = cli(str(path), "--stop", f"{STOP * 1e9:g}")
    assert code != 0
    assert "wrong_codes" not in figures

    # a file cut inside its last line
    text = waveforms.write_wrdata(tmp_path / "whole.txt", decoder_columns()).read_text()
    (tmp_path / "cut.txt").write_text(text[:-7])
    code, figures = cli(str(tmp_path / "cut.txt"), "--stop", f"{STOP * 1e9:g}")
    assert code != 0


def test_unvisited_code_fails(tmp_path, waveforms):
    sequence = [code for code in SEQUENCE if code != 5]
    columns = decoder_columns(sequence=sequence)
    path = waveforms.write_wrdata(tmp_path / "dec.txt", columns)
    code, figures = cli(str(path), "--stop", f"{len(sequence) * HOLD * 1e9:g}")
    assert code != 0
    assert "wrong_codes" not in figures


def test_missing_line_fails(tmp_path, waveforms):
    columns = decoder_columns()
    del columns["v(xdut.t5)"]
    path = waveforms.write_wrdata(tmp_path / "dec.txt", columns)
    code, figures = cli(str(path), "--stop", f"{STOP * 1e9:g}")
    assert code != 0
