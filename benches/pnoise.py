"""Phase noise estimate"""

# An estimate, not a periodic noise analysis: ngspice has none, and its devices are silent in
# transient. The impulse sensitivity function (ISF) comes from charge injected in transient,
# the noise densities from .noise at the cycle's bias points, and lagrim.isf adds them up
# (A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators",
# IEEE Journal of Solid-State Circuits, 1998).

import json
import math
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lagrim import isf  # noqa: E402
from lagrim.phase import TANKS, amplitude, amplitude_held, period, rotation_ok, spacings  # noqa: E402
from lagrim.waves import bare_name, column, crossings, mean_level, read_wrdata  # noqa: E402

# circuit
FIXTURE = ("benches/top.inc", "benches/seeded.inc")
TAPS = ("xdut.ct1", "xdut.ct2", "xdut.ct3")
INJECTED_TANK = "t1p"
INJECTED_TAP = "xdut.ct1"

# schedule
SETTLE_S = 6e-9
PRERUN_S = 2.5e-9
TANK_PHASES = 8
TAP_PHASES = 8
SLOT_CYCLES = 6
MEASURE_CYCLES = 2
# The centre tap goes first. Its steps are a tenth of a tank node's, and at ss_hot their
# amplitude-to-phase tails last some 15 cycles, longer than a slot: each tap step is read
# at the slot's end, and their sum, which fixes Gamma's mean, after this gap.
GAP_CYCLES = 12

# injection: a trapezoid, 2 ps edges and 4 ps flat, about 1 % of q_max
EDGE_S = 2e-12
FLAT_S = 4e-12
PULSE_S = 2 * EDGE_S + FLAT_S
CHARGE_FRACTION = 0.01
# about 1/((2 pi 2.4 GHz)^2 * 1.5 nH), used only to size q before C is measured
NOMINAL_NODE_C = 3.0e-12
CHARGE_FRACTION_RANGE = (0.003, 0.03)

# solver
# A 2 ps step reads the same steps as 1 ps to 0.5 %, and 3 ps the same as 2 ps to about 1 %;
# 0.5 ps would not fit the bench's 10 core-minutes. The runs share every breakpoint.
MAX_STEP_S = 3e-12
RELTOL = 1e-4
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
    lines += [".options sparse", ".control", "set num_threads=1", "set wr_vecnames"]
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

    # refuse errors, aborts and a missing sparse solver in the noise run
    text = open(log).read()
    problems = [line for line in text.splitlines()
                if re.search(r"\berror\b|aborted|timestep too small|singular", line, re.I)]
    if code != 0 or problems:
        detail = problems[0].strip() if problems else f"exit {code}"
        raise BenchFailure(f"{name}: ngspice failed ({detail}); see {log}")
    if name == "noise" and "Using SPARSE" not in text:
        raise BenchFailure("noise: the run did not use the sparse solver")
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

    A kind's window ends come one before its first pulse and one after each pulse."""
    slots, ends, rise = [], {}, first_rise
    for kind, count in (("tap", TAP_PHASES), ("tank", TANK_PHASES)):
        ends[kind] = []
        for j in range(count):
            # centre the pulse on theta in the slot's first cycle; a rise is theta = 3 pi / 2
            theta = 2 * math.pi * j / count
            delay = np.mod(theta - 1.5 * math.pi, 2 * math.pi) / (2 * math.pi) * period
            start = rise + delay - PULSE_S / 2
            ends[kind].append(start)
            slots.append((kind, theta, start))
            rise += SLOT_CYCLES * period
        ends[kind].append(rise)
        if kind == "tap":
            rise += GAP_CYCLES * period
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
    nothing = ([], [])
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
    """The reference, +q and -q runs and the noise deck, two at a time."""
    slots, stop = plan["slots"], plan["stop"]
    starts = [start for _, _, start in slots]
    peak = plan["charge"] / (EDGE_S + FLAT_S)

    def deck(name, sign, saved):
        def pulses(kind):
            return starts, [sign * peak if slot_kind == kind else 0.0 for slot_kind, _, _ in slots]
        return transient_deck(settings, name, stop, saved, pulses("tank"), pulses("tap"))

    # run the reference and +q, then -q and the noise deck
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        try:
            jobs = [pool.submit(run, settings, "reference", deck("reference", 0.0, TANKS + TAPS)),
                    pool.submit(run, settings, "plus", deck("plus", 1.0, TANKS))]
            jobs[0].result()
            jobs.append(pool.submit(run, settings, "minus", deck("minus", -1.0, TANKS)))
            reference = waveform(settings, "reference", stop)
            check_oscillation("reference", reference, (SETTLE_S, stop))
            jobs.append(pool.submit(run, settings, "noise",
                                    noise_deck(settings, bias_points(plan, reference))))
            for job in jobs:
                job.result()
        except BaseException:
            # end the other runs at once rather than wait for them
            stop_children()
            pool.shutdown(cancel_futures=True)
            raise
    return reference, waveform(settings, "plus", stop), waveform(settings, "minus", stop)


def carrier(reference, stop):
    """Tank levels and the carrier frequency from the reference run."""
    window = (SETTLE_S, stop)
    levels = {node: mean_level(reference["time"], reference[node], window) for node in TANKS}
    frequency = 1.0 / period(reference["time"], reference[INJECTED_TANK], levels[INJECTED_TANK], window)
    return levels, frequency


def bias_points(plan, reference):
    """Tank node and centre tap voltages of the reference at each pulse centre."""
    _, frequency = carrier(reference, plan["stop"])
    points = BiasPoints(frequency)
    for kind, _, start in plan["slots"]:
        centre = start + PULSE_S / 2
        voltages = {node: float(np.interp(centre, reference["time"],
                                          column(reference, bare_name(f"v({node})"), "reference")))
                    for node in TANKS + TAPS}
        points.append((kind, voltages))
    return points


def analyse(settings, plan, reference, plus, minus):
    """The estimate and its figures from the three runs and the noise files."""
    slots, stop, cycle, charge = plan["slots"], plan["stop"], plan["cycle"], plan["charge"]
    starts = np.array([start for _, _, start in slots])
    window = (SETTLE_S, stop)
    amps = check_oscillation("reference", reference, window)
    for name, data in (("plus", plus), ("minus", minus)):
        check_oscillation(name, data, window)
    levels, frequency = carrier(reference, stop)
    amp_v = float(np.mean(list(amps.values())))
    say(f"reference: {frequency / 1e9:.4f} GHz, tank amplitude {amp_v:.4f} V, designed rotation")

    # read each kind's phase steps against the reference, and the drift over their last cycles
    # The tap's list ends with the gap: its last step is what the tails add by then.
    steps, drift = {}, {}
    for kind, ends in (("tap", plan["ends"]["tap"] + plan["ends"]["tank"][:1]),
                       ("tank", plan["ends"]["tank"])):
        windows, earlier = windows_ending(ends, cycle)
        drifts = {}
        for name, data in (("plus", plus), ("minus", minus)):
            steps[kind, name] = run_steps(reference, data, levels, frequency, windows)
            drifts[name] = (run_phases(reference, data, levels, frequency, windows[1:])
                            - run_phases(reference, data, levels, frequency, earlier[1:]))
        drift[kind] = (drifts["plus"] - drifts["minus"]) / 2
    odd = {kind: (steps[kind, "plus"] - steps[kind, "minus"]) / 2 for kind in ("tap", "tank")}
    even = np.concatenate([(steps[kind, "plus"] + steps[kind, "minus"]) / 2 for kind in ("tap", "tank")])
    tail = odd["tap"][-1]
    odd["tap"] = odd["tap"][:-1]

    # judge the reference floor against the smallest step that matters
    every_odd = np.concatenate([odd["tap"], odd["tank"]])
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

    # judge the tap steps' sum, settled by the end of the gap
    tap_rms = float(np.sqrt(np.mean(odd["tap"] ** 2)))
    settled = float(np.sum(odd["tap"]) + tail)
    scale = max(abs(settled), tap_rms)
    slot_drift = float(np.sqrt(np.mean(drift["tap"][:-1] ** 2))) / tap_rms
    say(f"tap steps: rms {tap_rms * 1e3:.4f} mrad, drifting by {slot_drift:.3f} of it over a "
        f"slot's last cycles; their sum {settled * 1e3:+.4f} mrad after the gap, of which the "
        f"tails {tail * 1e3:+.4f}, drifting by {abs(drift['tap'][-1]) / scale:.3f} of the larger")
    if abs(drift["tap"][-1]) > FLOOR_LIMIT * scale:
        raise BenchFailure(f"the tap steps' sum still drifts by {abs(drift['tap'][-1]) / scale:.3f} "
                           f"at the end of the gap")

    # measure the node capacitance and q_max on the injected tank node
    tank = np.array([kind == "tank" for kind, _, _ in slots])
    tap = ~tank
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
    theta = isf.injection_phase(starts + PULSE_S / 2, rises, frequency)
    gamma = np.empty(len(slots))
    for kind, mask in (("tank", tank), ("tap", tap)):
        plus_steps, minus_steps = steps[kind, "plus"], steps[kind, "minus"]
        if kind == "tap":
            plus_steps, minus_steps = plus_steps[:-1], minus_steps[:-1]
        gamma[mask] = isf.isf(plus_steps, minus_steps, charge, q_max)

    # shift the tap's Gamma by the tails' share, so that its mean is the settled sum's
    gamma[tap] += q_max * tail / charge / TAP_PHASES

    # read the densities
    # The flicker part is what the offset adds to the carrier's white level: device flicker,
    # and also the inductor loss's thermal noise, which the coil no longer blocks at 1 MHz.
    densities = np.array([read_noise(os.path.join(settings["SIGNOFF_DIR"], f"noise{j}.txt"), frequency)
                          for j in range(len(slots))])
    offset_density, carrier_density = densities[:, 0], densities[:, 1]
    flicker = offset_density - carrier_density
    if np.any(flicker < 0):
        say(f"{np.count_nonzero(flicker < 0)} bias points read less at {OFFSET_HZ / 1e6:g} MHz than "
            f"at the carrier; their flicker part is taken as zero")
    flicker = np.maximum(flicker, 0.0)
    for k, (kind, _, _) in enumerate(slots):
        say(f"{kind:4s} theta {math.degrees(theta[k]):6.1f} deg  Gamma {gamma[k]:+.4f}  "
            f"S(f0) {carrier_density[k]:.3e}  S({OFFSET_HZ / 1e6:g} MHz) {offset_density[k]:.3e} A^2/Hz")

    # add the six tank nodes and three centre taps
    terms = {}
    for kind, mask, count in (("tank", tank, TANK_COUNT), ("tap", tap, TAP_COUNT)):
        terms[f"{kind} white"] = count * isf.white_term(gamma[mask], carrier_density[mask], q_max,
                                                        OFFSET_HZ, theta[mask])
        terms[f"{kind} flicker"] = count * isf.flicker_term(gamma[mask], flicker[mask], q_max,
                                                            OFFSET_HZ, theta[mask])
    for name, term in terms.items():
        shown = f"{10 * math.log10(term):.2f} dBc/Hz" if term > 0 else "none"
        say(f"{name} part: {shown}")
    result = isf.phase_noise_dbc(list(terms.values()))
    gamma_tank = isf.gamma_rms(gamma[tank], theta[tank])
    say(f"Gamma rms: tank node {gamma_tank:.4f}, centre tap {isf.gamma_rms(gamma[tap], theta[tap]):.4f}; "
        f"mean: tank node {isf.gamma_mean(gamma[tank], theta[tank]):+.4f}, "
        f"centre tap {isf.gamma_mean(gamma[tap], theta[tap]):+.4f}")
    return {"l1m_dbc": result, "amp_v": amp_v, "f_ghz": frequency / 1e9,
            "gamma_rms": gamma_tank, "qmax_pc": q_max * 1e12}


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
    say(f"{TAP_PHASES} injections into {INJECTED_TAP}, then after {GAP_CYCLES} cycles {TANK_PHASES} "
        f"into {INJECTED_TANK}, {SLOT_CYCLES} cycles apart, to {stop * 1e9:.2f} ns; "
        f"q {charge * 1e15:.2f} fC")

    reference, plus, minus = simulate(settings, plan)
    figures = analyse(settings, plan, reference, plus, minus)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"ngspice used {(used.ru_utime + used.ru_stime) / 60:.2f} core-minutes")
    say(f"estimate at {OFFSET_HZ / 1e6:g} MHz offset: {figures['l1m_dbc']:.2f} dBc/Hz")

    # print the figures
    print(f"l1m_dbc = {figures['l1m_dbc']:.2f}")
    print(f"amp_v = {figures['amp_v']:.4f}")
    print(f"f_ghz = {figures['f_ghz']:.4f}")
    print(f"gamma_rms = {figures['gamma_rms']:.4f}")
    print(f"qmax_pc = {figures['qmax_pc']:.4f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, ValueError) as error:
        say(f"FAILED: {error}")
        stop_children()
        sys.exit(1)
