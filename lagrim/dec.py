"""Decoder truth table from the transistor netlist"""

import argparse
import os
import sys

import numpy as np

from lagrim.waves import column, read_wrdata

BITS = ("b0_drive", "b1_drive", "b2_drive")
LINES = ("t1", "t2", "t3", "t4", "t5", "t6", "t7")
CODES = range(8)
HIGH = 0.9
LOW = 0.1
SETTLE_S = 2e-9


def expected(code):
    """Thermometer lines of a code: tk is high when the code is k or more."""
    return tuple(code >= k for k in range(1, len(LINES) + 1))


def driven_codes(data, vdd, path="waveform"):
    """Code the bench drives at every sample, from its three source-side bits."""
    bits = [column(data, name, path) > vdd / 2 for name in BITS]
    return bits[0] * 1 + bits[1] * 2 + bits[2] * 4


def holds(time, codes, settle):
    """(code, last sample index) of every hold of one code that lasts at least settle."""
    starts = np.concatenate(([0], np.flatnonzero(np.diff(codes)) + 1))
    ends = np.concatenate((starts[1:] - 1, [len(codes) - 1]))
    return [(int(codes[start]), int(end)) for start, end in zip(starts, ends)
            if time[end] - time[start] >= settle]


def line_levels(data, index, vdd, path="waveform"):
    """Each line at one sample: True high, False low, None between the two bands."""
    levels = []
    for name in LINES:
        volts = column(data, name, path)[index]
        levels.append(True if volts > HIGH * vdd else False if volts < LOW * vdd else None)
    return tuple(levels)


def wrong_codes(data, stop, settle=SETTLE_S, path="waveform"):
    """Codes whose lines differ from the table at the end of any hold, and the misses found."""
    time = column(data, "time", path)
    if time[-1] < stop * (1 - 1e-6):
        raise ValueError(f"{path}: ends at {time[-1] * 1e9:.3f} ns, before the bench's stop at "
                         f"{stop * 1e9:.3f} ns")
    vdd = float(np.median(column(data, "vdd", path)))
    if not vdd > 0:
        raise ValueError(f"{path}: supply is {vdd:.4g} V")

    # judge each hold at its last sample
    found = holds(time, driven_codes(data, vdd, path), settle)
    visited = {code for code, _ in found}
    missing = sorted(set(CODES) - visited)
    if missing:
        raise ValueError(f"{path}: codes {', '.join(map(str, missing))} are never held for "
                         f"{settle * 1e9:.1f} ns")
    wrong, misses = set(), []
    for code, index in found:
        levels = line_levels(data, index, vdd, path)
        if levels != expected(code):
            wrong.add(code)
            misses.append((code, float(time[index]), levels))
    return len(wrong), misses


def report(message):
    print(f"dec: {message}", file=sys.stderr, flush=True)


def show(levels):
    return "".join("x" if level is None else str(int(level)) for level in levels)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lagrim.dec",
        description="Number of codes whose seven decoder lines differ from the thermometer table.")
    parser.add_argument("file", metavar="FILE", help="wrdata file, relative to SIGNOFF_DIR when that is set")
    parser.add_argument("--stop", type=float, required=True,
                        help="the bench's stop time in ns; a record that ends earlier is refused")
    parser.add_argument("--settle", type=float, default=SETTLE_S * 1e9,
                        help="least hold in ns before a code is judged (default 2)")
    arguments = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    path = os.path.join(folder, arguments.file) if folder else arguments.file

    try:
        data = read_wrdata(path)
        report(f"read {arguments.file}: {len(data['time'])} points")
        count, misses = wrong_codes(data, arguments.stop * 1e-9, arguments.settle * 1e-9, arguments.file)
    except ValueError as error:
        report(f"no figures: {error}")
        return 1

    # t1 first, as the table is written
    for code, time, levels in misses:
        print(f"# code {code} at {time * 1e9:.3f} ns: t1..t7 read {show(levels)} against "
              f"{show(expected(code))}")
    print(f"wrong_codes = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
