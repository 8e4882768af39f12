"""Impulse sensitivity and phase noise"""

import math

import numpy as np

# Method: A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical
# Oscillators", IEEE Journal of Solid-State Circuits, 1998, the sections on the impulse
# sensitivity function and on cyclostationary noise. Every figure from here is an estimate:
# ngspice has no periodic noise analysis and its devices are silent in transient.


def finite_array(values, name, minimum=1):
    """A one-dimensional float array of at least minimum finite values, or a ValueError."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} values, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def positive(value, name):
    """A finite positive float, or a ValueError."""
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be finite and positive, not {value!r}")
    return value


def same_length(*named):
    """Raise unless every (name, array) pair has one length."""
    lengths = {name: len(array) for name, array in named}
    if len(set(lengths.values())) > 1:
        listed = ", ".join(f"{name} {length}" for name, length in lengths.items())
        raise ValueError(f"lengths differ: {listed}")


def phase_weights(theta, count):
    """Weight of each sample in a mean round the cycle: half the gaps to its neighbours.

    Without theta the samples are taken as spread evenly."""
    if theta is None:
        return np.full(count, 1.0 / count)
    theta = finite_array(theta, "theta", minimum=2)
    if len(theta) != count:
        raise ValueError(f"lengths differ: theta {len(theta)}, values {count}")

    # sort round the circle and share each gap between its two ends
    wrapped = np.mod(theta, 2 * math.pi)
    order = np.argsort(wrapped)
    ordered = wrapped[order]
    gaps = np.diff(np.concatenate([ordered, [ordered[0] + 2 * math.pi]]))
    if np.any(gaps <= 0):
        raise ValueError("two samples share one phase")
    if np.max(gaps) > 4 * math.pi / count:
        raise ValueError("the phases leave a gap of more than two even spacings")
    shares = (gaps + np.roll(gaps, 1)) / (4 * math.pi)
    weights = np.empty(count)
    weights[order] = shares
    return weights


# Phase from crossing times
#
# A phase advance is positive: the perturbed run's crossings come earlier.

def excess_phase(reference, perturbed, frequency, window):
    """Phase of the perturbed run against the reference, in radians, over one window.

    Each reference crossing inside the window is paired with the nearest perturbed crossing;
    a delay dt gives -2 pi f dt, so earlier crossings read as a phase advance.
    """
    reference = finite_array(reference, "reference crossings")
    perturbed = finite_array(perturbed, "perturbed crossings")
    frequency = positive(frequency, "frequency")
    t0, t1 = (float(x) for x in window)
    if not t1 > t0:
        raise ValueError(f"window {t0!r} to {t1!r} is empty")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(perturbed) <= 0):
        raise ValueError("crossing times must increase")

    # pair each reference crossing with the nearest perturbed one
    inside = reference[(reference >= t0) & (reference <= t1)]
    if inside.size == 0:
        raise ValueError(f"no reference crossings between {t0 * 1e9:.3f} and {t1 * 1e9:.3f} ns")
    index = np.searchsorted(perturbed, inside)
    before = perturbed[np.maximum(index - 1, 0)]
    after = perturbed[np.minimum(index, len(perturbed) - 1)]
    nearest = np.where(np.abs(before - inside) <= np.abs(after - inside), before, after)
    delays = nearest - inside

    # refuse a pairing that slipped a cycle
    period = 1.0 / frequency
    if np.any(np.abs(delays) > period / 4):
        worst = float(np.max(np.abs(delays)))
        raise ValueError(f"a perturbed crossing is {worst * 1e12:.2f} ps from its reference, "
                         f"over a quarter period")
    return float(-2 * math.pi * frequency * np.mean(delays))


def phase_steps(reference, perturbed, frequency, windows):
    """Phase steps between successive windows: window 0 before the first injection,
    window k after injection k (and before injection k+1)."""
    if len(windows) < 2:
        raise ValueError("phase steps need a window before and one after an injection")
    phases = np.array([excess_phase(reference, perturbed, frequency, window) for window in windows])
    return np.diff(phases)


def injection_phase(times, rises, frequency):
    """Phase theta of the injected node's own waveform A*cos(theta) at each injection, 0..2 pi.

    rises are the node's rising crossings of its mean, where theta = 3 pi / 2; each injection
    is counted from the last rise at or before it.
    """
    times = finite_array(times, "injection times")
    rises = finite_array(rises, "rising crossings")
    frequency = positive(frequency, "frequency")
    index = np.searchsorted(rises, times, side="right") - 1
    if np.any(index < 0):
        raise ValueError("an injection comes before the first rising crossing")
    elapsed = times - rises[index]
    if np.any(elapsed > 1.5 / frequency):
        raise ValueError("an injection lies more than a cycle and a half after the last rise")
    return np.mod(1.5 * math.pi + 2 * math.pi * frequency * elapsed, 2 * math.pi)


# Impulse sensitivity function
#
# A charge q injected at phase theta of the node's waveform v = A cos(theta) steps the phase by
#     dphi = Gamma(theta) * q / q_max,    q_max = C_node * A.
# An ideal LC tank has Gamma(theta) = -sin(theta), Gamma_rms = 1/sqrt(2).

def isf(steps_plus, steps_minus, charge, q_max):
    """Gamma = q_max * (dphi(+q) - dphi(-q)) / (2 q); the difference cancels even-order terms."""
    plus = finite_array(steps_plus, "steps for +q")
    minus = finite_array(steps_minus, "steps for -q")
    same_length(("steps for +q", plus), ("steps for -q", minus))
    charge = positive(charge, "charge")
    q_max = positive(q_max, "q_max")
    return q_max * (plus - minus) / (2 * charge)


def gamma_rms(gamma, theta=None):
    """Rms of Gamma round the cycle."""
    gamma = finite_array(gamma, "Gamma", minimum=2)
    return float(np.sqrt(np.sum(phase_weights(theta, len(gamma)) * gamma ** 2)))


def gamma_mean(gamma, theta=None):
    """Mean of Gamma round the cycle: c0 / 2."""
    gamma = finite_array(gamma, "Gamma", minimum=2)
    return float(np.sum(phase_weights(theta, len(gamma)) * gamma))


def node_capacitance(step_plus, step_minus, charge):
    """Capacitance on which an injected charge lands: 2 q / (dv(+q) - dv(-q)), the median."""
    plus = finite_array(step_plus, "voltage steps for +q")
    minus = finite_array(step_minus, "voltage steps for -q")
    same_length(("voltage steps for +q", plus), ("voltage steps for -q", minus))
    charge = positive(charge, "charge")
    spread = plus - minus
    if np.any(spread <= 0):
        raise ValueError("a +q injection did not raise the node above the -q one")
    return float(np.median(2 * charge / spread))


# Phase noise
#
# One node with a stationary white source, single-sided density i_n^2/df in A^2/Hz:
#     L(dw) = 10 log10( Gamma_rms^2 / q_max^2 * (i_n^2/df) / (2 dw^2) )    [dBc/Hz]
# Flicker noise near DC enters through Gamma's mean c0/2 (the paper's c0^2 ... / (8 dw^2)):
#     L(dw) = 10 log10( c0^2 / q_max^2 * (i_f^2/df) / (8 dw^2) ).
# A cyclostationary source, S(theta) = S0 alpha(theta)^2, uses Gamma_eff = Gamma * alpha, so
# Gamma_rms^2 S0 becomes mean(Gamma^2 S(theta)) and (c0/2)^2 S0 becomes
# mean(Gamma sqrt(S(theta)))^2. white_term and flicker_term take one node's own noise, as if
# no other node shared its sources.

def white_term(gamma, density, q_max, offset, theta=None):
    """mean(Gamma^2 * S) / (2 q_max^2 (2 pi df)^2), S single-sided in A^2/Hz at the carrier."""
    gamma = finite_array(gamma, "Gamma", minimum=2)
    density = finite_array(density, "white density", minimum=2)
    same_length(("Gamma", gamma), ("white density", density))
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    q_max = positive(q_max, "q_max")
    omega = 2 * math.pi * positive(offset, "offset")
    weights = phase_weights(theta, len(gamma))
    return float(np.sum(weights * gamma ** 2 * density) / (2 * q_max ** 2 * omega ** 2))


def flicker_term(gamma, density, q_max, offset, theta=None):
    """mean(Gamma * sqrt(S_f))^2 / (2 q_max^2 (2 pi df)^2), S_f the flicker density at df."""
    gamma = finite_array(gamma, "Gamma", minimum=2)
    density = finite_array(density, "flicker density", minimum=2)
    same_length(("Gamma", gamma), ("flicker density", density))
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    q_max = positive(q_max, "q_max")
    omega = 2 * math.pi * positive(offset, "offset")
    weights = phase_weights(theta, len(gamma))
    return float(np.sum(weights * gamma * np.sqrt(density)) ** 2 / (2 * q_max ** 2 * omega ** 2))


def periodic_fit(theta, values):
    """Trigonometric interpolation through samples round the cycle, as a function of phase.

    N samples fix the mean, the harmonics below N/2 and, for even N, the cosine at N/2."""
    theta = finite_array(theta, "theta", minimum=3)
    values = finite_array(values, "values", minimum=3)
    same_length(("theta", theta), ("values", values))
    count = len(theta)
    phase_weights(theta, count)

    def basis(phase):
        phase = np.atleast_1d(np.asarray(phase, dtype=float))
        columns = [np.ones_like(phase)]
        for k in range(1, (count - 1) // 2 + 1):
            columns += [np.cos(k * phase), np.sin(k * phase)]
        if count % 2 == 0:
            columns.append(np.cos(count // 2 * phase))
        return np.column_stack(columns)

    matrix = basis(theta)
    if np.linalg.cond(matrix) > 1e6:
        raise ValueError("the phases are too uneven to fit round the cycle")
    coefficients = np.linalg.solve(matrix, values)

    def at(phase):
        return basis(phase) @ coefficients
    return at


# Correlated nodes
#
# One generator can push current into several held nodes at once: the inductor's loss into p,
# n and the centre tap, a pair device into p and n. Its kicks add before they are squared, so a
# .noise run whose output is sum_k w_k i_k, with w_k the ISF of node k at that bias point, gives
# sum_s |sum_k w_k h_ks|^2 S_s, the white density to average round the cycle. For flicker each
# node's weight is its Gamma mean seen through its own noise, Gamma_eff = mean(Gamma sqrt(S)) /
# mean(sqrt(S)); with a single node this gives flicker_term again. That weight is exact for a
# source whose share of a node's noise keeps one shape round the cycle (the bias line's into the
# centre taps) and an estimate where sources of different shapes mix.

def effective_gamma(gamma, density, theta=None):
    """mean(Gamma * sqrt(S)) / mean(sqrt(S)), or the plain mean where S is zero throughout."""
    gamma = finite_array(gamma, "Gamma", minimum=2)
    density = finite_array(density, "density", minimum=2)
    same_length(("Gamma", gamma), ("density", density))
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    weights = phase_weights(theta, len(gamma)) * np.sqrt(density)
    if np.sum(weights) == 0:
        return gamma_mean(gamma, theta)
    return float(np.sum(weights * gamma) / np.sum(weights))


def summed_density(density, name, q_max, offset, theta):
    """The checked density of a weighted sum, its phase weights and 2 q_max^2 (2 pi df)^2."""
    density = finite_array(density, name, minimum=2)
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    q_max = positive(q_max, "q_max")
    omega = 2 * math.pi * positive(offset, "offset")
    return density, phase_weights(theta, len(density)), 2 * q_max ** 2 * omega ** 2


def white_sum(density, q_max, offset, theta=None):
    """mean(S_w) / (2 q_max^2 (2 pi df)^2), S_w the white density of the ISF-weighted sum."""
    density, weights, scale = summed_density(density, "weighted white density", q_max, offset, theta)
    return float(np.sum(weights * density) / scale)


def flicker_sum(density, q_max, offset, theta=None):
    """mean(sqrt(S_f))^2 / (2 q_max^2 (2 pi df)^2), S_f the flicker density of the sum weighted
    by each node's Gamma_eff."""
    density, weights, scale = summed_density(density, "weighted flicker density", q_max, offset, theta)
    return float(np.sum(weights * np.sqrt(density)) ** 2 / scale)


def phase_noise_dbc(terms):
    """L(df) in dBc/Hz from the sum of the nodes' terms."""
    terms = finite_array(terms, "phase noise terms")
    if np.any(terms < 0):
        raise ValueError("a phase noise term is negative")
    total = float(np.sum(terms))
    if total <= 0:
        raise ValueError("phase noise terms sum to zero")
    return 10 * math.log10(total)
