"""Ring oscillator model"""

# The three-stage LC oscillator with a capacitor ring, after "A Capacitively Coupled
# Multi-Stage LC Oscillator" (Park, Park and Lee), section 2: a regeneration current, a
# coupling-transistor current and a ring current at each tank node. The model is written in
# the differential half circuit of each stage at the carrier: Z_k = (P_k - N_k) / 2, with the
# six phases Z_0, Z_1, Z_2, -Z_0, -Z_1, -Z_2 as the outputs see them. Transistor currents are
# describing functions, a gain at the carrier that falls with amplitude as a power law.

import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.optimize import fsolve

SIX = 6
SPACING_RAD = 2 * math.pi / SIX
BOLTZMANN = 1.380649e-23
STAGES = 3


@dataclass(frozen=True)
class Ring:
    """Parameters of one stage's half circuit, all stages alike.

    conductance, capacitance: loss and capacitance from the node to ground, the inductor, the
    ring and the transistors' conduction currents excluded; inductance, series_resistance: the
    half circuit's share of the centre-tapped inductor (L_diff / 2) and of its series loss;
    coupling_capacitance: Cc of each ring capacitor;
    regeneration: gain of the cross-coupled pair at reference_amplitude, current into the node
    over the node's own half voltage (complex); coupling: gain of the coupling pair over the
    half voltage of the node 60 deg ahead that drives it through the lag (complex);
    regeneration_law, coupling_law: how fast each gain falls with amplitude, 1 for a pair
    whose fundamental current no longer grows, 0 for a linear one.
    """

    conductance: float
    capacitance: float
    inductance: float
    series_resistance: float
    coupling_capacitance: float
    regeneration: complex
    coupling: complex
    regeneration_law: float
    coupling_law: float
    reference_amplitude: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if value is None:
                raise ValueError(f"model parameter {field.name} is missing")
            if not np.isfinite(value):
                raise ValueError(f"model parameter {field.name} is not finite: {value!r}")
        for name in ("conductance", "capacitance", "inductance", "reference_amplitude"):
            if getattr(self, name) <= 0:
                raise ValueError(f"model parameter {name} must be positive")
        for name in ("coupling_capacitance", "series_resistance"):
            if getattr(self, name) < 0:
                raise ValueError(f"model parameter {name} must not be negative")

    @classmethod
    def from_dict(cls, values):
        """A Ring from a mapping that must hold every parameter and nothing else."""
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in values]
        unknown = [name for name in values if name not in names]
        if missing:
            raise ValueError(f"model parameters missing: {', '.join(missing)}")
        if unknown:
            raise ValueError(f"unknown model parameters: {', '.join(unknown)}")
        return cls(**{name: values[name] for name in names})

    def with_values(self, **changes):
        values = {field.name: getattr(self, field.name) for field in fields(self)}
        values.update(changes)
        return Ring.from_dict(values)


# Frequency pulling

def ring_load(ring):
    """Capacitance the ring puts on a node in the designed pattern.

    The paper's eq. (1) writes the ring's current into a node as in phase with the node.
    KCL over both neighbours gives jwCc(V e^{j60} + V e^{-j60} - 2V) = -jwCc V: a load of
    exactly Cc to ground, in either rotation. The model follows KCL, so the ring pulls the
    carrier down and adds no in-phase current of its own."""
    return 2 * ring.coupling_capacitance * (1 - math.cos(SPACING_RAD))


def carrier_without_transistors(ring):
    """Resonance of the node's capacitance, the ring's load and the inductance, in rad/s.

    The inductor's series loss is left out here: it pulls the carrier by under 1 %."""
    return 1.0 / math.sqrt(ring.inductance * (ring.capacitance + ring_load(ring)))


def tank_admittance(ring, omega):
    """The node's admittance to ground, inductor included, ring and transistors excluded."""
    inductor = 1 / (ring.series_resistance + 1j * omega * ring.inductance)
    return ring.conductance + 1j * omega * ring.capacitance + inductor


def tank_conductance(ring, omega):
    return float(tank_admittance(ring, omega).real)


def loaded_q(ring, omega):
    return omega * (ring.capacitance + ring_load(ring)) / tank_conductance(ring, omega)


# First-order terms of the spacing error

def quadrature_term(added, coupling_capacitance):
    """Worst spacing error in rad from the ring alone, added capacitance on one node.

    Half the added capacitance falls on the stage's differential mode. Its share of the
    susceptance, less the mean that the common carrier takes up, must be carried by the
    ring's quadrature currents wCc sin60 (d(k-1) - d(k+1)), which gives a worst spacing
    error of dC / (3 Cc sin60), about 0.385 dC / Cc."""
    if coupling_capacitance <= 0:
        raise ValueError("coupling capacitance must be positive")
    return added / (3 * coupling_capacitance * math.sin(SPACING_RAD))


def inphase_term(added, omega, conductance):
    """Size in rad of the opposite-rotation part that the same load mixes in.

    The ring loads the opposite rotation exactly as it loads the designed one, so Cc does
    not hold it back: the load's share, w dC / 3, meets only the tank's conductance. Its
    phase error runs as cos(120 k) round the stages."""
    if conductance <= 0:
        raise ValueError("conductance must be positive")
    return omega * added / (3 * conductance)


def coupling_ratio(ring):
    """The paper's m: coupling current over regeneration current at the reference amplitude."""
    return abs(ring.coupling) / abs(ring.regeneration)


def locking_strength(ring, omega):
    """In-phase part of the coupling pair's current against the tank's conductance."""
    return (ring.coupling * np.exp(1j * SPACING_RAD)).real / tank_conductance(ring, omega)


# Steady state

def six_phases(halves):
    """The six phases Z0, Z1, Z2, -Z0, -Z1, -Z2 from the three half voltages."""
    halves = np.asarray(halves, dtype=complex)
    return np.concatenate([halves, -halves])


def node_currents(ring, halves, omega, added=(0.0, 0.0, 0.0), grounded=False):
    """KCL at each half node: the sum of the currents into it, which must be zero.

    added: capacitance added to each stage's half circuit; grounded: each node's Cc goes
    to ground in place of the ring."""
    halves = np.asarray(halves, dtype=complex)
    phases = six_phases(halves)
    tank = tank_admittance(ring, omega)
    currents = []
    for k in range(STAGES):
        ahead, behind = phases[k - 1], phases[k + 1]
        amplitude = abs(halves[k])
        current = -(tank + 1j * omega * added[k]) * halves[k]

        # ring, or Cc to ground
        if grounded:
            current += -1j * omega * ring_load(ring) * halves[k]
        else:
            current += 1j * omega * ring.coupling_capacitance * (ahead + behind - 2 * halves[k])

        # regeneration pair on its own stage, coupling pair from the node ahead
        scale = amplitude / ring.reference_amplitude
        current += ring.regeneration * scale ** -ring.regeneration_law * halves[k]
        scale = abs(ahead) / ring.reference_amplitude
        current += ring.coupling * scale ** -ring.coupling_law * ahead
        currents.append(current)
    return np.array(currents)


@dataclass(frozen=True)
class Solution:
    halves: np.ndarray
    omega: float

    @property
    def frequency(self):
        return self.omega / (2 * math.pi)

    @property
    def amplitudes(self):
        return np.abs(self.halves)

    def spacings_deg(self):
        """Lag of each output after the one before it: out5 to out0 first."""
        phases = six_phases(self.halves)
        return np.array([math.degrees(np.angle(phases[k - 1] / phases[k])) for k in range(SIX)])

    def spacing_error_deg(self):
        return float(np.max(np.abs(self.spacings_deg() - math.degrees(SPACING_RAD))))


def balanced(ring, grounded=False):
    """The designed rotation with no added load: one amplitude and one carrier for all."""
    start = carrier_without_transistors(ring)

    def residual(x):
        amplitude, omega = x[0] * ring.reference_amplitude, x[1] * start
        halves = amplitude * np.exp(-1j * SPACING_RAD * np.arange(STAGES))
        current = node_currents(ring, halves, omega, grounded=grounded)[0]
        scale = tank_conductance(ring, start) * ring.reference_amplitude
        return [current.real / scale, current.imag / scale]

    x, _, status, message = fsolve(residual, [1.0, 1.0], full_output=True, xtol=1e-12)
    if status != 1 or x[0] <= 0:
        raise ValueError(f"no balanced oscillation: {message.strip()}")
    amplitude, omega = x[0] * ring.reference_amplitude, x[1] * start
    return Solution(amplitude * np.exp(-1j * SPACING_RAD * np.arange(STAGES)), omega)


def steady_state(ring, node=0, added=0.0, grounded=False):
    """Half voltages and carrier with capacitance added to one of the six tank nodes.

    Nodes 0..5 are P1, P2, P3, N1, N2, N3. A load on one side of a stage puts half of itself
    on the stage's differential mode; the other half drives the common mode, which the
    outputs do not see. Z0 is held real, so five real unknowns and the carrier meet the six
    real equations of KCL at the three half nodes."""
    if not 0 <= node < SIX:
        raise ValueError(f"node must be 0..5, not {node}")
    if added < 0 or not math.isfinite(added):
        raise ValueError(f"added capacitance must be finite and not negative, not {added!r}")
    start = balanced(ring, grounded)
    loads = [0.0] * STAGES
    loads[node % STAGES] = added / 2
    scale = tank_conductance(ring, start.omega) * ring.reference_amplitude

    def unpack(x):
        halves = np.array([x[0], x[1] + 1j * x[2], x[3] + 1j * x[4]]) * ring.reference_amplitude
        return halves, start.omega * (1 + x[5])

    def residual(x):
        halves, omega = unpack(x)
        currents = node_currents(ring, halves, omega, loads, grounded) / scale
        return np.concatenate([currents.real, currents.imag])

    first = start.halves / ring.reference_amplitude
    guess = [first[0].real, first[1].real, first[1].imag, first[2].real, first[2].imag, 0.0]
    x, _, status, message = fsolve(residual, guess, full_output=True, xtol=1e-13)
    if status != 1 or np.max(np.abs(residual(x))) > 1e-9:
        raise ValueError(f"no steady state with {added * 1e15:.1f} fF on node {node}: "
                         f"{message.strip()}")
    halves, omega = unpack(x)
    return Solution(halves, omega)


def spacing_error_deg(ring, node=0, added=0.0, grounded=False):
    return steady_state(ring, node, added, grounded).spacing_error_deg()


# Phase noise

def leeson_dbc(ring, solution, white_density, offset, flicker_corner=0.0):
    """Leeson's form for the three locked stages, in dBc/Hz at the offset.

    white_density: the differential noise current density of one stage at the carrier, in
    A^2/Hz single-sided, across a port whose conductance is G/2 and whose carrier is 2A peak.
    One stage alone would read S / (G A)^2 (f0 / 2 Q df)^2 (1 + fc / df); three stages
    locked share their phase, so their independent noise is averaged and the figure falls
    by a factor of three."""
    if white_density <= 0 or offset <= 0 or flicker_corner < 0:
        raise ValueError("noise density and offset must be positive, the corner not negative")
    amplitude = float(np.mean(solution.amplitudes))
    quality = loaded_q(ring, solution.omega)
    spread = (solution.frequency / (2 * quality * offset)) ** 2
    single = white_density / (tank_conductance(ring, solution.omega) * amplitude) ** 2 * spread
    return 10 * math.log10(single * (1 + flicker_corner / offset) / STAGES)


def noise_factor(ring, omega, white_density, temperature):
    """Excess noise factor F: the stage's density over the tank loss's own 4kT G/2."""
    return white_density / (4 * BOLTZMANN * temperature * tank_conductance(ring, omega) / 2)


# Frequency pushing by the tails
#
# The tails' noise enters at the centre taps. Far below the tank's bandwidth (f0 / 2Q, over
# 100 MHz) a current i into the taps moves the carrier by df = Kf i, as a step of the tail
# current does once the amplitude and the common mode have settled. Bias networks slower than
# the offset's period (the fixed capacitor's gate bias, about a microsecond) hold their level
# and are left out of Kf. A sinusoidal i of peak I puts two sidebands of (Kf I / 2 fm)^2
# beside the carrier; a single-sided density S_i gives I^2 = 2 S_i in each hertz, so
#     L(fm) = Kf^2 S_i(fm) / (2 fm^2)    [narrow-band FM]
# which holds while the phase deviation is far under a radian (at -110 dBc/Hz it is). With
# flicker, S_i = K / f, the slope is 1/fm^3. S_i is read at the offset itself, so the tails'
# white floor there is carried as well. For one tap this is the ISF's term through its mean,
# c0^2 S_i / (8 q_max^2 dw^2), with Kf = c0 / (4 pi q_max).
#
# Any one tap moves the whole ring, by a third of what the same current into all three
# taps does. With Kf taken for all three tails together, the taps' currents enter as their
# mean. Of one tap's density S_1 = S_shared + S_own, the shared part (the bias line's,
# reaching every tap in phase) then counts in full and each tap's own part a third:
#     S_i = S_shared + S_own / 3 = S_sum / 9,
# S_sum being the density of i1 + i2 + i3.


def pushing(currents, frequencies):
    """df/dI in Hz/A from the carriers of two runs at two tail currents."""
    currents = [float(value) for value in currents]
    frequencies = [float(value) for value in frequencies]
    if len(currents) != 2 or len(frequencies) != 2:
        raise ValueError("pushing needs exactly two runs")
    if not all(math.isfinite(value) for value in currents + frequencies):
        raise ValueError(f"tail currents and carriers must be finite: {currents}, {frequencies}")
    if min(frequencies) <= 0:
        raise ValueError(f"carriers must be positive: {frequencies}")
    if currents[0] == currents[1]:
        raise ValueError("the two runs share one tail current")
    return (frequencies[1] - frequencies[0]) / (currents[1] - currents[0])


def densities(values, name):
    """A one-dimensional array of finite, non-negative noise densities, or a ValueError."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty list of densities")
    if not np.all(np.isfinite(array)) or np.any(array < 0):
        raise ValueError(f"{name} holds a density that is negative or not finite")
    return array


def tap_parts(single, summed, tolerance=1e-3):
    """Shared and own parts of one tap's density, A^2/Hz, at each bias point.

    single: density of one tap's current; summed: density of the three taps' sum, which lies
    between 3 S_1 (nothing shared) and 9 S_1 (everything shared)."""
    single = densities(single, "one tap's density")
    summed = densities(summed, "the taps' summed density")
    if single.size != summed.size:
        raise ValueError(f"lengths differ: one tap {single.size}, sum {summed.size}")
    if np.any(summed < 3 * single * (1 - tolerance)) or np.any(summed > 9 * single * (1 + tolerance)):
        ratios = " ".join(f"{value:.3f}" for value in summed / np.maximum(single, 1e-300))
        raise ValueError(f"the taps' sum is not 3 to 9 times one tap's density ({ratios})")
    shared = np.clip((summed - 3 * single) / 6, 0.0, single)
    return shared, single - shared


def mean_tap_density(shared, own):
    """Density of the mean of the three taps' currents at each bias point."""
    return densities(shared, "shared density") + densities(own, "own density") / STAGES


def pushing_dbc(dfdi, density, offset):
    """L(fm) = Kf^2 S_i / (2 fm^2) in dBc/Hz.

    density: S_i at the offset at each bias point of the cycle; its part at DC, which is what
    moves the carrier, is mean(sqrt(S_i))^2."""
    density = densities(density, "tap density")
    if not math.isfinite(dfdi) or dfdi == 0:
        raise ValueError(f"df/dI must be finite and not zero, not {dfdi!r}")
    if not offset > 0 or not math.isfinite(offset):
        raise ValueError(f"offset must be finite and positive, not {offset!r}")
    baseband = float(np.mean(np.sqrt(density))) ** 2
    if baseband <= 0:
        raise ValueError("the tap density is zero at every bias point")
    return 10 * math.log10(dfdi ** 2 * baseband / (2 * offset ** 2))


def power_sum_dbc(*figures):
    """Sum of phase-noise terms given in dBc/Hz."""
    if not figures or not all(math.isfinite(value) for value in figures):
        raise ValueError(f"terms must be finite dBc/Hz figures: {figures}")
    return 10 * math.log10(sum(10 ** (value / 10) for value in figures))
