"""Impulse sensitivity and phase noise tests"""

import importlib.util
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lagrim import isf  # noqa: E402

FREQUENCY = 2.4e9
OMEGA = 2 * math.pi * FREQUENCY
PERIOD = 1 / FREQUENCY
AMPLITUDE = 0.5
NODE_C = 2e-12
Q_MAX = NODE_C * AMPLITUDE
PHASES = 16
SLOT_CYCLES = 6
MEASURE_CYCLES = 2


def ideal_tank(charge):
    """Crossings of a lossless LC tank kicked by charge at 16 phases, one slot of 6 cycles each.

    The kicks come at fixed times, at phase theta of the unkicked tank. A kick adds q/C to
    v = A cos(w t + phi) and keeps dv/dt, so the phase moves to atan2(A sin, A cos + q/C)
    exactly, not only to first order.
    """
    thetas = 2 * np.pi * np.arange(PHASES) / PHASES
    injections = ((np.arange(PHASES) + 1) * SLOT_CYCLES * 2 * np.pi + thetas) / OMEGA
    end = (PHASES + 1) * SLOT_CYCLES * PERIOD

    # kick the tank at its present phase
    phases, amplitude, phi = [0.0], AMPLITUDE, 0.0
    for when in injections:
        theta = OMEGA * when + phi
        x, y = amplitude * math.cos(theta) + charge / NODE_C, amplitude * math.sin(theta)
        phi += (math.atan2(y, x) - theta + math.pi) % (2 * math.pi) - math.pi
        amplitude = math.hypot(x, y)
        phases.append(phi)

    # mark the crossings of each stretch between kicks
    bounds = np.concatenate([[0.0], injections, [end]])
    edges = {}
    for name, angle in (("rise", 1.5 * math.pi), ("fall", 0.5 * math.pi)):
        times = []
        for phi, t0, t1 in zip(phases, bounds[:-1], bounds[1:]):
            n = np.arange(math.floor((OMEGA * t0 + phi - angle) / (2 * math.pi)) - 1,
                          math.ceil((OMEGA * t1 + phi - angle) / (2 * math.pi)) + 2)
            t = (angle - phi + 2 * math.pi * n) / OMEGA
            times.extend(t[(t >= t0) & (t < t1)])
        times = np.array(times)
        edges[name] = times[np.concatenate([[True], np.diff(times) > PERIOD / 4])]
    return edges["rise"], edges["fall"], injections, thetas


def windows(injections):
    """The last two cycles before each injection, and before the record's end."""
    ends = list(injections) + [(PHASES + 1) * SLOT_CYCLES * PERIOD]
    return [(end - MEASURE_CYCLES * PERIOD, end) for end in ends]


def tank_isf(charge_fraction=0.01):
    """Gamma of the ideal tank, read as the bench reads it, and the injection phases."""
    charge = charge_fraction * Q_MAX
    ref_rises, ref_falls, _, _ = ideal_tank(0.0)
    steps = {}
    for sign in (1, -1):
        rises, falls, injections, _ = ideal_tank(sign * charge)
        spans = windows(injections)
        steps[sign] = np.mean([isf.phase_steps(ref_rises, rises, FREQUENCY, spans),
                               isf.phase_steps(ref_falls, falls, FREQUENCY, spans)], axis=0)
    theta = isf.injection_phase(injections, ref_rises, FREQUENCY)
    return isf.isf(steps[1], steps[-1], charge, Q_MAX), theta


# An ideal tank's known ISF

def test_ideal_tank_gamma_is_minus_sine():
    gamma, theta = tank_isf()
    print(f"ideal tank: Gamma_rms {isf.gamma_rms(gamma, theta):.5f}, worst error "
          f"{np.max(np.abs(gamma + np.sin(theta))):.2e}")
    assert np.allclose(theta, 2 * np.pi * np.arange(PHASES) / PHASES, atol=1e-6)
    assert np.allclose(gamma, -np.sin(theta), atol=0.01)


def test_ideal_tank_gamma_rms_and_mean():
    gamma, theta = tank_isf()
    assert isf.gamma_rms(gamma, theta) == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert isf.gamma_rms(gamma) == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert abs(isf.gamma_mean(gamma, theta)) < 0.01


def test_swapped_sign_fails():
    gamma, theta = tank_isf()
    ref_rises, _, _, _ = ideal_tank(0.0)
    print("ideal tank: +q and -q swapped give +sin, which must not pass as -sin")
    swapped = -gamma
    assert not np.allclose(swapped, -np.sin(theta), atol=0.01)
    assert np.allclose(swapped, np.sin(theta), atol=0.01)

    # a delay must read as a lag, an earlier crossing as a lead
    window = (ref_rises[2], ref_rises[5])
    assert isf.excess_phase(ref_rises, ref_rises + 1e-12, FREQUENCY, window) == \
        pytest.approx(-OMEGA * 1e-12)
    assert isf.excess_phase(ref_rises, ref_rises - 1e-12, FREQUENCY, window) == \
        pytest.approx(OMEGA * 1e-12)


def test_charge_factor_of_two():
    gamma, theta = tank_isf()
    charge = 0.01 * Q_MAX
    ref_rises, _, _, _ = ideal_tank(0.0)
    rises_plus, _, injections, _ = ideal_tank(charge)
    rises_minus, _, _, _ = ideal_tank(-charge)
    spans = windows(injections)
    plus = isf.phase_steps(ref_rises, rises_plus, FREQUENCY, spans)
    minus = isf.phase_steps(ref_rises, rises_minus, FREQUENCY, spans)

    # claim twice the charge that was injected: Gamma halves, L falls 6.02 dB
    half = isf.isf(plus, minus, 2 * charge, Q_MAX)
    assert isf.gamma_rms(half, theta) == pytest.approx(isf.gamma_rms(gamma, theta) / 2, rel=0.02)
    density = np.full(PHASES, 1e-22)
    full_db = isf.phase_noise_dbc([isf.white_term(gamma, density, Q_MAX, 1e6, theta)])
    half_db = isf.phase_noise_dbc([isf.white_term(half, density, Q_MAX, 1e6, theta)])
    assert full_db - half_db == pytest.approx(20 * math.log10(2), abs=0.2)


def test_ideal_tank_capacitance():
    charge = 0.01 * Q_MAX
    plus = np.full(PHASES, charge / NODE_C)
    minus = np.full(PHASES, -charge / NODE_C)
    assert isf.node_capacitance(plus, minus, charge) == pytest.approx(NODE_C)
    with pytest.raises(ValueError):
        isf.node_capacitance(minus, plus, charge)


def test_injection_phase_at_peak_and_trough():
    rises = np.arange(10) * PERIOD + 0.75 * PERIOD
    peaks = rises[:5] + 0.25 * PERIOD
    troughs = rises[:5] + 0.75 * PERIOD
    assert np.allclose(np.mod(isf.injection_phase(peaks, rises, FREQUENCY) + 0.1, 2 * math.pi), 0.1)
    assert np.allclose(isf.injection_phase(troughs, rises, FREQUENCY), math.pi)


# Phase noise from a known density

def hand_white_dbc(gamma_rms_squared, density, q_max, offset):
    # L = 10 log10( Gamma_rms^2 * S / (2 * q_max^2 * (2 pi df)^2) )
    # 0.5 * 1e-22 / (2 * 1e-24 * (2 pi 1e6)^2) = 6.3326e-13, that is -121.984 dBc/Hz
    return 10 * math.log10(gamma_rms_squared * density / (2 * q_max ** 2 * (2 * math.pi * offset) ** 2))


def test_white_phase_noise_by_hand():
    theta = 2 * np.pi * np.arange(PHASES) / PHASES
    gamma = -np.sin(theta)
    density = np.full(PHASES, 1e-22)
    value = isf.phase_noise_dbc([isf.white_term(gamma, density, 1e-12, 1e6, theta)])
    print(f"white noise: {value:.3f} dBc/Hz against {hand_white_dbc(0.5, 1e-22, 1e-12, 1e6):.3f} by hand")
    assert value == pytest.approx(hand_white_dbc(0.5, 1e-22, 1e-12, 1e6), abs=0.01)
    assert value == pytest.approx(-121.984, abs=0.01)


def test_factor_of_two_in_q_max_and_offset():
    theta = 2 * np.pi * np.arange(PHASES) / PHASES
    gamma = -np.sin(theta)
    density = np.full(PHASES, 1e-22)
    base = isf.phase_noise_dbc([isf.white_term(gamma, density, 1e-12, 1e6)])
    assert base - isf.phase_noise_dbc([isf.white_term(gamma, density, 2e-12, 1e6)]) == \
        pytest.approx(6.0206, abs=0.001)
    assert base - isf.phase_noise_dbc([isf.white_term(gamma, density, 1e-12, 2e6)]) == \
        pytest.approx(6.0206, abs=0.001)
    assert isf.phase_noise_dbc([isf.white_term(gamma, 2 * density, 1e-12, 1e6)]) - base == \
        pytest.approx(3.0103, abs=0.001)


def test_flicker_through_the_mean():
    theta = 2 * np.pi * np.arange(PHASES) / PHASES
    gamma = 0.3 - np.sin(theta)
    density = np.full(PHASES, 4e-22)
    # (c0/2)^2 * S / (2 q_max^2 dw^2) with c0/2 = 0.3
    hand = 0.09 * 4e-22 / (2 * 1e-24 * (2 * math.pi * 1e6) ** 2)
    assert isf.flicker_term(gamma, density, 1e-12, 1e6, theta) == pytest.approx(hand, rel=1e-9)

    # a density that only flows in half the cycle weights Gamma there
    half = np.where(np.sin(theta) < 0, 4e-22, 0.0)
    assert isf.flicker_term(gamma, half, 1e-12, 1e6, theta) > \
        isf.flicker_term(gamma, density, 1e-12, 1e6, theta) / 4


def test_unequal_contributions_in_both_orders():
    small, large = 1e-13, 7e-13
    expected = 10 * math.log10(small + large)
    assert isf.phase_noise_dbc([small, large]) == pytest.approx(expected)
    assert isf.phase_noise_dbc([large, small]) == pytest.approx(expected)
    assert abs(isf.phase_noise_dbc([small, large]) - 10 * math.log10(2 * large)) > 1

    # unequal steps: swapping +q and -q flips Gamma's sign
    plus, minus = np.array([2e-3, -1e-3, 5e-4]), np.array([-1.5e-3, 1.2e-3, -4e-4])
    assert np.allclose(isf.isf(plus, minus, 1e-14, 1e-12), -isf.isf(minus, plus, 1e-14, 1e-12))

    # uneven phases are weighted by the gaps they stand for
    theta = np.array([0.0, 0.1, 0.2, math.pi])
    gamma = np.array([1.0, 1.0, 1.0, 0.0])
    assert isf.gamma_mean(gamma, theta) == pytest.approx(isf.gamma_mean(gamma[::-1], theta[::-1]))
    with pytest.raises(ValueError):
        isf.gamma_mean(gamma, theta + np.array([0, 0, 0, 2.5]))


# Missing or garbled input

def test_empty_crossings_raise():
    rises = np.arange(10) * PERIOD
    with pytest.raises(ValueError):
        isf.excess_phase([], rises, FREQUENCY, (0, 5 * PERIOD))
    with pytest.raises(ValueError):
        isf.excess_phase(rises, [], FREQUENCY, (0, 5 * PERIOD))
    with pytest.raises(ValueError):
        isf.excess_phase(rises, rises, FREQUENCY, (20 * PERIOD, 30 * PERIOD))
    with pytest.raises(ValueError):
        isf.injection_phase([0.5 * PERIOD], [], FREQUENCY)
    with pytest.raises(ValueError):
        isf.phase_steps(rises, rises, FREQUENCY, [(0, 5 * PERIOD)])


def test_slipped_or_disordered_crossings_raise():
    rises = np.arange(10) * PERIOD
    with pytest.raises(ValueError):
        isf.excess_phase(rises, rises + 0.3 * PERIOD, FREQUENCY, (0, 9 * PERIOD))
    with pytest.raises(ValueError):
        isf.excess_phase(rises[::-1], rises, FREQUENCY, (0, 9 * PERIOD))
    with pytest.raises(ValueError):
        isf.injection_phase([-PERIOD], rises, FREQUENCY)


def test_nan_and_negative_inputs_raise():
    gamma = -np.sin(2 * np.pi * np.arange(PHASES) / PHASES)
    density = np.full(PHASES, 1e-22)
    density[3] = np.nan
    with pytest.raises(ValueError):
        isf.white_term(gamma, density, 1e-12, 1e6)
    with pytest.raises(ValueError):
        isf.flicker_term(gamma, density, 1e-12, 1e6)
    with pytest.raises(ValueError):
        isf.white_term(gamma, np.full(PHASES, -1e-22), 1e-12, 1e6)
    with pytest.raises(ValueError):
        isf.white_term(gamma, np.full(PHASES, 1e-22), float("nan"), 1e6)
    with pytest.raises(ValueError):
        isf.white_term(gamma, np.full(PHASES, 1e-22), 1e-12, 0.0)
    with pytest.raises(ValueError):
        isf.isf([1e-3, np.nan], [1e-3, 2e-3], 1e-14, 1e-12)
    with pytest.raises(ValueError):
        isf.phase_noise_dbc([1e-13, float("nan")])
    with pytest.raises(ValueError):
        isf.phase_noise_dbc([0.0, 0.0])
    with pytest.raises(ValueError):
        isf.phase_noise_dbc([])


def test_mismatched_lengths_raise():
    gamma = -np.sin(2 * np.pi * np.arange(PHASES) / PHASES)
    with pytest.raises(ValueError):
        isf.white_term(gamma, np.full(PHASES - 1, 1e-22), 1e-12, 1e6)
    with pytest.raises(ValueError):
        isf.flicker_term(gamma[:-1], np.full(PHASES, 1e-22), 1e-12, 1e6)
    with pytest.raises(ValueError):
        isf.isf(np.zeros(PHASES), np.zeros(PHASES - 2), 1e-14, 1e-12)
    with pytest.raises(ValueError):
        isf.gamma_rms(gamma, np.arange(PHASES - 1))
    with pytest.raises(ValueError):
        isf.node_capacitance(np.ones(3), np.ones(2), 1e-14)


# The bench's noise file reader

def bench():
    spec = importlib.util.spec_from_file_location("pnoise", os.path.join(ROOT, "benches", "pnoise.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_noise_file_reader(tmp_path):
    pnoise = bench()
    good = tmp_path / "isf_noise_good.txt"
    good.write_text(" frequency         onoise_spectrum\n"
                    " 1.0000000000e+06  2.0000000000e-11\n"
                    " 2.4000000000e+09  1.0000000000e-11\n")
    offset, carrier = pnoise.read_noise(str(good), 2.4e9)
    assert offset == pytest.approx(4e-22) and carrier == pytest.approx(1e-22)

    # refuse a missing file, a missing row, a bad number and the wrong frequency
    cases = {
        "missing": None,
        "short": " frequency         onoise_spectrum\n 1.0e+06  2.0e-11\n",
        "garbled": " frequency         onoise_spectrum\n 1.0e+06  2.0e-11\n 2.4e+09  1.0e-1x\n",
        "nan": " frequency         onoise_spectrum\n 1.0e+06  nan\n 2.4e+09  1.0e-11\n",
        "moved": " frequency         onoise_spectrum\n 1.0e+06  2.0e-11\n 2.5e+09  1.0e-11\n",
    }
    for name, text in cases.items():
        path = tmp_path / f"isf_noise_{name}.txt"
        if text is not None:
            path.write_text(text)
        with pytest.raises(pnoise.BenchFailure):
            pnoise.read_noise(str(path), 2.4e9)


# The bench's plan and its oscillation check

def six_phases(rotation=1, decay_s=None):
    """Six tank waveforms at 2.4 GHz, P1 P2 P3 N1 N2 N3, each 60 deg after the one before."""
    t = np.arange(0, 20e-9, 1e-12)
    envelope = np.ones_like(t) if decay_s is None else np.exp(-t / decay_s)
    data = {"time": t}
    for k, node in enumerate(("t1p", "t2p", "t3p", "t1n", "t2n", "t3n")):
        data[node] = 0.7 + 0.45 * envelope * np.cos(OMEGA * t - rotation * k * math.pi / 3)
    return data


def test_oscillation_check():
    pnoise = bench()
    amps = pnoise.check_oscillation("designed", six_phases(), (6e-9, 19.9e-9))
    print(f"oscillation check: amplitudes {min(amps.values()):.4f} to {max(amps.values()):.4f} V")
    assert all(value == pytest.approx(0.45, abs=0.005) for value in amps.values())

    # refuse the opposite rotation and a dying amplitude
    with pytest.raises(pnoise.BenchFailure):
        pnoise.check_oscillation("reversed", six_phases(rotation=-1), (6e-9, 19.9e-9))
    with pytest.raises(pnoise.BenchFailure):
        pnoise.check_oscillation("dying", six_phases(decay_s=20e-9), (6e-9, 19.9e-9))


def test_plan_phases_and_windows():
    pnoise = bench()
    first_rise = 7e-9
    slots, ends, stop = pnoise.schedule(first_rise, PERIOD)
    kinds = [kind for kind, _, _ in slots]
    assert kinds == ["tap"] + ["tank"] * pnoise.TANK_PHASES
    assert len(ends["tap"]) == 2 and len(ends["tank"]) == pnoise.TANK_PHASES + 1

    # each tank pulse's centre sits at its planned phase of the tank node's waveform
    rises = first_rise + PERIOD * np.arange(400)
    starts = np.array([start for kind, _, start in slots if kind == "tank"])
    theta = isf.injection_phase(starts + pnoise.PULSE_S / 2, rises, FREQUENCY)
    planned = np.array([value for kind, value, _ in slots if kind == "tank"])
    assert np.allclose(np.mod(theta - planned + math.pi, 2 * math.pi) - math.pi, 0, atol=1e-9)

    # the tap's current starts at the first rise and ends before the tank node's first window
    tap_start = slots[0][2]
    tap_end = tap_start + PERIOD + 2 * pnoise.EDGE_S
    assert tap_start == pytest.approx(first_rise) and ends["tap"][0] == pytest.approx(tap_start)
    assert tap_end < ends["tank"][0] - MEASURE_CYCLES * PERIOD

    # no window holds a pulse, and the run outlasts the last window
    pulses = [(start, start + pnoise.PULSE_S) for start in starts] + [(tap_start, tap_end)]
    for kind in ("tap", "tank"):
        windows, earlier = pnoise.windows_ending(ends[kind], PERIOD)
        for t0, t1 in windows + earlier[1:]:
            assert not any(begin < t1 and end > t0 for begin, end in pulses)
    assert ends["tap"][1] - tap_end == pytest.approx(pnoise.GAP_CYCLES * PERIOD)
    assert stop > ends["tank"][-1] > ends["tap"][-1]
