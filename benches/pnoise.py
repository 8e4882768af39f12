"""Phase noise estimate"""

# An estimate, not a periodic noise analysis: ngspice has none, and its devices are silent in
# transient. The impulse sensitivity function (ISF) comes from charge injected in transient,
# the noise from .noise with the tank nodes and centre taps held at points of the cycle, its
# currents summed with each node's ISF as weight, and lagrim.isf adds up the terms
# (A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators",
# IEEE Journal of Solid-State Circuits, 1998).

import json
import math
import os
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

sys.path.insert(0, os.path.join(ROOT, "benches"))

import netlist  # noqa: E402
from plumbing import BenchFailure, log_problems, signoff_settings  # noqa: E402
from lagrim import isf  # noqa: E402
from lagrim.phase import TANKS, amplitude, amplitude_held, period, rotation_ok, spacings  # noqa: E402
from lagrim.waves import bare_name, column, crossings, mean_level, read_wrdata  # noqa: E402

# circuit
FIXTURE = ("benches/top.inc", "benches/seeded.inc")
TAPS = ("xdut.ct1", "xdut.ct2", "xdut.ct3")
HELD = TANKS + TAPS
INJECTED_TANK = "t1p"
INJECTED_TAP = "xdut.ct1"

# schedule
SETTLE_S = 6e-9
PRERUN_S = 2.5e-9
TANK_PHASES = 6
# Four cycles a slot left the tank steps drifting by 0.19 (ss_hot) and 0.22 (tt) of their rms
# at a slot's end, over FLOOR_LIMIT (development runs).
SLOT_CYCLES = 6
MEASURE_CYCLES = 2
# The centre tap takes one period of constant current first, which steps the phase by Gamma's
# mean alone. At ss_hot its amplitude-to-phase tail lasts some 15 cycles, so the step is read
# after this gap, before the tank slots. Placed after them it also read the last tank step's
# tail, and its mean moved by 5 % with the tank phases.
GAP_CYCLES = 16
# Eight times a tank pulse's charge gave a second-order part of 10 % of the tap step and read
# 5 % more per charge than four times did.
TAP_CHARGE_FACTOR = 4

# injection: a trapezoid, 2 ps edges and 4 ps flat, about 1 % of q_max
EDGE_S = 2e-12
FLAT_S = 4e-12
PULSE_S = 2 * EDGE_S + FLAT_S
CHARGE_FRACTION = 0.01
# about 1/((2 pi 2.4 GHz)^2 * 1.5 nH), used only to size q before C is measured
NOMINAL_NODE_C = 3.0e-12
CHARGE_FRACTION_RANGE = (0.003, 0.03)

# solver
# A 2 ps step reads the same steps as 1 ps to 0.5 %, and 3 ps the same as 2 ps to about 1 %.
# At ff_cold, where the centre tap's step nearly cancels, 5 ps left a reference floor of
# 0.057 mrad and the tap step unsettled (-0.108 mrad, drifting by 0.14 of the limit's scale);
# 3 ps takes the floor to 0.019 mrad, for 9 to 18 % more CPU time (development runs). The
# runs share every breakpoint.
MAX_STEP_S = 3e-12
RELTOL = 1e-4
PARALLEL_RUNS = 2

# noise
OFFSET_HZ = 1e6
# Eight bias points 45 deg apart fall at 0, 15, 30 and 45 deg of the 60 deg over which the
# six-phase core repeats itself; 24 points read the same sums to 0.01 dB at tt.
NOISE_POINTS = 8
FLOOR_LIMIT = 0.1
MATTERS_FRACTION = 0.25


def say(message):
    print(f"pnoise: {message}", flush=True)


def environment():
    """The signoff variables this bench needs."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    settings = signoff_settings(names)
    for path in FIXTURE:
        if not os.path.isfile(os.path.join(ROOT, path)):
            raise BenchFailure(f"missing fixture {path}")

    # take the split setting and, for the split sweep, the ring moved to ground
    settings["split"] = int(float(os.environ.get("SIGNOFF_SPLIT", "1")))
    if os.environ.get("SIGNOFF_RING", "1") not in ("1", "1.0"):
        moved = os.path.join(settings["SIGNOFF_DIR"], "grounded.spice")
        try:
            text = netlist.grounded_ring(open(settings["SIGNOFF_NETLIST"]).read())
        except ValueError as error:
            raise BenchFailure(str(error)) from None
        with open(moved, "w") as handle:
            handle.write(text)
        settings["SIGNOFF_NETLIST"] = moved
        say("ring moved to ground: each tank node carries one Cc to ground")
    return settings


# Decks

def deck_head(settings, title):
    lines = [f"* pnoise {title}",
             f".include {settings['SIGNOFF_HEADER']}",
             f".include {settings['SIGNOFF_NETLIST']}"]
    lines += [f".include {os.path.join(ROOT, path)}" for path in FIXTURE]
    return lines + [f".param split={settings['split']}"]


def pulse_train(starts, current, flat):
    """PWL points of one trapezoid a start; zero current keeps the same breakpoints."""
    points = ["0 0"]
    for start, amps in zip(starts, current):
        points += [f"{start:.6e} 0", f"{start + EDGE_S:.6e} {amps:.6e}",
                   f"{start + EDGE_S + flat:.6e} {amps:.6e}",
                   f"{start + 2 * EDGE_S + flat:.6e} 0"]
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


def hold_lines(nodes):
    """A zero-volt source on each node, vhold0 first; its current is the node's noise current."""
    return [f"vhold{k} {node} 0 dc 0 ac 0" for k, node in enumerate(nodes)]


def weighted_sum(name, weights):
    """A chain of current-controlled voltage sources whose top node carries sum_k w_k I(vhold_k).

    Controlled sources make no noise, so the sum adds nothing of its own."""
    weights = [float(weight) for weight in weights]
    if not weights or not all(math.isfinite(weight) for weight in weights):
        raise BenchFailure(f"weights for {name} must be finite numbers, not {weights}")
    lines, low = [], "0"
    for k, weight in enumerate(weights):
        high = name if k == len(weights) - 1 else f"{name}_{k}"
        lines.append(f"h{name}_{k} {high} {low} vhold{k} {weight:.9e}")
        low = high
    return lines


def noise_lines(output, frequency, file):
    """One .noise run into v(output) at the offset and the carrier, written to file."""
    return [f"noise v({output}) vhold0 lin 2 {OFFSET_HZ:.6e} {frequency:.6e}",
            "setplot noise1",
            f"wrdata {file} onoise_spectrum",
            "destroy all"]


def noise_deck(settings, name, points, sums, outputs):
    """Every tank node and centre tap held at each bias point, and .noise into each named sum.

    sums maps a name to its weights, or to a function of the point's index giving them;
    outputs lists (sum name, file prefix) pairs run at every point."""
    lines = deck_head(settings, name)
    lines += ["* hold the tank nodes and centre taps"] + hold_lines(HELD)
    lines += ["* weighted sums of the held currents"]
    for sum_name, weights in sums.items():
        if callable(weights):
            for j in range(len(points)):
                lines += weighted_sum(f"{sum_name}{j}", weights(j))
        else:
            lines += weighted_sum(sum_name, weights)
    lines += [".options sparse", ".control", "set num_threads=1", "set wr_vecnames"]
    for j, voltages in enumerate(points):
        lines += [f"alter vhold{k} = {voltages[node]:.6f}" for k, node in enumerate(HELD)]
        for sum_name, prefix in outputs:
            output = f"{sum_name}{j}" if callable(sums[sum_name]) else sum_name
            lines += noise_lines(output, points.frequency, f"{prefix}{j}.txt")
    lines += [".endc", ".end"]
    return lines


class BiasPoints(list):
    """Node voltages at each bias point, with the carrier frequency and each tank node's phase."""

    def __init__(self, frequency):
        super().__init__()
        self.frequency = frequency
        self.phases = {}


# Runs

CHILDREN = []
CHILDREN_LOCK = threading.Lock()
STOPPING = threading.Event()


def run(settings, name, lines):
    """Write and run one deck in $SIGNOFF_DIR; raise unless ngspice finished cleanly."""
    folder = settings["SIGNOFF_DIR"]
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    say(f"{name} started")
    with open(log, "w") as handle:
        with CHILDREN_LOCK:
            if STOPPING.is_set():
                raise BenchFailure(f"{name}: not started, the bench is stopping")
            child = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                     stderr=subprocess.STDOUT)
            CHILDREN.append(child)
        code = child.wait()

    # refuse errors, aborts, ignored netlist lines and a noise run without the sparse solver
    text = open(log).read()
    problems = log_problems(text)
    if code != 0 or problems:
        detail = problems[0].strip() if problems else f"exit {code}"
        raise BenchFailure(f"{name}: ngspice failed ({detail}); see {log}")
    if name in ("noise", "coherent") and "Using SPARSE" not in text:
        raise BenchFailure(f"{name}: the run did not use the sparse solver")
    say(f"{name} done")
    return text


def stop_children():
    """End the ngspice runs this bench started that are still running."""
    STOPPING.set()
    with CHILDREN_LOCK:
        for child in CHILDREN:
            if child.poll() is None:
                child.terminate()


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
    for node in TANKS:
        ref_edges = rises_and_falls(reference["time"], reference[node], levels[node])
        pert_edges = rises_and_falls(perturbed["time"], perturbed[node], levels[node])
        for ref, pert in zip(ref_edges, pert_edges):
            phases.append([isf.excess_phase(ref, pert, frequency, window) for window in windows])
    return np.mean(phases, axis=0)


def run_steps(reference, perturbed, levels, frequency, windows):
    """Phase step of each injection, averaged over the six tank nodes and both edges."""
    steps = []
    for node in TANKS:
        ref_edges = rises_and_falls(reference["time"], reference[node], levels[node])
        pert_edges = rises_and_falls(perturbed["time"], perturbed[node], levels[node])
        for ref, pert in zip(ref_edges, pert_edges):
            steps.append(isf.phase_steps(ref, pert, frequency, windows))
    return np.mean(steps, axis=0)


def schedule(first_rise, period):
    """Pulses (kind, theta, start) in time order, each kind's window ends and the stop time.

    The centre tap's window ends come one before its pulse and one at the end of the gap, the
    tank node's one before its first pulse and one after each pulse."""
    # hold the centre tap's current for exactly one period from the first rise
    slots = [("tap", 1.5 * math.pi, first_rise)]
    ends = {"tap": [first_rise, first_rise + period + 2 * EDGE_S + GAP_CYCLES * period], "tank": []}

    rise = first_rise + (GAP_CYCLES + 2) * period
    for j in range(TANK_PHASES):
        # centre the pulse on theta in the slot's first cycle; a rise is theta = 3 pi / 2
        theta = 2 * math.pi * j / TANK_PHASES
        delay = np.mod(theta - 1.5 * math.pi, 2 * math.pi) / (2 * math.pi) * period
        start = rise + delay - PULSE_S / 2
        ends["tank"].append(start)
        slots.append(("tank", theta, start))
        rise += SLOT_CYCLES * period
    ends["tank"].append(rise)
    return slots, ends, rise + period / 2


def windows_ending(ends, period):
    """The last MEASURE_CYCLES cycles before each end, and the same span just before them."""
    span = MEASURE_CYCLES * period
    return [(end - span, end) for end in ends], [(end - 2 * span, end - span) for end in ends]


def read_noise(path, frequency):
    """Densities in A^2/Hz at the offset and at the carrier from one wrdata noise file."""
    try:
        rows = [line.split() for line in open(path).read().splitlines() if line.strip()]
    except OSError as error:
        raise BenchFailure(f"cannot read {path}: {error}") from None
    if len(rows) != 3 or rows[0] != ["frequency", "onoise_spectrum"]:
        raise BenchFailure(f"{path}: not a two-point noise spectrum")
    try:
        values = np.array([[float(x) for x in row] for row in rows[1:]])
    except ValueError:
        raise BenchFailure(f"{path}: a value is not a number") from None
    expected = np.array([OFFSET_HZ, frequency])
    if not np.all(np.isfinite(values)) or not np.allclose(values[:, 0], expected, rtol=1e-6):
        raise BenchFailure(f"{path}: frequencies {values[:, 0]} are not {expected}")
    return values[0, 1] ** 2, values[1, 1] ** 2


def check_oscillation(name, data, window):
    """Tank amplitudes held and spacings in the designed rotation, or a BenchFailure."""
    t = data["time"]
    amps = {}
    for node in TANKS:
        cycle_amps = amplitude(t, column(data, node, name), window)
        if not amplitude_held(cycle_amps):
            raise BenchFailure(f"{name}: amplitude of {node} not held ({np.min(cycle_amps):.4f} "
                               f"to {np.max(cycle_amps):.4f} V)")
        amps[node] = float(np.mean(cycle_amps))
    levels = [mean_level(t, data[node], window) for node in TANKS]
    values = spacings(t, [data[node] for node in TANKS], levels, window)
    if not rotation_ok(values):
        listed = " ".join(f"{value:.1f}" for value in values)
        raise BenchFailure(f"{name}: rotation is not the designed one (spacings {listed} deg)")
    return amps


def prerun(settings):
    """Carrier period, tank amplitude and the first rise to plan from, after settling."""
    stop = SETTLE_S + PRERUN_S
    nothing = ([], [], FLAT_S)
    run(settings, "prerun", transient_deck(settings, "prerun", stop, [INJECTED_TANK], nothing, nothing))
    data = waveform(settings, "prerun", stop)
    window = (SETTLE_S, stop)
    level = mean_level(data["time"], data[INJECTED_TANK], window)
    rises = crossings(data["time"], data[INJECTED_TANK], level, "rise")
    rises = rises[rises >= SETTLE_S]
    if len(rises) < MEASURE_CYCLES + 2:
        raise BenchFailure(f"prerun: {len(rises)} rising crossings after settling, "
                           f"need {MEASURE_CYCLES + 2}")
    cycle = (rises[-1] - rises[0]) / (len(rises) - 1)
    amp = float(np.mean(amplitude(data["time"], data[INJECTED_TANK], window)))
    say(f"prerun: {1e-9 / cycle:.4f} GHz, {amp:.3f} V on {INJECTED_TANK}")
    return cycle, amp, rises[MEASURE_CYCLES]


def simulate(settings, plan):
    """The reference, +q and -q runs, and the held-node densities, two at a time."""
    slots, stop, cycle = plan["slots"], plan["stop"], plan["cycle"]
    tank_starts = [start for kind, _, start in slots if kind == "tank"]
    tap_starts = [start for kind, _, start in slots if kind == "tap"]
    peak = plan["charge"] / (EDGE_S + FLAT_S)
    tap_current = TAP_CHARGE_FACTOR * plan["charge"] / cycle

    def deck(name, sign, saved):
        tank = (tank_starts, [sign * peak] * len(tank_starts), FLAT_S)
        tap = (tap_starts, [sign * tap_current] * len(tap_starts), cycle - EDGE_S)
        return transient_deck(settings, name, stop, saved, tank, tap)

    # run the reference and +q, then -q and the node densities
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        try:
            jobs = [pool.submit(run, settings, "reference", deck("reference", 0.0, HELD)),
                    pool.submit(run, settings, "plus", deck("plus", 1.0, TANKS))]
            jobs[0].result()
            jobs.append(pool.submit(run, settings, "minus", deck("minus", -1.0, TANKS)))
            reference = waveform(settings, "reference", stop)
            check_oscillation("reference", reference, (SETTLE_S, stop))
            points = bias_points(plan, reference)
            jobs.append(pool.submit(run, settings, "noise", noise_deck(
                settings, "noise", points,
                {"sensetank": unit(INJECTED_TANK), "sensetap": unit(INJECTED_TAP)},
                [("sensetank", "tank"), ("sensetap", "tap")])))
            for job in jobs:
                job.result()
        except BaseException:
            # end the other runs at once rather than wait for them
            stop_children()
            pool.shutdown(cancel_futures=True)
            raise
    return reference, waveform(settings, "plus", stop), waveform(settings, "minus", stop), points


def unit(node):
    """Weights that pick one held node's current."""
    return [1.0 if held == node else 0.0 for held in HELD]


def carrier(reference, stop):
    """Tank levels and the carrier frequency from the reference run."""
    window = (SETTLE_S, stop)
    levels = {node: mean_level(reference["time"], reference[node], window) for node in TANKS}
    frequency = 1.0 / period(reference["time"], reference[INJECTED_TANK], levels[INJECTED_TANK], window)
    return levels, frequency


def bias_points(plan, reference):
    """Node voltages of the reference at NOISE_POINTS times spread over one cycle before the
    first pulse, and each tank node's own phase there."""
    levels, frequency = carrier(reference, plan["stop"])
    t = reference["time"]
    rises = crossings(t, reference[INJECTED_TANK], levels[INJECTED_TANK], "rise")
    rises = rises[rises >= SETTLE_S]
    times = rises[0] + np.arange(NOISE_POINTS) / NOISE_POINTS / frequency
    first_pulse = min(start for _, _, start in plan["slots"])
    if times[-1] >= first_pulse:
        raise BenchFailure("no whole cycle between settling and the first pulse")
    points = BiasPoints(frequency)
    for time in times:
        points.append({node: float(np.interp(time, t, column(reference, bare_name(f"v({node})"),
                                                              "reference")))
                       for node in HELD})
    for node in TANKS:
        node_rises = crossings(t, reference[node], levels[node], "rise")
        points.phases[node] = isf.injection_phase(times, node_rises, frequency)
    return points


def analyse(plan, reference, plus, minus):
    """The tank node's Gamma and the centre tap's Gamma mean from the three runs."""
    slots, stop, cycle, charge = plan["slots"], plan["stop"], plan["cycle"], plan["charge"]
    tank = np.array([kind == "tank" for kind, _, _ in slots])
    starts = np.array([start for _, _, start in slots])
    window = (SETTLE_S, stop)
    amps = check_oscillation("reference", reference, window)
    for name, data in (("plus", plus), ("minus", minus)):
        check_oscillation(name, data, window)
    levels, frequency = carrier(reference, stop)
    amp_v = float(np.mean(list(amps.values())))
    say(f"reference: {frequency / 1e9:.4f} GHz, tank amplitude {amp_v:.4f} V, designed rotation")

    # read each kind's phase steps against the reference, and the drift over their last cycles
    steps, drift = {}, {}
    for kind in ("tank", "tap"):
        windows, earlier = windows_ending(plan["ends"][kind], cycle)
        drifts = {}
        for name, data in (("plus", plus), ("minus", minus)):
            steps[kind, name] = run_steps(reference, data, levels, frequency, windows)
            drifts[name] = (run_phases(reference, data, levels, frequency, windows[1:])
                            - run_phases(reference, data, levels, frequency, earlier[1:]))
        drift[kind] = (drifts["plus"] - drifts["minus"]) / 2
    odd = {kind: (steps[kind, "plus"] - steps[kind, "minus"]) / 2 for kind in ("tank", "tap")}
    even = np.concatenate([(steps[kind, "plus"] + steps[kind, "minus"]) / 2 for kind in ("tank", "tap")])

    # judge the reference floor against the smallest step that matters
    every_odd = np.concatenate([odd["tank"], odd["tap"]])
    matters = np.abs(every_odd) >= MATTERS_FRACTION * np.max(np.abs(every_odd))
    smallest = float(np.min(np.abs(every_odd[matters])))
    floor = float(np.max(np.abs(even)))
    say(f"steps: largest {np.max(np.abs(every_odd)) * 1e3:.4f} mrad, smallest that matters "
        f"{smallest * 1e3:.4f} mrad ({np.count_nonzero(matters)} of {len(every_odd)}); reference "
        f"floor {floor * 1e3:.4f} mrad, {floor / smallest:.3f} of it")
    if floor > FLOOR_LIMIT * smallest:
        raise BenchFailure(f"reference floor {floor * 1e3:.4f} mrad is over {FLOOR_LIMIT:.0%} of "
                           f"the smallest step that matters, {smallest * 1e3:.4f} mrad")

    # judge the tank steps' settling, slot by slot
    tank_rms = float(np.sqrt(np.mean(odd["tank"] ** 2)))
    unsettled = float(np.sqrt(np.mean(drift["tank"] ** 2))) / tank_rms
    say(f"tank steps drift by {unsettled:.3f} of their rms over a slot's last cycles")
    if unsettled > FLOOR_LIMIT:
        raise BenchFailure(f"tank steps still drift by {unsettled:.3f} of their rms at the end "
                           f"of a slot")

    # judge the tap step's settling against the step, or a tenth of a tank step if smaller
    tap_step = float(odd["tap"][0])
    scale = max(abs(tap_step), FLOOR_LIMIT * tank_rms)
    tap_drift = abs(float(drift["tap"][0])) / scale
    say(f"tap step {tap_step * 1e3:+.4f} mrad after the gap, drifting by {tap_drift:.3f} of "
        f"{'it' if scale == abs(tap_step) else 'a tenth of the tank steps rms'}")
    if tap_drift > FLOOR_LIMIT:
        raise BenchFailure(f"the tap step still drifts by {tap_drift:.3f} at the end of the gap")

    # measure the node capacitance and q_max on the injected tank node
    pulse_ends = starts[tank] + PULSE_S
    jumps = {name: np.interp(pulse_ends, data["time"], data[INJECTED_TANK])
             - np.interp(pulse_ends, reference["time"], reference[INJECTED_TANK])
             for name, data in (("plus", plus), ("minus", minus))}
    node_c = isf.node_capacitance(jumps["plus"], jumps["minus"], charge)
    q_max = node_c * amps[INJECTED_TANK]
    say(f"node capacitance {node_c * 1e12:.4f} pF, q_max {q_max * 1e12:.4f} pC, "
        f"q/q_max {charge / q_max:.4f}")
    low, high = CHARGE_FRACTION_RANGE
    if not low <= charge / q_max <= high:
        raise BenchFailure(f"q/q_max {charge / q_max:.4f} is outside {low} to {high}")

    # find Gamma at the phase of the tank node's own waveform
    rises = crossings(reference["time"], reference[INJECTED_TANK], levels[INJECTED_TANK], "rise")
    theta = isf.injection_phase(starts[tank] + PULSE_S / 2, rises, frequency)
    gamma = isf.isf(steps["tank", "plus"], steps["tank", "minus"], charge, q_max)
    tap_mean = q_max * tap_step / (TAP_CHARGE_FACTOR * charge)
    for k in range(len(gamma)):
        say(f"tank theta {math.degrees(theta[k]):6.1f} deg  Gamma {gamma[k]:+.4f}")
    say(f"Gamma rms: tank node {isf.gamma_rms(gamma, theta):.4f}; mean: tank node "
        f"{isf.gamma_mean(gamma, theta):+.4f}, centre tap {tap_mean:+.4f}")
    return {"gamma": gamma, "theta": theta, "tap_mean": tap_mean, "q_max": q_max,
            "amp_v": amp_v, "frequency": frequency}


def node_densities(settings, prefix, points):
    """Densities at the offset and at the carrier, A^2/Hz, from one noise file a point."""
    densities = np.array([read_noise(os.path.join(settings["SIGNOFF_DIR"], f"{prefix}{j}.txt"),
                                     points.frequency) for j in range(len(points))])
    return densities[:, 0], densities[:, 1]


def flicker_part(offset_density, carrier_density, label):
    """What the offset adds to the carrier's white level, taken as zero where it is negative.

    This holds device flicker, and also the inductor loss's thermal noise, which the coil no
    longer blocks at the offset."""
    flicker = offset_density - carrier_density
    if np.any(flicker < 0):
        say(f"{label}: {np.count_nonzero(flicker < 0)} bias points read less at "
            f"{OFFSET_HZ / 1e6:g} MHz than at the carrier; their flicker part is taken as zero")
    return np.maximum(flicker, 0.0)


def estimate(settings, points, found):
    """Phase noise from the held nodes' currents summed coherently, and summed as independent."""
    gamma_at = isf.periodic_fit(found["theta"], found["gamma"])
    q_max, tap_mean = found["q_max"], found["tap_mean"]
    theta = points.phases[INJECTED_TANK]

    # read the injected nodes' own densities
    tank_offset, tank_carrier = node_densities(settings, "tank", points)
    tap_offset, tap_carrier = node_densities(settings, "tap", points)
    tank_flicker = flicker_part(tank_offset, tank_carrier, INJECTED_TANK)
    tap_flicker = flicker_part(tap_offset, tap_carrier, INJECTED_TAP)
    tank_gamma = gamma_at(theta)
    for j in range(len(points)):
        say(f"point theta {math.degrees(theta[j]):6.1f} deg  Gamma {tank_gamma[j]:+.4f}  "
            f"{INJECTED_TANK} S(f0) {tank_carrier[j]:.3e} S({OFFSET_HZ / 1e6:g} MHz) "
            f"{tank_offset[j]:.3e}  {INJECTED_TAP} S(f0) {tap_carrier[j]:.3e} "
            f"S({OFFSET_HZ / 1e6:g} MHz) {tap_offset[j]:.3e} A^2/Hz")

    # weight each node by its ISF at each point, and by its Gamma_eff for flicker
    # Every tank node takes the injected node's Gamma at its own phase, and every centre tap the
    # injected tap's mean; the tap's shape beyond its mean moved the white part by 0.03 dB at tt.
    def white_weights(j):
        tanks = [gamma_at(points.phases[node][j])[0] for node in TANKS]
        return tanks + [tap_mean] * len(TAPS)
    tank_eff = isf.effective_gamma(tank_gamma, tank_flicker, theta)
    flicker_weights = [tank_eff] * len(TANKS) + [tap_mean] * len(TAPS)
    say(f"Gamma_eff for flicker: tank node {tank_eff:+.4f}, centre tap {tap_mean:+.4f}")
    run(settings, "coherent", noise_deck(settings, "coherent", points,
                                         {"white": white_weights, "flicker": flicker_weights},
                                         [("white", "white"), ("flicker", "flicker")]))
    _, white = node_densities(settings, "white", points)
    flicker_offset, flicker_carrier = node_densities(settings, "flicker", points)
    flicker = flicker_part(flicker_offset, flicker_carrier, "flicker sum")
    coherent = {"white": isf.white_sum(white, q_max, OFFSET_HZ, theta),
                "flicker": isf.flicker_sum(flicker, q_max, OFFSET_HZ, theta)}

    # add the nodes as independent, for comparison
    taps = np.full(len(points), tap_mean)
    independent = {
        "tank white": len(TANKS) * isf.white_term(tank_gamma, tank_carrier, q_max, OFFSET_HZ, theta),
        "tank flicker": len(TANKS) * isf.flicker_term(tank_gamma, tank_flicker, q_max, OFFSET_HZ,
                                                      theta),
        "tap white": len(TAPS) * isf.white_term(taps, tap_carrier, q_max, OFFSET_HZ, theta),
        "tap flicker": len(TAPS) * isf.flicker_term(taps, tap_flicker, q_max, OFFSET_HZ, theta)}
    for label, terms in (("coherent", coherent), ("independent", independent)):
        for name, term in terms.items():
            shown = f"{10 * math.log10(term):.2f} dBc/Hz" if term > 0 else "none"
            say(f"{label} {name} part: {shown}")
    result = isf.phase_noise_dbc(list(coherent.values()))
    apart = isf.phase_noise_dbc(list(independent.values()))
    say(f"coherent sum {result:.2f} dBc/Hz; as independent nodes {apart:.2f} dBc/Hz "
        f"({apart - result:+.2f} dB)")
    return result


def main():
    settings = environment()
    say(f"corner {settings['SIGNOFF_CORNER']}: an estimate from a transient ISF and .noise "
        f"densities (ngspice has no periodic noise analysis)")
    cycle, amp, first_rise = prerun(settings)

    # plan the injections and keep the plan beside the runs
    slots, ends, stop = schedule(first_rise, cycle)
    charge = CHARGE_FRACTION * NOMINAL_NODE_C * amp
    plan = {"slots": slots, "ends": ends, "stop": stop, "cycle": cycle, "charge": charge}
    with open(os.path.join(settings["SIGNOFF_DIR"], "plan.json"), "w") as handle:
        json.dump(plan, handle, indent=1)
    say(f"one period into {INJECTED_TAP} read after {GAP_CYCLES} cycles, then {TANK_PHASES} "
        f"injections into {INJECTED_TANK}, {SLOT_CYCLES} cycles apart, to {stop * 1e9:.2f} ns; "
        f"q {charge * 1e15:.2f} fC")

    reference, plus, minus, points = simulate(settings, plan)
    found = analyse(plan, reference, plus, minus)
    l1m = estimate(settings, points, found)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"ngspice used {(used.ru_utime + used.ru_stime) / 60:.2f} core-minutes")
    say(f"estimate at {OFFSET_HZ / 1e6:g} MHz offset: {l1m:.2f} dBc/Hz")

    # print the figures
    print(f"l1m_dbc = {l1m:.2f}")
    print(f"amp_v = {found['amp_v']:.4f}")
    print(f"f_ghz = {found['frequency'] / 1e9:.4f}")
    print(f"gamma_rms = {isf.gamma_rms(found['gamma'], found['theta']):.4f}")
    print(f"qmax_pc = {found['q_max'] * 1e12:.4f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, ValueError) as error:
        say(f"FAILED: {error}")
        stop_children()
        sys.exit(1)
