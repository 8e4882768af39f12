"""Model against the transistors"""

# Short block runs give the ring model its parameters at this corner, the model predicts the
# spacing error with 50 fF on t1p, and the same case is run on the transistors.
#   parts: .ac of the tank inductor and of each ring capacitor
#   drive_low, drive_high: the whole circuit with each stage's tank driven differentially in
#     the designed rotation at two amplitudes; the pairs' currents at the carrier give the
#     describing functions, and what is left at the node gives the tank's G and C
#   noise: .noise with the tank nodes held at points of the driven cycle
#   push_low, push_high: drives with the tails' current stepped both ways by a current into
#     the centre taps, each at the amplitude it would hold; their carriers give df/dI
#   taps: .noise of the centre taps' currents with the tanks and taps held
#   loaded: skew's case, seeded, on the transistors

import math
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import brentq

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import netlist  # noqa: E402
from plumbing import BenchFailure, log_problems, signoff_settings  # noqa: E402
from lagrim import model  # noqa: E402
from lagrim.phase import Refusal, locked, period, spacing_error  # noqa: E402
from lagrim.waves import read_wrdata  # noqa: E402

FIXTURE = "benches/top.inc"
SEEDED = "benches/seeded.inc"
STAGE_NODES = (("t1p", "t1n"), ("t2p", "t2n"), ("t3p", "t3n"))
TAP_NODES = ("xdut.ct1", "xdut.ct2", "xdut.ct3")
LOADED_NODE = 0
ADDED_F = 50e-15

# drive
# A first run at code 4's typical carrier places the carrier of this corner; the two runs that
# give the model its parameters are driven there, because the lag's phase moves with frequency
# (at ss_cold, 3 % off the carrier gave 0.8 deg more gap).
FIRST_HZ = 2.35e9
FIRST_AMPLITUDES = (0.41, 0.41, 0.41)
# The two runs bracket the amplitude that the first run points to, 12 % either side, so that
# the power laws interpolate: at ff_cold, fixed runs at 0.36 and 0.46 V put the model 5 % high
# on a 0.50 V tank. The first guess takes the pairs' gain to fall as amplitude to NOMINAL_LAW.
DRIVE_SPREAD = 0.12
NOMINAL_LAW = 0.8
# The tank's common mode and the inductor's DC currents settle with about 0.5 ns after the
# drive starts; the last two cycles are read.
DRIVE_STOP_S = 3.4e-9
DRIVE_CYCLES = 2
DRIVE_STEP_S = 3e-12

# tail current
# Each tail carries about 4 mA; 0.2 mA either side keeps the carrier's change linear, and the
# central difference takes out its second-order part.
PUSH_A = 0.2e-3
PUSH_EDGE_S = 20e-12
# The pushing still creeps after the common mode has settled: at ss_hot it read 2.04, 2.39 and
# 2.52 MHz/mA from runs of 3.4, 6.8 and 10.2 ns, against 2.70 from a free-running step.
# Steps of 5 ps read the same df/dI as 3 ps there to 0.1 %.
PUSH_STOP_S = 6.8e-9
PUSH_STEP_S = 5e-12

# noise
NOISE_POINTS = 4
TEMPERATURE_OFFSET = 273.15
OFFSET_HZ = 1e6

# loaded run, as skew
LOADED_STOP_S = 11e-9
LOADED_T0_S = 6.05e-9
AMPLITUDE_FLOOR_V = 0.1

PARALLEL_RUNS = 2


def say(message):
    print(f"model: {message}", flush=True)


def environment():
    """The signoff variables this bench needs, with the split and ring variant."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP")
    settings = signoff_settings(names)
    settings["split"] = int(float(os.environ.get("SIGNOFF_SPLIT", "1")))
    settings["ring"] = int(float(os.environ.get("SIGNOFF_RING", "1")))
    if settings["split"] not in range(4) or settings["ring"] not in (0, 1):
        raise BenchFailure(f"split must be 0..3 and ring 0 or 1, not {settings['split']}, "
                           f"{settings['ring']}")
    return settings


# Decks

def prepare_netlist(settings):
    """The netlist the decks include, as given or with the ring moved to ground, and the
    given netlist's text, from which the ring's capacitors are read in both cases."""
    text = open(settings["SIGNOFF_NETLIST"]).read()
    if settings["ring"]:
        return settings["SIGNOFF_NETLIST"], text
    path = os.path.join(settings["SIGNOFF_DIR"], "grounded.spice")
    try:
        moved = netlist.grounded_ring(text)
    except ValueError as error:
        raise BenchFailure(str(error)) from None
    with open(path, "w") as handle:
        handle.write(moved)
    say("ring moved to ground: each tank node carries one Cc to ground")
    return path, text


def circuit_head(settings, title, path):
    return [f"* model {title}",
            f".include {settings['SIGNOFF_HEADER']}",
            f".include {path}",
            f".include {os.path.join(ROOT, FIXTURE)}",
            f".param split={settings['split']}"]


def control(lines, analysis, saved, vectors, name):
    """A control block that saves what the vectors (name, expression) need and writes them."""
    body = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=12", "save " + " ".join(saved), analysis]
    body += [f"let {vector} = {expression}" for vector, expression in vectors]
    body += [f"wrdata {name}.txt " + " ".join(vector for vector, _ in vectors), ".endc", ".end"]
    return lines + body


def device_current(path):
    return f"@m.xdut.xcore.{path}.m{netlist.NFET}[id]"


def drive_deck(settings, path, name, amplitudes, frequency, stages, push=0.0,
               stop=DRIVE_STOP_S, step=DRIVE_STEP_S):
    """Each stage's P to N driven by a floating source, stage k lagging by 60 k deg.

    The sources set the differential voltage only; the common mode stays free, as in the
    running circuit. amplitudes: one half amplitude a stage; push: current added into each
    centre tap, on top of its tail's, from the start of the drive."""
    lines = circuit_head(settings, name, path)
    lines += [f"ven ens 0 {{vdd}}", "ren ens en 1k", "* drive the tanks"]
    for k, ((p, n), amplitude) in enumerate(zip(STAGE_NODES, amplitudes)):
        lines.append(f"vd{k} {p} {n} sin(0 {2 * amplitude:.6f} {frequency:.6e} 0 0 {90 - 60 * k})")
    if push:
        # Step the current in after the operating point, not as DC: the fixed capacitor's gate
        # bias settles over about a microsecond, so at the offset it holds its level, and a
        # DC push read the pushing 1.6 times as high (free-running runs at ss_hot).
        lines += ["* move the tail currents"]
        lines += [f"ipush{k} 0 {tap} pwl(0 0 {PUSH_EDGE_S:.3e} {push:.6e})"
                  for k, tap in enumerate(TAP_NODES)]
    vectors = [(f"ct{k}", f"v({tap})") for k, tap in enumerate(TAP_NODES)]
    saved = [f"v({tap})" for tap in TAP_NODES]
    for k, (p, n) in enumerate(STAGE_NODES):
        vectors += [(f"vp{k}", f"v({p})"), (f"vn{k}", f"v({n})"), (f"is{k}", f"i(vd{k})")]
        saved += [f"v({p})", f"v({n})", f"i(vd{k})"]
        for role in ("regeneration", "coupling"):
            for side in ("p", "n"):
                currents = [device_current(item) for item in stages[k][role, side]]
                vectors.append((f"{role[0]}{side}{k}", " + ".join(currents)))
                saved += currents
    analysis = f"tran {step:.3e} {stop:.4e} 0 {step:.3e}"
    return control(lines, analysis, saved, vectors, name)


def parts_deck(settings, path, branches):
    """.ac of the tank inductor alone and of each ring capacitor alone, at the drive frequency."""
    lines = [f"* model parts", f".include {settings['SIGNOFF_HEADER']}", f".include {path}",
             "* inductor, driven P to N with the centre tap free",
             "xl p n ct lagrim_ind", "il n p dc 0 ac 1", "rp p 0 1g", "rn n 0 1g"]
    vectors = [("zl", "v(p) - v(n)")]
    for k, branch in enumerate(branches):
        for j, mim in enumerate(branch["mims"]):
            sizes = " ".join(f"{key}={value}" for key, value in mim["parameters"].items())
            lines.append(f"vc{k}_{j} c{k}_{j} 0 dc 0 ac 1")
            lines.append(f"xc{k}_{j} c{k}_{j} 0 {netlist.MIM} {sizes}")
            vectors.append((f"ic{k}_{j}", f"i(vc{k}_{j})"))
    analysis = f"ac lin 1 {FIRST_HZ:.6e} {FIRST_HZ:.6e}"
    body = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=12", analysis]
    body += [f"let {vector}_re = real({expression})" for vector, expression in vectors]
    body += [f"let {vector}_im = imag({expression})" for vector, expression in vectors]
    names = [f"{vector}_{part}" for vector, _ in vectors for part in ("re", "im")]
    body += ["wrdata parts.txt " + " ".join(names), ".endc", ".end"]
    return lines + body


def noise_deck(settings, path, points, frequency):
    """Tank nodes held at each point; .noise of stage 1's differential current at the carrier."""
    nodes = [node for pair in STAGE_NODES for node in pair]
    lines = circuit_head(settings, "noise", path)
    lines += ["ven ens 0 {vdd}", "ren ens en 1k", "* hold the tank nodes"]
    lines += [f"vh{k} {node} 0 dc 0 ac 0" for k, node in enumerate(nodes)]
    # Controlled sources make no noise, so the half difference adds nothing of its own.
    lines += ["* stage 1's differential current, (i_p - i_n) / 2",
              "hd1 dh 0 vh0 0.5", "hd2 out dh vh1 -0.5"]
    lines += [".options sparse", ".control", "set num_threads=1", "set wr_vecnames"]
    for j, point in enumerate(points):
        lines += [f"alter vh{k} = {point[node]:.6f}" for k, node in enumerate(nodes)]
        lines += [f"noise v(out) vh0 lin 2 {OFFSET_HZ:.6e} {frequency:.6e}", "setplot noise1",
                  f"wrdata noise{j}.txt onoise_spectrum", "destroy all"]
    lines += [".endc", ".end"]
    return lines


def tap_noise_deck(settings, path, points, frequency):
    """Tank nodes and centre taps held at each point; .noise of one tap's current and of the
    three taps' sum, at the offset and the carrier."""
    nodes = [node for pair in STAGE_NODES for node in pair] + list(TAP_NODES)
    first = len(nodes) - len(TAP_NODES)
    lines = circuit_head(settings, "taps", path)
    lines += ["ven ens 0 {vdd}", "ren ens en 1k", "* hold the tank nodes and centre taps"]
    lines += [f"vh{k} {node} 0 dc 0 ac 0" for k, node in enumerate(nodes)]
    lines += tap_sum_lines(first)
    lines += [".options sparse", ".control", "set num_threads=1", "set wr_vecnames"]
    for j, point in enumerate(points):
        lines += [f"alter vh{k} = {point[node]:.6f}" for k, node in enumerate(nodes)]
        lines += tap_noise_lines(j, frequency)
    lines += [".endc", ".end"]
    return lines


def tap_sum_lines(first):
    """v(one) carries the current of hold vh<first>, v(sum) that of the three holds from it.

    Controlled sources make no noise, so the sums add nothing of their own."""
    return ["* one tap's current, and the three taps' sum", f"hone one 0 vh{first} 1",
            f"hsum0 sum0 0 vh{first} 1", f"hsum1 sum1 sum0 vh{first + 1} 1",
            f"hsum2 sum sum1 vh{first + 2} 1"]


def tap_noise_lines(j, frequency):
    """.noise of v(one) and v(sum) at the offset and the carrier, into tap_one<j> and tap_sum<j>."""
    lines = []
    for output in ("one", "sum"):
        lines += [f"noise v({output}) vh0 lin 2 {OFFSET_HZ:.6e} {frequency:.6e}",
                  "setplot noise1", f"wrdata tap_{output}{j}.txt onoise_spectrum", "destroy all"]
    return lines


def loaded_deck(settings, path):
    """skew's case: seeded start, 50 fF on t1p."""
    lines = circuit_head(settings, "loaded", path)
    lines += [f".include {os.path.join(ROOT, SEEDED)}", "* the deliberate imbalance",
              f"cskew t1p 0 {ADDED_F:.4e}"]
    vectors = [(f"out{k}", f"v(out{k})") for k in range(6)]
    vectors += [(node, f"v({node})") for pair in STAGE_NODES for node in pair]
    analysis = f"tran 5p {LOADED_STOP_S:.4e} 6n"
    return control(lines, analysis, [expression for _, expression in vectors], vectors, "loaded")


# Runs

def run(settings, name, lines, sparse=False):
    """Write and run one deck in $SIGNOFF_DIR; raise unless ngspice finished cleanly."""
    folder = settings["SIGNOFF_DIR"]
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    say(f"{name} started")
    with open(log, "w") as handle:
        code = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT).returncode
    text = open(log).read()
    problems = log_problems(text)
    if code != 0 or problems:
        detail = problems[0].strip() if problems else f"exit {code}"
        raise BenchFailure(f"{name}: ngspice failed ({detail}); see {log}")
    if sparse and "Using SPARSE" not in text:
        raise BenchFailure(f"{name}: the noise run did not use the sparse solver")
    say(f"{name} done")


def table(settings, name):
    """A wrdata file by column name, every column."""
    path = os.path.join(settings["SIGNOFF_DIR"], name)
    try:
        rows = [line.split() for line in open(path).read().splitlines() if line.strip()]
        header = rows[0]
        values = np.array([[float(x) for x in row] for row in rows[1:]])
    except (OSError, IndexError, ValueError) as error:
        raise BenchFailure(f"cannot read {path}: {error}") from None
    if values.ndim != 2 or values.shape[1] != len(header) or not np.all(np.isfinite(values)):
        raise BenchFailure(f"{path}: not a complete table")
    return {key: values[:, k] for k, key in enumerate(header)}


# Measurement

def carrier_phasor(t, x, frequency, window):
    """Complex amplitude of x at the frequency over a window of whole cycles."""
    inside = (t >= window[0]) & (t <= window[1])
    tt, xx = t[inside], x[inside]
    return 2 * np.trapezoid(xx * np.exp(-2j * np.pi * frequency * tt), tt) / (tt[-1] - tt[0])


def drive_measure(data, frequency, branches, stop=DRIVE_STOP_S):
    """Half voltages and the half circuit's admittances at the carrier from one drive run.

    branches: the six ring capacitances in ring order from p1, or None with the ring moved
    to ground, whose capacitors then stay in the tank's C."""
    t = data["time"]
    if t[-1] < stop * (1 - 1e-6):
        raise BenchFailure(f"drive stops at {t[-1] * 1e9:.3f} ns")
    window = (stop - DRIVE_CYCLES / frequency, stop)

    def phasor(name):
        return carrier_phasor(t, data[name], frequency, window)

    halves, regeneration, coupling, rest = [], [], [], []
    for k in range(3):
        half = (phasor(f"vp{k}") - phasor(f"vn{k}")) / 2
        # currents into the P side, less those into the N side, over two
        into_regeneration = (-phasor(f"rp{k}") + phasor(f"rn{k}")) / 2
        into_coupling = (-phasor(f"cp{k}") + phasor(f"cn{k}")) / 2
        from_source = -phasor(f"is{k}")
        halves.append(half)
        regeneration.append(into_regeneration)
        coupling.append(into_coupling)
        rest.append(-(from_source + into_regeneration + into_coupling))
    halves = np.array(halves)
    six = model.six_phases(halves)
    omega = 2 * np.pi * frequency

    # take the ring's own current out of what is left; the N side's branches are averaged in
    tanks = []
    for k in range(3):
        ring_in = 0.0
        if branches is not None:
            ahead = (branches[(k - 1) % 6] + branches[(k + 2) % 6]) / 2
            behind = (branches[k] + branches[(k + 3) % 6]) / 2
            ring_in = 1j * omega * (ahead * (six[k - 1] - halves[k]) + behind * (six[k + 1] - halves[k]))
        tanks.append(-(rest[k] - ring_in) / halves[k])
    return {"frequency": frequency, "halves": halves, "amplitude": float(np.mean(np.abs(halves))),
            "regeneration": np.mean(np.array(regeneration) / halves),
            "coupling": np.mean(np.array(coupling) / six[[5, 0, 1]]),
            "tank": np.mean(tanks), "tank_spread": np.ptp(np.abs(tanks)),
            "dc_coupling": float(np.mean([np.mean(data[f"c{side}{k}"][t >= window[0]])
                                          for k in range(3) for side in "pn"])) * 2,
            "dc_regeneration": float(np.mean([np.mean(data[f"r{side}{k}"][t >= window[0]])
                                              for k in range(3) for side in "pn"])) * 2}


def power_law(low, high, amplitudes):
    """Exponent by which a gain falls with amplitude between the two drive runs."""
    return -math.log(abs(high) / abs(low)) / math.log(amplitudes[1] / amplitudes[0])


def build_ring(parts, drives, branches, grounded):
    """The model's parameters from the block runs."""
    inductance, series_resistance = half_inductor(parts)
    say(f"inductor: L_diff {2 * inductance * 1e9:.4f} nH, "
        f"Q {2 * np.pi * FIRST_HZ * inductance / series_resistance:.2f}")

    low, high = drives
    omega = 2 * np.pi * low["frequency"]
    amplitudes = (low["amplitude"], high["amplitude"])
    reference = math.sqrt(amplitudes[0] * amplitudes[1])
    # the inductor's own admittance comes out, so that the model carries its loss at any carrier
    tank = (low["tank"] + high["tank"]) / 2 - 1 / (series_resistance + 1j * omega * inductance)
    capacitance = tank.imag / omega
    coupling_capacitance = float(np.median(branches))
    if grounded:
        capacitance -= coupling_capacitance
    values = {
        "conductance": tank.real,
        "series_resistance": series_resistance,
        "capacitance": capacitance,
        "inductance": inductance,
        "coupling_capacitance": coupling_capacitance,
        "regeneration_law": power_law(low["regeneration"], high["regeneration"], amplitudes),
        "coupling_law": power_law(low["coupling"], high["coupling"], amplitudes),
        "reference_amplitude": reference,
    }
    # gains at the reference amplitude, their phase taken as the mean of the two runs
    for name in ("regeneration", "coupling"):
        law = values[f"{name}_law"]
        size = abs(low[name]) * (reference / amplitudes[0]) ** -law
        values[name] = size * np.exp(1j * np.angle((low[name] + high[name]) / 2))
    say(f"tank at {low['frequency'] / 1e9:.4f} GHz: G {low['tank'].real * 1e3:.4f} and "
        f"{high['tank'].real * 1e3:.4f} mS with the inductor, {tank.real * 1e3:.4f} mS without; "
        f"C {capacitance * 1e12:.4f} pF a node (ring and pairs' conduction excluded); stages "
        f"within {low['tank_spread'] * 1e3:.4f} mS")
    try:
        return model.Ring.from_dict(values)
    except ValueError as error:
        raise BenchFailure(f"model parameters: {error}") from None


def noise_points(data, frequency):
    """Tank node voltages at NOISE_POINTS times over one driven cycle."""
    t = data["time"]
    times = DRIVE_STOP_S - np.arange(1, NOISE_POINTS + 1) / NOISE_POINTS / frequency
    names = {"vp0": "t1p", "vn0": "t1n", "vp1": "t2p", "vn1": "t2n", "vp2": "t3p", "vn2": "t3n"}
    names.update({f"ct{k}": tap for k, tap in enumerate(TAP_NODES)})
    return [{node: float(np.interp(time, t, data[vector])) for vector, node in names.items()}
            for time in times]


def read_noise(settings, j, frequency, row=1, prefix="noise"):
    """Stage 1's differential noise current density, A^2/Hz: row 1 at the carrier, 0 at the
    offset; another file's density with its prefix."""
    data = table(settings, f"{prefix}{j}.txt")
    if len(data["frequency"]) != 2 or not np.allclose(data["frequency"], [OFFSET_HZ, frequency], rtol=1e-6):
        raise BenchFailure(f"{prefix}{j}.txt: not the two-point spectrum asked for")
    return float(data["onoise_spectrum"][row] ** 2)


def half_inductor(parts):
    """The half circuit's share of the inductor, L_diff / 2 and R / 2, from its .ac at FIRST_HZ."""
    z_inductor = parts["zl_re"][0] + 1j * parts["zl_im"][0]
    return z_inductor.imag / (2 * np.pi * FIRST_HZ) / 2, z_inductor.real / 2


def pushed_ring(ring, parts, drive, grounded):
    """The ring with its tank and gains read from one drive at a moved tail current.

    The power laws stay the nominal ring's; the gains are taken at the drive's amplitude.
    Only the amplitude at which it balances is used."""
    omega = 2 * np.pi * drive["frequency"]
    inductance, resistance = half_inductor(parts)
    tank = drive["tank"] - 1 / (resistance + 1j * omega * inductance)
    capacitance = tank.imag / omega - (ring.coupling_capacitance if grounded else 0.0)
    try:
        return ring.with_values(conductance=tank.real, capacitance=capacitance,
                                regeneration=drive["regeneration"], coupling=drive["coupling"],
                                reference_amplitude=drive["amplitude"])
    except ValueError as error:
        raise BenchFailure(f"model parameters at a moved tail current: {error}") from None


def loaded_result(settings):
    """Output spacings of the loaded run on the transistors, judged as skew judges them."""
    path = os.path.join(settings["SIGNOFF_DIR"], "loaded.txt")
    try:
        data = read_wrdata(path)
        if data["time"][-1] < LOADED_STOP_S * (1 - 1e-6):
            raise BenchFailure(f"loaded run stops at {data['time'][-1] * 1e9:.3f} ns")
        values, amps = locked(data, path, float(settings["SIGNOFF_VDD"]),
                              (LOADED_T0_S, LOADED_STOP_S), AMPLITUDE_FLOOR_V)
    except (Refusal, ValueError) as error:
        raise BenchFailure(f"loaded run: {error}") from None
    vdd = float(settings["SIGNOFF_VDD"])
    cycle = period(data["time"], data["out0"], vdd / 2, (LOADED_T0_S, LOADED_STOP_S))
    return values, float(np.mean(amps)), 1 / cycle


def first_amplitude(parts, drive, frequency):
    """The amplitude at which the pairs' in-phase current would meet the tank's loss."""
    omega = 2 * np.pi * frequency
    inductance, resistance = half_inductor(parts)
    conductance = (drive["tank"] - 1 / (resistance + 2j * np.pi * FIRST_HZ * inductance)).real
    conductance += (1 / (resistance + 1j * omega * inductance)).real
    sources = (drive["regeneration"] + drive["coupling"] * np.exp(1j * model.SPACING_RAD)).real
    if sources <= 0:
        raise BenchFailure("the first drive shows no regeneration")
    return drive["amplitude"] * (sources / conductance) ** (1 / NOMINAL_LAW)


def first_carrier(parts, drive, branches, grounded):
    """The carrier at which the first drive's currents leave no susceptance.

    The pairs' currents at the carrier are taken as they were read; over a few percent of
    frequency only the tank and the ring's load move."""
    omega = 2 * np.pi * drive["frequency"]
    z_inductor = parts["zl_re"][0] + 1j * parts["zl_im"][0]
    inductance, resistance = z_inductor.imag / omega / 2, z_inductor.real / 2
    coupling_capacitance = float(np.median(branches))
    tank = drive["tank"] - 1 / (resistance + 1j * omega * inductance)
    capacitance = tank.imag / omega - (coupling_capacitance if grounded else 0.0)
    sources = drive["regeneration"] + drive["coupling"] * np.exp(1j * model.SPACING_RAD)

    def susceptance(w):
        inductor = 1 / (resistance + 1j * w * inductance)
        load = 2 * coupling_capacitance * (1 - math.cos(model.SPACING_RAD))
        return (1j * w * (capacitance + load) + inductor - sources).imag

    return brentq(susceptance, 0.7 * omega, 1.3 * omega) / (2 * np.pi)


def main():
    started = time.time()
    settings = environment()
    say(f"corner {settings['SIGNOFF_CORNER']}, split {settings['split']}, "
        f"{'ring' if settings['ring'] else 'Cc to ground'}")
    path, text = prepare_netlist(settings)
    grounded = not settings["ring"]
    try:
        stages, branches = netlist.core_devices(text)
    except ValueError as error:
        raise BenchFailure(f"core netlist: {error}") from None

    # run the loaded case beside the block runs
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        loaded_job = pool.submit(run, settings, "loaded", loaded_deck(settings, path))
        run(settings, "parts", parts_deck(settings, path, branches))

        # measure the ring's capacitors: kit MIM plus the wiring between the same nodes
        parts = table(settings, "parts.txt")
        omega = 2 * np.pi * FIRST_HZ
        sizes = []
        for k, branch in enumerate(branches):
            mim = sum(-parts[f"ic{k}_{j}_im"][0] / omega for j in range(len(branch["mims"])))
            sizes.append(mim + branch["wiring"])
        say("ring capacitors " + " ".join(f"{value * 1e15:.1f}" for value in sizes)
            + " fF (MIM and wiring)")
        ring_branches = None if grounded else sizes

        # place the carrier
        run(settings, "drive_first", drive_deck(settings, path, "drive_first", FIRST_AMPLITUDES,
                                                FIRST_HZ, stages))
        first = drive_measure(table(settings, "drive_first.txt"), FIRST_HZ, ring_branches)
        frequency = first_carrier(parts, first, sizes, grounded)
        guess = first_amplitude(parts, first, frequency)
        say(f"first drive at {FIRST_HZ / 1e9:.4f} GHz places the carrier at {frequency / 1e9:.4f} GHz "
            f"and the amplitude near {guess:.3f} V")

        # read the two drive runs at the carrier
        drives = []
        for name, amplitude in zip(("drive_low", "drive_high"),
                                   (guess * (1 - DRIVE_SPREAD), guess * (1 + DRIVE_SPREAD))):
            run(settings, name, drive_deck(settings, path, name, [amplitude] * 3, frequency, stages))
            drive = drive_measure(table(settings, f"{name}.txt"), frequency, ring_branches)
            drives.append(drive)
            share = drive["dc_coupling"] / (drive["dc_coupling"] + drive["dc_regeneration"])
            drive["share"] = share
            say(f"{name}: {drive['amplitude']:.4f} V, regeneration "
                f"{abs(drive['regeneration']) * 1e3:.4f} mS at {math.degrees(np.angle(drive['regeneration'])):+.2f} deg, "
                f"coupling {abs(drive['coupling']) * 1e3:.4f} mS at "
                f"{math.degrees(np.angle(drive['coupling'])):+.2f} deg from the node ahead, "
                f"coupling share {100 * share:.1f} %")
        ring = build_ring(parts, drives, sizes, grounded)

        # predict
        balanced = model.balanced(ring, grounded)
        loaded = model.steady_state(ring, LOADED_NODE, ADDED_F, grounded)
        predicted = loaded.spacing_error_deg()
        say(f"model: {balanced.frequency / 1e9:.4f} GHz and {balanced.amplitudes[0]:.4f} V unloaded; "
            f"loaded {loaded.frequency / 1e9:.4f} GHz, amplitudes "
            + " ".join(f"{value:.4f}" for value in loaded.amplitudes) + " V")
        say("model spacings " + " ".join(f"{value:.3f}" for value in loaded.spacings_deg()) + " deg")
        say(f"regeneration law {ring.regeneration_law:.3f}, coupling law {ring.coupling_law:.3f}, "
            f"m {model.coupling_ratio(ring):.3f}, coupling in phase "
            f"{model.locking_strength(ring, balanced.omega):.3f} of G, loaded Q "
            f"{model.loaded_q(ring, balanced.omega):.2f}")
        quadrature = math.degrees(model.quadrature_term(ADDED_F, ring.coupling_capacitance))
        inphase = math.degrees(model.inphase_term(ADDED_F, balanced.omega,
                                                  model.tank_conductance(ring, balanced.omega)))
        say(f"first-order terms: ring quadrature {quadrature:.3f} deg, opposite-rotation "
            f"in-phase {inphase:.3f} deg")

        # estimate the phase noise from the drive nearer the running amplitude
        index = int(np.argmin([abs(drive["amplitude"] - balanced.amplitudes[0]) for drive in drives]))
        points = noise_points(table(settings, f"{('drive_low', 'drive_high')[index]}.txt"), frequency)
        run(settings, "noise", noise_deck(settings, path, points, frequency), sparse=True)
        density = float(np.mean([read_noise(settings, j, frequency) for j in range(NOISE_POINTS)]))
        offset_density = float(np.mean([read_noise(settings, j, frequency, 0)
                                        for j in range(NOISE_POINTS)]))
        temperature = float(settings["SIGNOFF_TEMP"]) + TEMPERATURE_OFFSET
        leeson = model.leeson_dbc(ring, balanced, density, OFFSET_HZ)
        say(f"noise: {density:.3e} A^2/Hz differential at the carrier, F "
            f"{model.noise_factor(ring, balanced.omega, density, temperature):.2f}; at "
            f"{OFFSET_HZ / 1e6:g} MHz the held density is {offset_density / density:.1f} times "
            f"as high (device flicker and the coil's loss, no longer blocked), which Leeson's "
            f"white form does not weigh")

        # move the tails' current both ways, each run at the amplitude it would hold
        # The ring keeps its gains' phase and its tank's C fixed with amplitude, which drops the
        # amplitude's share of the pushing (the model alone read -1.4 MHz/mA at tt, against +2.6
        # from pnoise's centre-tap step). Each run's carrier is read from its own susceptance
        # instead, and the small miss of the guessed amplitude is carried by the slope that the
        # two nominal drives show.
        tail = float(np.mean([drive["dc_coupling"] + drive["dc_regeneration"] for drive in drives]))
        slope = ((first_carrier(parts, drives[1], sizes, grounded)
                  - first_carrier(parts, drives[0], sizes, grounded))
                 / (drives[1]["amplitude"] - drives[0]["amplitude"]))
        carriers = []
        for name, push in (("push_low", -PUSH_A), ("push_high", PUSH_A)):
            guess = balanced.amplitudes[0] * (1 + push / tail)
            run(settings, name, drive_deck(settings, path, name, [guess] * 3, frequency, stages,
                                           push, PUSH_STOP_S, PUSH_STEP_S))
            data = table(settings, f"{name}.txt")
            drive = drive_measure(data, frequency, ring_branches, PUSH_STOP_S)
            held = model.balanced(pushed_ring(ring, parts, drive, grounded), grounded).amplitudes[0]
            carriers.append(first_carrier(parts, drive, sizes, grounded)
                            + slope * (held - drive["amplitude"]))
            tap = np.mean(data["ct0"][data["time"] >= PUSH_STOP_S - DRIVE_CYCLES / frequency])
            say(f"{name}: {push * 1e3:+.2f} mA a tap, driven at {drive['amplitude']:.4f} V, "
                f"balanced at {held:.4f} V, tap at {tap:.4f} V, carrier {carriers[-1] / 1e9:.5f} GHz")
        dfdi = model.pushing((-PUSH_A, PUSH_A), carriers)

        # read the taps' noise, one tap and the three summed
        run(settings, "taps", tap_noise_deck(settings, path, points, frequency), sparse=True)
        one = [read_noise(settings, j, frequency, 0, "tap_one") for j in range(NOISE_POINTS)]
        summed = [read_noise(settings, j, frequency, 0, "tap_sum") for j in range(NOISE_POINTS)]
        one_carrier = [read_noise(settings, j, frequency, 1, "tap_one") for j in range(NOISE_POINTS)]
        try:
            shared, own = model.tap_parts(one, summed)
            flicker = model.pushing_dbc(dfdi, model.mean_tap_density(shared, own), OFFSET_HZ)
        except ValueError as error:
            raise BenchFailure(f"tail term: {error}") from None
        apart = model.pushing_dbc(dfdi, np.array(one) / model.STAGES, OFFSET_HZ)
        say(f"df/dI {dfdi * 1e-3 / 1e6:+.3f} MHz/mA a tail (all three moved together), "
            f"tails at {tail * 1e3:.3f} mA, carrier against amplitude {slope / 1e6:+.2f} MHz/V")
        say(f"tap noise at {OFFSET_HZ / 1e6:g} MHz: {np.mean(one):.3e} A^2/Hz a tap, shared "
            f"{np.mean(shared):.3e}, own {np.mean(own):.3e}; {np.mean(one) / np.mean(one_carrier):.1f} "
            f"times the density at the carrier")
        say(f"tail term {flicker:.2f} dBc/Hz; as independent taps {apart:.2f} dBc/Hz "
            f"({apart - flicker:+.2f} dB)")
        total = model.power_sum_dbc(leeson, flicker)
        loaded_job.result()

    # judge the transistors' loaded run as skew does
    values, amp, simulated_frequency = loaded_result(settings)
    simulated = spacing_error(values)
    say("transistor spacings " + " ".join(f"{value:.3f}" for value in values) + " deg, "
        f"{simulated_frequency / 1e9:.4f} GHz, tank amplitude {amp:.4f} V")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime + time.process_time()
    say(f"{time.time() - started:.0f} s of wall time, {cpu:.0f} s of CPU time")
    print(f"spacing_model_deg = {predicted:.4f}")
    print(f"spacing_sim_deg = {simulated:.4f}")
    print(f"spacing_gap_deg = {abs(predicted - simulated):.4f}")
    print(f"f_model_ghz = {loaded.frequency / 1e9:.4f}")
    print(f"f_sim_ghz = {simulated_frequency / 1e9:.4f}")
    print(f"amp_model_v = {float(np.mean(loaded.amplitudes)):.4f}")
    print(f"amp_sim_v = {amp:.4f}")
    print(f"leeson_l1m_dbc = {total:.2f}")
    print(f"leeson_white_l1m_dbc = {leeson:.2f}")
    print(f"leeson_flicker_l1m_dbc = {flicker:.2f}")
    print(f"dfdi_mhz_per_ma = {dfdi * 1e-3 / 1e6:.3f}")
    print(f"tap_shared_pa_rthz = {math.sqrt(np.mean(shared)) * 1e12:.3f}")
    print(f"tap_own_pa_rthz = {math.sqrt(np.mean(own)) * 1e12:.3f}")
    print(f"coupling_share_pct = {100 * np.mean([drive['share'] for drive in drives]):.1f}")
    print(f"cpu_s = {cpu:.1f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, ValueError) as error:
        say(f"FAILED: {error}")
        sys.exit(1)
