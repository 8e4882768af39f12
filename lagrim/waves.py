"""Waveform files and crossings"""

import re

import numpy as np


def bare_name(column):
    """Node name of a wrdata column: v(xdut.out0) and v(out0) both give out0."""
    name = column.strip().lower()
    voltage = re.fullmatch(r"v\(([^,()]+)\)", name)
    if voltage:
        name = voltage.group(1)
    elif "(" in name:
        return name
    return name.rsplit(".", 1)[-1]


def read_wrdata(path):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by bare node name."""
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from error
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # refuse a file cut inside its last line, whose last number may still parse
    if not text.endswith("\n"):
        raise ValueError(f"{path}: the last line has no end, so the file was cut short")

    # check the header
    header = lines[0][1].split()
    keys = [bare_name(column) for column in header]
    if keys[0] != "time":
        raise ValueError(f"{path}: first column is {header[0]!r}, not time")
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise ValueError(f"{path}: columns {', '.join(repeated)} appear more than once")
    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows of data")

    # check every row's width
    for number, line in rows:
        if len(line.split()) != len(header):
            raise ValueError(f"{path}:{number}: {len(line.split())} fields under a header of {len(header)}")

    # convert, and find the bad field only when the fast way fails
    try:
        values = np.array(" ".join(line for _, line in rows).split(), dtype=float)
    except ValueError:
        for number, line in rows:
            for field in line.split():
                try:
                    float(field)
                except ValueError:
                    raise ValueError(f"{path}:{number}: {field!r} is not a number") from None
        raise
    values = values.reshape(len(rows), len(header))
    if not np.all(np.isfinite(values)):
        index = int(np.argwhere(~np.isfinite(values))[0][0])
        raise ValueError(f"{path}:{rows[index][0]}: value is not finite")

    # check time
    time = values[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise ValueError(f"{path}:{rows[index][0]}: time does not increase ({time[index]!r})")
    return {key: values[:, column].copy() for column, key in enumerate(keys)}


def column(data, name, path="waveform"):
    """One column, or a ValueError that names what is missing."""
    if name not in data:
        raise ValueError(f"{path}: no column {name} (has {', '.join(sorted(data))})")
    return data[name]


def crossings(t, v, level, edge):
    """Times at which v crosses level on the given edge, interpolated linearly."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("time and signal must be one-dimensional arrays of one length")

    # mark edges between samples
    # A sample exactly at the level counts as high, so a touch gives one rise and one fall.
    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif edge == "fall":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    # interpolate
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def check_window(t, window):
    """The window (t0, t1) in seconds, checked to lie inside the record."""
    if window is None:
        return float(t[0]), float(t[-1])
    t0, t1 = (float(x) for x in window)
    if not t1 > t0:
        raise ValueError(f"window {t0:.6g} to {t1:.6g} s is empty")
    slack = 1e-6 * (t1 - t0)
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise ValueError(
            f"window {t0 * 1e9:.3f} to {t1 * 1e9:.3f} ns is not inside the record "
            f"({t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns)")
    return t0, t1


def rising_edges(t, v, level, window):
    """Rising crossings inside the window, at least three, toggling to both ends of it."""
    t0, t1 = check_window(t, window)
    rises = crossings(t, v, level, "rise")
    rises = rises[(rises >= t0) & (rises <= t1)]
    if len(rises) < 3:
        raise ValueError(f"{len(rises)} rising crossings of {level:.4g} in the window, need at least 3")

    # refuse a signal that stops toggling inside the window
    longest = np.max(np.diff(rises))
    if rises[0] - t0 > 1.5 * longest or t1 - rises[-1] > 1.5 * longest:
        raise ValueError(f"signal stops crossing {level:.4g} inside the window")
    return rises


def mean_level(t, v, window):
    """Time-weighted mean of v over the window (ngspice steps are uneven)."""
    t0, t1 = check_window(t, window)
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two samples in the window")
    ts, vs = t[inside], v[inside]
    return float(np.sum((vs[1:] + vs[:-1]) * np.diff(ts)) / 2 / (ts[-1] - ts[0]))


def cycle_extremes(t, v, rises):
    """Lowest and highest sample of v in each cycle between successive rises."""
    lows, highs = [], []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 4:
            raise ValueError(f"cycle at {start * 1e9:.3f} ns has fewer than 4 samples")
        lows.append(np.min(v[inside]))
        highs.append(np.max(v[inside]))
    return np.array(lows), np.array(highs)


def running_mean(t, v, span):
    """Mean of v over a span centred on each sample, moved inward at the ends of the record.

    Over one period it removes the oscillation and follows a drifting common mode."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not 0 < span <= t[-1] - t[0]:
        raise ValueError(f"a running mean over {span:.4g} s does not fit the record")
    integral = np.concatenate(([0.0], np.cumsum((v[1:] + v[:-1]) / 2 * np.diff(t))))
    start = np.clip(t - span / 2, t[0], t[-1] - span)
    return (np.interp(start + span, t, integral) - np.interp(start, t, integral)) / span
