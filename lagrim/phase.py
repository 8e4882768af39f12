"""Zero-crossing phase extractor"""

import argparse
import os
import re
import sys

import numpy as np

from lagrim.waves import (check_window, column, crossings, cycle_extremes, mean_level,
                          read_wrdata, rising_edges, running_mean)

OUTPUTS = ("out0", "out1", "out2", "out3", "out4", "out5")
TANKS = ("t1p", "t2p", "t3p", "t1n", "t2n", "t3n")
SPACING_DEG = 60.0
ROTATION_BAND_DEG = (30.0, 90.0)
WINDOW_S = 10e-9
AMPLITUDE_TOLERANCE = 0.1
AMPLITUDE_FLOOR_V = 0.1
STARTUP_GOOD_CYCLES = 10
LOCK_SPREAD_DEG = 5.0
FREQUENCY_TOLERANCE = 0.005
CYCLE_SPREAD = 1.5
SUPPLY_UP = 1e-3


def period(t, v, level, window):
    """Mean period from the rising crossings in the window."""
    rises = rising_edges(t, v, level, window)
    return (rises[-1] - rises[0]) / (len(rises) - 1)


def circular_mean_deg(angles):
    """Mean of angles in degrees, taken on the circle, in 0..360."""
    angles = np.radians(np.asarray(angles, dtype=float))
    vector = np.mean(np.exp(1j * angles))
    if abs(vector) < 1e-9:
        raise ValueError("angles spread evenly round the circle have no mean")
    return float(np.degrees(np.angle(vector)) % 360.0)


def lag(t, first, second, level_first, level_second, window):
    """Lag in degrees of second's rising crossings after first's, averaged over the window.

    A pair whose per-cycle lags spread by more than LOCK_SPREAD_DEG is not locked and is
    refused, because its mean would still look like a believable spacing."""
    rises = rising_edges(t, first, level_first, window)
    cycle = (rises[-1] - rises[0]) / (len(rises) - 1)
    later = crossings(t, second, level_second, "rise")

    # pair each rise of the first with the next rise of the second
    index = np.searchsorted(later, rises, side="left")
    paired = index < len(later)
    if np.count_nonzero(paired) < 2:
        raise ValueError("the second signal has no rising crossings to pair with")
    delays = later[index[paired]] - rises[paired]
    angles = 360.0 * delays / cycle
    mean = circular_mean_deg(angles)

    # refuse a drifting pair
    spread = np.abs((angles - mean + 180.0) % 360.0 - 180.0)
    if np.max(spread) > LOCK_SPREAD_DEG:
        raise ValueError(f"per-cycle lags spread by {np.max(spread):.1f} deg about their mean "
                         f"{mean:.1f} deg: not locked")
    return mean


def steady_period(t, v, level, window):
    """Mean period of a signal with no dropped pulse in the window.

    A dropped pulse shows as a cycle CYCLE_SPREAD times the median, which the mean over
    the window would hide."""
    cycles = np.diff(rising_edges(t, v, level, window))
    if np.max(cycles) > CYCLE_SPREAD * np.median(cycles):
        raise ValueError(f"drops a pulse (a cycle of {np.max(cycles) * 1e12:.1f} ps against a "
                         f"median of {np.median(cycles) * 1e12:.1f} ps)")
    return float(np.mean(cycles))


def off_frequency(periods):
    """Indices of the periods more than FREQUENCY_TOLERANCE from their median."""
    periods = np.asarray(periods, dtype=float)
    if periods.size == 0:
        raise ValueError("no periods to compare")
    return [int(k) for k in np.flatnonzero(np.abs(periods / np.median(periods) - 1)
                                           > FREQUENCY_TOLERANCE)]


def _levels(level, count):
    levels = np.broadcast_to(np.asarray(level, dtype=float), (count,))
    return [float(x) for x in levels]


def phase_lags(t, signals, level, window):
    """Lag of each signal after signal 0, in degrees 0..360 (level: one, or one a signal)."""
    levels = _levels(level, len(signals))
    lags = [0.0]
    for signal, signal_level in zip(signals[1:], levels[1:]):
        lags.append(lag(t, signals[0], signal, levels[0], signal_level, window))
    return np.array(lags)


def spacings(t, signals, level, window):
    """Adjacent spacings s_k from signal k-1 to signal k, s_0 from the last signal to signal 0.

    Each is measured between the two neighbours directly, which equals lag(k) - lag(k-1)
    modulo 360 and does not depend on signal 0 toggling.
    """
    levels = _levels(level, len(signals))
    count = len(signals)
    if count < 2:
        raise ValueError("spacings need at least two signals")
    return np.array([lag(t, signals[k - 1], signals[k], levels[k - 1], levels[k], window)
                     for k in range(count)])


def spacing_error(values):
    """Worst |s - 60| of the spacings."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("spacing error needs finite spacings")
    return float(np.max(np.abs(values - SPACING_DEG)))


def rotation_ok(values):
    """True when every spacing lies inside the rotation band."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("rotation needs spacings")
    low, high = ROTATION_BAND_DEG
    return bool(np.all((values > low) & (values < high)))


def duty(t, v, level, window):
    """Percent of each period spent above the level, averaged over the window."""
    rises = rising_edges(t, v, level, window)
    falls = crossings(t, v, level, "fall")

    # find the fall inside each cycle
    index = np.searchsorted(falls, rises[:-1], side="right")
    if np.any(index >= len(falls)) or np.any(falls[index] >= rises[1:]):
        raise ValueError("a cycle in the window has no falling crossing")
    high = falls[index] - rises[:-1]
    return float(100.0 * np.mean(high / np.diff(rises)))


def amplitude(t, v, window):
    """Per-cycle (max - min) / 2, cycles taken at the signal's own mean."""
    level = mean_level(t, v, window)
    lows, highs = cycle_extremes(t, v, rising_edges(t, v, level, window))
    return (highs - lows) / 2


def amplitude_held(amps, tolerance=AMPLITUDE_TOLERANCE, floor=AMPLITUDE_FLOOR_V):
    """True when every cycle's amplitude lies within tolerance of the mean, and above floor."""
    amps = np.asarray(amps, dtype=float)
    if amps.size == 0:
        raise ValueError("no cycles to judge the amplitude by")
    mean = np.mean(amps)
    return bool(np.all(np.abs(amps - mean) <= tolerance * mean) and np.all(amps > floor))


def full_swing(t, v, vdd, window):
    """True when every cycle in the window goes below 10 % and above 90 % of vdd."""
    try:
        rises = rising_edges(t, v, vdd / 2, window)
    except ValueError:
        return False
    lows, highs = cycle_extremes(t, v, rises)
    return bool(np.all(lows < 0.1 * vdd) and np.all(highs > 0.9 * vdd))


# Command line

class Refusal(Exception):
    """A figure that cannot be given, with the reason."""


def report(message):
    print(f"phase: {message}", file=sys.stderr, flush=True)


def figure(name, value, digits):
    text = f"{value:.{digits}f}"
    print(f"{name} = {text.lstrip('-') if float(text) == 0 else text}", flush=True)


def locate(path):
    folder = os.environ.get("SIGNOFF_DIR")
    return os.path.join(folder, path) if folder else path


def load(path, stop):
    """A wrdata file, refused unless it reaches the bench's stop time (in s)."""
    data = read_wrdata(locate(path))
    end = data["time"][-1]
    report(f"read {path}: {len(data['time'])} points, "
           f"{data['time'][0] * 1e9:.3f} to {end * 1e9:.3f} ns")
    if end < stop * (1 - 1e-6):
        raise ValueError(f"{path}: the record ends at {end * 1e9:.3f} ns, short of the bench's "
                         f"stop time {stop * 1e9:.3f} ns")
    return data


def window_of(data, arguments):
    t = data["time"]
    t1 = t[-1] if arguments.t1 is None else arguments.t1 * 1e-9
    t0 = t1 - WINDOW_S if arguments.t0 is None else arguments.t0 * 1e-9
    window = check_window(t, (t0, t1))
    report(f"window {window[0] * 1e9:.3f} to {window[1] * 1e9:.3f} ns")
    return window


def supply(arguments):
    if arguments.vdd is not None:
        return arguments.vdd
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise ValueError("no supply voltage: give --vdd or set SIGNOFF_VDD")
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_VDD is {text!r}, not a number") from None


def tank_check(data, path, window, floor):
    """Mean amplitude of each tank node, and the reasons any of them fails."""
    t = data["time"]
    tanks = [column(data, name, path) for name in TANKS]
    reasons, amps = [], []
    for name, v in zip(TANKS, tanks):
        try:
            cycle_amps = amplitude(t, v, window)
        except ValueError as error:
            reasons.append(f"{name}: {error}")
            continue
        if not amplitude_held(cycle_amps, floor=floor):
            reasons.append(f"{name}: amplitude not held ({np.min(cycle_amps):.4f} to "
                           f"{np.max(cycle_amps):.4f} V over {len(cycle_amps)} cycles)")
        amps.append(float(np.mean(cycle_amps)))
    return amps, reasons


def tank_spacings(data, path, window, floor):
    """Spacings, amplitudes and frequency of six held tank nodes in the designed rotation.

    All six must share one frequency. Each node's crossings are taken against its own mean
    over one period around them: the centre taps settle over tens of ns, and a common mode
    20 mV apart between nodes would move a crossing at a fixed level by about 1 deg."""
    t = data["time"]
    amps, reasons = tank_check(data, path, window, floor)
    if reasons:
        raise Refusal("; ".join(reasons))
    tanks = [column(data, name, path) for name in TANKS]
    levels = [mean_level(t, v, window) for v in tanks]
    periods = [steady_period(t, v, level, window) for v, level in zip(tanks, levels)]
    if off_frequency(periods):
        raise Refusal("tank nodes at different frequencies: " + " ".join(
            f"{1e-9 / value:.4f}" for value in periods) + " GHz")
    cycle = float(np.median(periods))
    values = spacings(t, [v - running_mean(t, v, cycle) for v in tanks], 0.0, window)
    if not rotation_ok(values):
        raise Refusal("rotation is not the designed one (tank spacings "
                      + " ".join(f"{value:.1f}" for value in values) + " deg)")
    return values, amps, 1.0 / period(t, tanks[0], levels[0], window)


def output_check(data, path, vdd, window):
    """Full swing and spacing of each output: per-output flags, spacings and reasons."""
    t = data["time"]
    outputs = [column(data, name, path) for name in OUTPUTS]
    reasons = []

    # judge swing
    swings = [full_swing(t, v, vdd, window) for v in outputs]
    reasons += [f"{name} not at full swing" for name, ok in zip(OUTPUTS, swings) if not ok]

    # demand one frequency, pulse for pulse
    periods = {}
    for k, name in enumerate(OUTPUTS):
        if swings[k]:
            try:
                periods[k] = steady_period(t, outputs[k], vdd / 2, window)
            except ValueError as error:
                swings[k] = False
                reasons.append(f"{name} {error}")
    if periods:
        for index in off_frequency(list(periods.values())):
            k = list(periods)[index]
            swings[k] = False
            reasons.append(f"{OUTPUTS[k]} runs at {1e-9 / periods[k]:.4f} GHz, apart from the others")

    # measure each output after the one before it
    values = []
    low, high = ROTATION_BAND_DEG
    for k, name in enumerate(OUTPUTS):
        before = OUTPUTS[k - 1]
        try:
            value = lag(t, outputs[k - 1], outputs[k], vdd / 2, vdd / 2, window)
        except ValueError as error:
            reasons.append(f"spacing {before} to {name}: {error}")
            value = None
        else:
            if not low < value < high:
                reasons.append(f"spacing {before} to {name} is {value:.2f} deg, outside "
                               f"({low:g}, {high:g})")
        values.append(value)
    good = [ok and value is not None and low < value < high for ok, value in zip(swings, values)]
    return good, values, reasons


def locked(data, path, vdd, window, floor, outputs=None):
    """Spacings and tank amplitudes of a locked circuit in the designed rotation, or a Refusal."""
    good, values, reasons = outputs or output_check(data, path, vdd, window)
    amps, tank_reasons = tank_check(data, path, window, floor)
    reasons = reasons + tank_reasons
    if reasons:
        raise Refusal("; ".join(reasons))
    if not rotation_ok(values):
        raise Refusal("rotation is not the designed one")
    return np.array(values), amps


def mode_run(arguments):
    path = arguments.files[0]
    data = load(path, arguments.stop * 1e-9)
    vdd = supply(arguments)
    window = window_of(data, arguments)

    # count good outputs
    # A count under six is a measurement, not an error: it is printed and the run ends
    # normally with the other figures withheld, so a dead or reversed circuit fails the
    # function rows rather than voiding the run.
    outputs = output_check(data, path, vdd, window)
    good, _, reasons = outputs
    print(f"good_phases = {sum(good)}", flush=True)
    if sum(good) < len(OUTPUTS):
        report("run: other figures withheld: " + "; ".join(reasons))
        return
    values, amps = locked(data, path, vdd, window, arguments.floor, outputs)

    # measure
    t = data["time"]
    duties = [duty(t, data[name], vdd / 2, window) for name in OUTPUTS]
    figure("f_ghz", 1e-9 / period(t, data["out0"], vdd / 2, window), 5)
    figure("amp_v", np.mean(amps), 4)
    figure("duty_min_pct", min(duties), 3)
    figure("duty_max_pct", max(duties), 3)
    figure("spacing_err_deg", spacing_error(values), 4)


def mode_phases(arguments):
    path = arguments.files[0]
    data = load(path, arguments.stop * 1e-9)
    window = window_of(data, arguments)

    # count good outputs alone, for benches that judge something else
    good, _, reasons = output_check(data, path, supply(arguments), window)
    print(f"good_phases = {sum(good)}", flush=True)
    if reasons:
        report("phases: " + "; ".join(reasons))


def mode_skew(arguments):
    path = arguments.files[0]
    data = load(path, arguments.stop * 1e-9)
    vdd = supply(arguments)
    window = window_of(data, arguments)
    values, amps = locked(data, path, vdd, window, arguments.floor)
    figure("spacing_err_deg", spacing_error(values), 4)
    figure("amp_v", np.mean(amps), 4)
    figure("f_ghz", 1e-9 / period(data["time"], data["out0"], vdd / 2, window), 5)


def mode_mismatch(arguments):
    path = arguments.files[0]
    data = load(path, arguments.stop * 1e-9)
    vdd = supply(arguments)
    window = window_of(data, arguments)
    values, amps = locked(data, path, vdd, window, arguments.floor)
    figure("spacing_dev_deg", values[1] - SPACING_DEG, 4)
    for k, value in enumerate(values):
        figure(f"spacing{k}_deg", value, 4)
    figure("amp_v", np.mean(amps), 4)


def code_of(path):
    match = re.search(r"(\d+)$", os.path.splitext(os.path.basename(path))[0])
    if not match:
        raise ValueError(f"{path}: no code number at the end of the file name")
    return int(match.group(1))


def mode_tune(arguments):
    codes = {}
    for path in arguments.files:
        code = code_of(path)
        if code in codes:
            raise ValueError(f"code {code} given twice ({codes[code]}, {path})")
        codes[code] = path
    if sorted(codes) != list(range(8)):
        raise ValueError(f"tune needs codes 0 to 7 once each, got {sorted(codes)}")

    # measure each code on its own
    frequencies, amplitudes, reasons = {}, {}, []
    for code in range(8):
        path = codes[code]
        try:
            data = load(path, arguments.stop * 1e-9)
            window = window_of(data, arguments)
            _, amps, frequency = tank_spacings(data, path, window, arguments.floor)
            frequencies[code] = 1e-9 * frequency
            amplitudes[code] = float(np.mean(amps))
        except (Refusal, ValueError) as error:
            reasons.append(f"code {code}: {error}")
            continue
        figure(f"f_code{code}_ghz", frequencies[code], 5)

    # summarise only what held
    if 0 in amplitudes:
        figure("amp_code0_v", amplitudes[0], 4)
    if 7 in amplitudes:
        figure("amp_code7_v", amplitudes[7], 4)
    if reasons:
        raise Refusal("; ".join(reasons))
    steps = [abs(frequencies[k] - frequencies[k - 1]) for k in range(1, 8)]
    figure("max_step_mhz", 1e3 * max(steps), 3)


def mode_rotation(arguments):
    for path in arguments.files:
        stem = re.sub(r"[^a-z0-9_]", "_", os.path.splitext(os.path.basename(path))[0].lower())
        data = load(path, arguments.stop * 1e-9)
        window = window_of(data, arguments)
        t = data["time"]

        # judge the tank nodes alone, so that the buffers play no part
        amps, reasons = tank_check(data, path, window, arguments.floor)
        if reasons:
            raise Refusal("; ".join(reasons))
        tanks = [column(data, name, path) for name in TANKS]
        levels = [mean_level(t, v, window) for v in tanks]
        values = spacings(t, tanks, levels, window)
        opposite = rotation_ok(360.0 - values)
        report(f"{stem}: tank spacings " + " ".join(f"{value:.1f}" for value in values) + " deg")
        if not rotation_ok(values) and not opposite:
            raise Refusal(f"{stem}: tanks are in neither rotation")
        print(f"{stem}_designed = {0 if opposite else 1}", flush=True)
        figure(f"{stem}_amp_v", np.mean(amps), 4)


def enable_time(data, path, vdd):
    """en's first rise through vdd/2, or the supply's arrival at vdd if that is later, in s.

    A record that carries the supply (column vdd) counts from the later of the two, so that
    with en tied high the start is counted from the end of the supply's ramp.
    """
    t = data["time"]
    enable = crossings(t, column(data, "en", path), vdd / 2, "rise")
    if len(enable) == 0:
        raise Refusal("en never rises through vdd/2")
    if "vdd" not in data:
        return enable[0]
    up = np.flatnonzero(column(data, "vdd", path) >= vdd * (1 - SUPPLY_UP))
    if len(up) == 0:
        raise Refusal(f"the supply never reaches {vdd * (1 - SUPPLY_UP):.4f} V")
    return max(enable[0], t[up[0]])


def startup_time(data, path, vdd, tanks=False):
    """Time from enable to the first of at least 10 good cycles that last to the end, in s.

    With tanks, the tank nodes are judged in place of the outputs: each is cut at its own
    mean over the last window, and a cycle is at full swing when its amplitude is at least
    90 % of that window's mean amplitude.
    """
    t = data["time"]
    enable = enable_time(data, path, vdd)
    names = TANKS if tanks else OUTPUTS
    signals = [column(data, name, path) for name in names]
    if tanks:
        window = check_window(t, (t[-1] - WINDOW_S, t[-1]))
        levels = [mean_level(t, v, window) for v in signals]
        finals = [float(np.mean(amplitude(t, v, window))) for v in signals]
    else:
        levels = [vdd / 2] * len(signals)

    # cut cycles at the first signal's rises after enable
    rises = crossings(t, signals[0], levels[0], "rise")
    rises = rises[rises >= enable]
    if len(rises) < STARTUP_GOOD_CYCLES + 1:
        raise Refusal(f"{names[0]} has {len(rises)} rising crossings after enable")
    edges = [crossings(t, v, level, "rise") for v, level in zip(signals, levels)]

    # refuse outputs that die before the end of the record
    cycle = float(np.median(np.diff(rises)))
    if t[-1] - rises[-1] > CYCLE_SPREAD * cycle:
        raise Refusal(f"out0 stops toggling {(t[-1] - rises[-1]) * 1e9:.3f} ns before the end "
                      f"of the record")

    # judge swing and spacing cycle by cycle
    good = []
    low, high = ROTATION_BAND_DEG
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = (t >= start) & (t <= stop)
        if tanks:
            swing = all(np.max(v[inside]) - np.min(v[inside]) >= 2 * 0.9 * final
                        for v, final in zip(signals, finals))
        else:
            swing = all(np.min(v[inside]) < 0.1 * vdd and np.max(v[inside]) > 0.9 * vdd
                        for v in signals)
        lags = []
        for times in edges:
            index = np.searchsorted(times, start, side="left")
            lags.append(360.0 * (times[index] - start) / (stop - start)
                        if index < len(times) else np.inf)
        steps = [lags[k] - lags[k - 1] for k in range(1, len(lags))] + [360.0 - lags[-1]]
        good.append(swing and all(low < step < high for step in steps))

    # find the run of good cycles that reaches the end
    good = np.array(good)
    bad = np.flatnonzero(~good)
    first = 0 if len(bad) == 0 else bad[-1] + 1
    if len(good) - first < STARTUP_GOOD_CYCLES:
        raise Refusal(f"{len(good) - first} good cycles at the end, need {STARTUP_GOOD_CYCLES}")
    return rises[first] - enable


def mode_startup(arguments):
    vdd = supply(arguments)
    times, reasons = {}, []
    for path in arguments.files:
        stem = re.sub(r"[^a-z0-9_]", "_", os.path.splitext(os.path.basename(path))[0].lower())
        if stem in times:
            raise ValueError(f"two files named {stem}")
        try:
            times[stem] = startup_time(load(path, arguments.stop * 1e-9), path, vdd, arguments.tanks)
        except (Refusal, ValueError) as error:
            reasons.append(f"{path}: {error}")
            times[stem] = None
            continue
        figure(f"t_{stem}_ns", times[stem] * 1e9, 3)
    if reasons:
        raise Refusal("; ".join(reasons))
    figure("t_ns", max(times.values()) * 1e9, 3)


def mode_tank(arguments):
    path = arguments.files[0]
    data = load(path, arguments.stop * 1e-9)
    window = window_of(data, arguments)
    values, amps, frequency = tank_spacings(data, path, window, arguments.floor)
    report("tank spacings " + " ".join(f"{value:.3f}" for value in values) + " deg")
    figure("spacing_err_deg", spacing_error(values), 4)
    figure("amp_v", np.mean(amps), 4)
    figure("f_ghz", 1e-9 * frequency, 5)


MODES = {"run": mode_run, "phases": mode_phases, "skew": mode_skew, "mismatch": mode_mismatch,
         "tune": mode_tune, "startup": mode_startup, "rotation": mode_rotation, "tank": mode_tank}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lagrim.phase",
                                     description="Phase, spacing, duty and amplitude figures.")
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("files", nargs="+", metavar="FILE",
                        help="wrdata file, relative to SIGNOFF_DIR when that is set")
    parser.add_argument("--vdd", type=float, help="supply in V (default: SIGNOFF_VDD)")
    parser.add_argument("--t0", type=float, help="window start in ns (default: 10 ns before its end)")
    parser.add_argument("--t1", type=float, help="window end in ns (default: end of the file)")
    parser.add_argument("--stop", type=float, required=True,
                        help="the bench's stop time in ns; a record that ends earlier is refused")
    parser.add_argument("--tanks", action="store_true",
                        help="startup: judge the tank nodes in place of the outputs")
    parser.add_argument("--floor", type=float, default=AMPLITUDE_FLOOR_V,
                        help="least tank amplitude in V taken as oscillating")
    arguments = parser.parse_args(argv)
    if arguments.mode not in ("tune", "startup", "rotation") and len(arguments.files) != 1:
        parser.error(f"{arguments.mode} takes one file")

    try:
        MODES[arguments.mode](arguments)
    except (Refusal, ValueError) as error:
        report(f"{arguments.mode}: figures withheld: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
