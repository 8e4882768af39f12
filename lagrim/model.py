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
