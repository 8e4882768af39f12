"""Coherent sum of held-node noise tests"""

import importlib.util
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lagrim import isf  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
FREQUENCY = 2.4e9
# 4kT/R of 1 kohm at ngspice's default 27 C
ONE_RESISTOR = 4 * 1.380649e-23 * 300.15 / 1e3
WEIGHTS = {"plus": (1.0, 1.0), "minus": (1.0, -1.0), "single": (1.0, 0.0), "twice": (2.0, 0.0)}


def bench():
    spec = importlib.util.spec_from_file_location("pnoise", os.path.join(ROOT, "benches", "pnoise.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pair_densities(pnoise, folder, case):
    """Density of each weighted sum of the currents held on a and b, from the bench's own deck parts."""
    lines = [f"* {case}", f".include {os.path.join(CASES, case + '.spice')}"]
    lines += pnoise.hold_lines(["a", "b"])
    for name, weights in WEIGHTS.items():
        lines += pnoise.weighted_sum(name, weights)
    lines += [".options sparse", ".control", "set num_threads=1", "set wr_vecnames"]
    for name in WEIGHTS:
        lines += pnoise.noise_lines(name, FREQUENCY, f"{case}_{name}.txt")
    lines += [".endc", ".end"]
    pnoise.run({"SIGNOFF_DIR": str(folder)}, case, lines)
    densities = {}
    for name in WEIGHTS:
        offset, carrier = pnoise.read_noise(str(folder / f"{case}_{name}.txt"), FREQUENCY)
        assert offset == pytest.approx(carrier, rel=1e-6)
        densities[name] = carrier
    shown = ", ".join(f"{name} {value / ONE_RESISTOR:.4f}" for name, value in densities.items())
    print(f"{case}: {shown} times 4kT/R")
    return densities


def test_one_source_on_two_nodes_in_phase(tmp_path):
    pnoise = bench()
    found = pair_densities(pnoise, tmp_path, "pair_common")
    assert found["single"] == pytest.approx(ONE_RESISTOR, rel=0.01)
    assert found["twice"] == pytest.approx(4 * ONE_RESISTOR, rel=0.01)
    assert 10 * math.log10(found["plus"] / found["single"]) == pytest.approx(6.02, abs=0.05)
    assert found["minus"] < 1e-6 * ONE_RESISTOR


def test_one_source_between_two_nodes(tmp_path):
    pnoise = bench()
    found = pair_densities(pnoise, tmp_path, "pair_across")
    assert found["single"] == pytest.approx(ONE_RESISTOR, rel=0.01)
    assert found["plus"] < 1e-6 * ONE_RESISTOR
    assert 10 * math.log10(found["minus"] / found["single"]) == pytest.approx(6.02, abs=0.05)


def test_independent_sources_add_power(tmp_path):
    pnoise = bench()
    found = pair_densities(pnoise, tmp_path, "pair_apart")
    for name in ("plus", "minus"):
        assert 10 * math.log10(found[name] / found["single"]) == pytest.approx(3.01, abs=0.05)


def test_missing_or_cut_case_fails(tmp_path):
    pnoise = bench()
    with pytest.raises(pnoise.BenchFailure):
        pair_densities(pnoise, tmp_path, "pair_missing")
    with pytest.raises(pnoise.BenchFailure):
        pair_densities(pnoise, tmp_path, "pair_cut")


def test_weights_must_be_numbers():
    pnoise = bench()
    lines = pnoise.weighted_sum("w", [0.5, -2.0, 0.0])
    assert lines[0].split()[1:4] == ["w_0", "0", "vhold0"] and float(lines[0].split()[4]) == 0.5
    assert lines[-1].split()[1:4] == ["w", "w_1", "vhold2"]
    for weights in ([], [1.0, float("nan")], [float("inf")], ["x"]):
        with pytest.raises((pnoise.BenchFailure, ValueError)):
            pnoise.weighted_sum("w", weights)


# The terms built from the weighted sums

THETA = 2 * np.pi * np.arange(8) / 8
Q_MAX = 1e-12


def test_single_node_sums_match_the_node_terms():
    gamma = -np.sin(THETA) + 0.1
    density = 1e-22 * (1.5 + np.cos(THETA))
    white = isf.white_sum(gamma ** 2 * density, Q_MAX, 1e6, THETA)
    assert white == pytest.approx(isf.white_term(gamma, density, Q_MAX, 1e6, THETA), rel=1e-9)

    # a single node weighted by its Gamma_eff gives the per-node flicker term
    effective = isf.effective_gamma(gamma, density, THETA)
    flicker = isf.flicker_sum(effective ** 2 * density, Q_MAX, 1e6, THETA)
    assert flicker == pytest.approx(isf.flicker_term(gamma, density, Q_MAX, 1e6, THETA), rel=1e-9)


def test_effective_gamma_follows_the_noise():
    gamma = -np.sin(THETA) + 0.1
    assert isf.effective_gamma(gamma, np.full(8, 1e-22), THETA) == pytest.approx(0.1, abs=1e-9)

    # noise only near theta = 90 deg, where Gamma is -0.9, and only near 270 deg, +1.1
    near_90 = np.where(np.arange(8) == 2, 1e-22, 0.0)
    near_270 = np.where(np.arange(8) == 6, 1e-22, 0.0)
    assert isf.effective_gamma(gamma, near_90, THETA) == pytest.approx(-0.9)
    assert isf.effective_gamma(gamma, near_270, THETA) == pytest.approx(1.1)
    assert isf.effective_gamma(gamma, np.zeros(8), THETA) == pytest.approx(0.1, abs=1e-9)


def test_sums_scale_with_q_max_and_offset():
    density = np.full(8, 1e-22)
    base = isf.white_sum(density, Q_MAX, 1e6, THETA)
    assert base == pytest.approx(1e-22 / (2 * Q_MAX ** 2 * (2 * math.pi * 1e6) ** 2))
    assert isf.white_sum(density, 2 * Q_MAX, 1e6, THETA) == pytest.approx(base / 4)
    assert isf.flicker_sum(density, Q_MAX, 2e6, THETA) == pytest.approx(base / 4)


def test_sums_refuse_bad_densities():
    for density in (np.full(8, -1e-22), np.array([1e-22] * 7 + [np.nan]), np.array([1e-22])):
        for function in (isf.white_sum, isf.flicker_sum):
            with pytest.raises(ValueError):
                function(density, Q_MAX, 1e6)
        with pytest.raises(ValueError):
            isf.effective_gamma(np.ones(len(density)), density)


def test_periodic_fit_through_harmonics():
    theta = THETA + 0.07 * np.cos(3 * THETA)
    shape = lambda x: 0.02 - 0.15 * np.sin(x) + 0.03 * np.cos(2 * x) - 0.01 * np.sin(3 * x)
    fit = isf.periodic_fit(theta, shape(theta))
    between = np.linspace(0, 2 * np.pi, 37)
    assert np.allclose(fit(between), shape(between), atol=1e-9)

    # a shift of 60 deg reads the node one position behind in the rotation
    assert fit(between - np.pi / 3) == pytest.approx(shape(between - np.pi / 3))
    with pytest.raises(ValueError):
        isf.periodic_fit(np.array([0.0, 0.1, 0.2, 0.3]), np.ones(4))
    with pytest.raises(ValueError):
        isf.periodic_fit(THETA, np.ones(7))
