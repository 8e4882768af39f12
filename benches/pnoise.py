"""Phase noise estimate"""

# An estimate, not a periodic noise analysis: ngspice has none, and its devices are silent in
# transient. The impulse sensitivity function (ISF) comes from charge injected in transient,
# the noise densities from .noise at the cycle's bias points, and lagrim.isf adds them up
# (A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators",
# IEEE Journal of Solid-State Circuits, 1998).

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lagrim import isf  # noqa: E402
from lagrim.phase import TANKS, amplitude, amplitude_held, rotation_ok, spacings  # noqa: E402
from lagrim.waves import column, crossings, mean_level, read_wrdata  # noqa: E402

# circuit
FIXTURE = ("benches/top.inc", "benches/seeded.inc")
TAPS = ("xdut.ct1", "xdut.ct2", "xdut.ct3")
INJECTED_TANK = "t1p"
INJECTED_TAP = "xdut.ct1"

# schedule
SETTLE_S = 6e-9
PRERUN_CYCLES = 8
TANK_PHASES = 16
TAP_PHASES = 8
SLOT_CYCLES = 8
MEASURE_CYCLES = 3
BLANKS_AFTER = (7, 15, 23)

# injection: a trapezoid, 2 ps edges and 4 ps flat, about 1 % of q_max
EDGE_S = 2e-12
FLAT_S = 4e-12
CHARGE_FRACTION = 0.01
# the node budget's middle (Architecture, section 3), used only to size q before C is measured
NOMINAL_NODE_C = 2.0e-12
CHARGE_FRACTION_RANGE = (0.003, 0.03)

# solver
MAX_STEP_S = 0.5e-12
RELTOL = 1e-5
PARALLEL_RUNS = 2

# noise
OFFSET_HZ = 1e6
TANK_COUNT = 6
TAP_COUNT = 3
FLOOR_LIMIT = 0.1
MATTERS_FRACTION = 0.25


class BenchFailure(Exception):
    """A check that did not pass, or a run that did not complete."""


def say(message):
    print(f"pnoise: {message}", flush=True)


def environment():
    """The signoff variables this bench needs."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchFailure(f"not set: {', '.join(missing)}")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(settings[name]):
            raise BenchFailure(f"{name} names no file: {settings[name]}")
    for path in FIXTURE:
        if not os.path.isfile(os.path.join(ROOT, path)):
            raise BenchFailure(f"missing fixture {path}")
    return settings


# Decks

def deck_head(settings, title):
    lines = [f"* pnoise {title}",
             f".include {settings['SIGNOFF_HEADER']}",
             f".include {settings['SIGNOFF_NETLIST']}"]
    lines += [f".include {os.path.join(ROOT, path)}" for path in FIXTURE]
    return lines


def pulse_train(starts, current):
    """PWL points of one trapezoid a start; zero current keeps the same breakpoints."""
    points = ["0 0"]
    for start, amps in zip(starts, current):
        points += [f"{start:.6e} 0", f"{start + EDGE_S:.6e} {amps:.6e}",
                   f"{start + EDGE_S + FLAT_S:.6e} {amps:.6e}",
                   f"{start + 2 * EDGE_S + FLAT_S:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def transient_deck(settings, name, stop, saved, tank_pulses, tap_pulses):
    """A transient from the seeded steady state with the two injection sources."""
    vectors = " ".join(f"v({node})" for node in saved)
    lines = deck_head(settings, name)
    lines += [
        "* inject into one tank node and one centre tap",
        f"iinjt 0 {INJECTED_TANK} {pulse_train(*tank_pulses)}",
        f"iinjc 0 {INJECTED_TAP} {pulse_train(*tap_pulses)}",
        f".options reltol={RELTOL}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"tran {MAX_STEP_S:.3e} {stop:.6e} 0 {MAX_STEP_S:.3e}",
        f"wrdata {name}.txt {vectors}",
        ".endc",
        ".end",
    ]
    return lines


def noise_deck(settings, bias_points):
    """Every tank node and centre tap held at each bias point; .noise into the injected ones."""
    held = list(TANKS) + list(TAPS)
    lines = deck_head(settings, "noise")
    lines += ["* hold the tank nodes and centre taps"]
    for k, node in enumerate(held):
        lines.append(f"vhold{k} {node} 0 dc 0 ac 0")

    # sense the two injected nodes' currents noiselessly
    tank = held.index(INJECTED_TANK)
    tap = held.index(INJECTED_TAP)
    lines += [f"hsenset senset 0 vhold{tank} 1", f"hsensec sensec 0 vhold{tap} 1"]
    lines += [".control", "set num_threads=1", "set wr_vecnames"]
    for j, (kind, voltages) in enumerate(bias_points):
        source = tank if kind == "tank" else tap
        sense = "senset" if kind == "tank" else "sensec"
        lines += [f"alter vhold{k} = {voltages[node]:.6f}" for k, node in enumerate(held)]
        lines += [f"noise v({sense}) vhold{source} lin 2 {OFFSET_HZ:.6e} {bias_points.frequency:.6e}",
                  "setplot noise1",
                  f"wrdata noise{j}.txt onoise_spectrum",
                  "destroy all"]
    lines += [".endc", ".end"]
    return lines


class BiasPoints(list):
    """(kind, node voltages) pairs, with the carrier frequency."""

    def __init__(self, frequency):
        super().__init__()
        self.frequency = frequency


# Runs

def run(settings, name, lines):
    """Write and run one deck in $SIGNOFF_DIR; raise unless ngspice finished cleanly."""
    folder = settings["SIGNOFF_DIR"]
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    text = open(log).read()
    problems = [line for line in text.splitlines()
                if re.search(r"\berror\b|aborted|timestep too small|singular", line, re.I)]
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit {result.returncode}"
        raise BenchFailure(f"{name}: ngspice failed ({detail}); see {log}")
    if "SPARSE" not in text and name == "noise":
        raise BenchFailure("noise: the run did not use the sparse solver")
    say(f"{name} done")
    return text


def waveform(settings, name, stop):
    """A run's wrdata file, checked to reach the stop time."""
    path = os.path.join(settings["SIGNOFF_DIR"], f"{name}.txt")
    data = read_wrdata(path)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BenchFailure(f"{name}: the run stops at {data['time'][-1] * 1e9:.3f} ns, "
                           f"short of {stop * 1e9:.3f} ns")
    return data


# Measurement

def rises_and_falls(t, v, level):
    return crossings(t, v, level, "rise"), crossings(t, v, level, "fall")


def run_phases(reference, perturbed, levels, frequency, windows):
    """Excess phase in each window, averaged over the six tank nodes and both edges."""
    phases = []
    for window in windows:
        values = []
        for node in TANKS:
            ref_edges = rises_and_falls(reference["time"], reference[node], levels[node])
            pert_edges = rises_and_falls(perturbed["time"], perturbed[node], levels[node])
            for ref, pert in zip(ref_edges, pert_edges):
                values.append(isf.excess_phase(ref, pert, frequency, window))
        phases.append(np.mean(values))
    return np.array(phases)


def schedule(start_rise, period):
    """Slots of the run: (kind, theta, pulse start); blank slots inject nothing."""
    slots = [("tank", 2 * math.pi * j / TANK_PHASES) for j in range(TANK_PHASES)]
    slots += [("tap", 2 * math.pi * j / TAP_PHASES) for j in range(TAP_PHASES)]
    with_blanks = []
    for index, slot in enumerate(slots):
        with_blanks.append(slot)
        if index in BLANKS_AFTER:
            with_blanks.append(("blank", 0.0))

    # centre each pulse on its phase in the slot's second cycle; a rise is theta = 3 pi / 2
    planned = []
    for k, (kind, theta) in enumerate(with_blanks):
        first_rise = start_rise + k * SLOT_CYCLES * period
        delay = np.mod(theta - 1.5 * math.pi, 2 * math.pi) / (2 * math.pi) * period
        centre = first_rise + period + delay
        planned.append((kind, theta, centre - EDGE_S - FLAT_S / 2))
    stop = start_rise + len(with_blanks) * SLOT_CYCLES * period + period / 2
    return planned, stop


def main():
    settings = environment()
    say(f"corner {settings['SIGNOFF_CORNER']}: an estimate from a transient ISF and .noise "
        f"densities (ngspice has no periodic noise analysis)")

    # find the carrier and its phase after settling
    prerun_stop = SETTLE_S + PRERUN_CYCLES / 2.0e9
    nothing = ([], [])
    run(settings, "prerun", transient_deck(settings, "prerun", prerun_stop, [INJECTED_TANK],
                                           nothing, nothing))
    pre = waveform(settings, "prerun", prerun_stop)
    window = (SETTLE_S, prerun_stop)
    level = mean_level(pre["time"], pre[INJECTED_TANK], window)
    rises = crossings(pre["time"], pre[INJECTED_TANK], level, "rise")
    rises = rises[rises >= SETTLE_S]
    if len(rises) < 3:
        raise BenchFailure(f"prerun: {len(rises)} rising crossings after settling; no oscillation")
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    amp_guess = float(np.mean(amplitude(pre["time"], pre[INJECTED_TANK], window)))
    say(f"prerun: {1e-9 / period:.4f} GHz, {amp_guess:.3f} V on {INJECTED_TANK}")

    # plan the injections
    slots, stop = schedule(rises[-1] + period, period)
    charge = CHARGE_FRACTION * NOMINAL_NODE_C * amp_guess
    peak = charge / (EDGE_S + FLAT_S)
    starts = [start for _, _, start in slots]
    say(f"{len(slots)} slots of {SLOT_CYCLES} cycles to {stop * 1e9:.2f} ns, q {charge * 1e15:.2f} fC")

    def pulses(kind, sign):
        return starts, [sign * peak if slot_kind == kind else 0.0 for slot_kind, _, _ in slots]

    saved_ref = list(TANKS) + list(TAPS)
    decks = {
        "reference": transient_deck(settings, "reference", stop, saved_ref,
                                    pulses("tank", 0.0), pulses("tap", 0.0)),
        "plus": transient_deck(settings, "plus", stop, list(TANKS),
                               pulses("tank", 1.0), pulses("tap", 1.0)),
        "minus": transient_deck(settings, "minus", stop, list(TANKS),
                                pulses("tank", -1.0), pulses("tap", -1.0)),
    }
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        jobs = {name: pool.submit(run, settings, name, lines) for name, lines in decks.items()}
        for job in jobs.values():
            job.result()
    reference = waveform(settings, "reference", stop)
    plus = waveform(settings, "plus", stop)
    minus = waveform(settings, "minus", stop)
    return settings, slots, stop, period, charge, reference, plus, minus


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, ValueError) as error:
        say(f"FAILED: {error}")
        sys.exit(1)
