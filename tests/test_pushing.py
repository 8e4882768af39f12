"""Tail pushing term tests"""

import importlib.util
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lagrim import model  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
CARRIER = 2.4e9
OFFSET = 1e6
# 4kT/R of 1 kohm at ngspice's default 27 C
ONE_RESISTOR = 4 * 1.380649e-23 * 300.15 / 1e3
# 20 MHz/mA against 1e-21 A^2/Hz at 1 MHz: 4e20 * 1e-21 / 2e12 = 2e-13
DFDI = 2e10
DENSITY = 1e-21
KNOWN_DBC = 10 * math.log10(2e-13)


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_pushing_reads_the_slope_with_its_sign():
    print("df/dI from two runs")
    frequencies = (CARRIER - 4e6, CARRIER + 4e6)
    assert model.pushing((-0.2e-3, 0.2e-3), frequencies) == pytest.approx(DFDI, rel=1e-9)

    # the runs in either order give one slope; a carrier that falls gives a negative one
    assert model.pushing((0.2e-3, -0.2e-3), frequencies[::-1]) == pytest.approx(DFDI, rel=1e-9)
    assert model.pushing((-0.2e-3, 0.2e-3), frequencies[::-1]) == pytest.approx(-DFDI, rel=1e-9)


def test_pushing_term_known_answer():
    print("L = Kf^2 S / (2 fm^2)")
    base = model.pushing_dbc(DFDI, [DENSITY] * 4, OFFSET)
    assert base == pytest.approx(KNOWN_DBC, abs=1e-9)
    assert model.pushing_dbc(-DFDI, [DENSITY] * 4, OFFSET) == pytest.approx(base, abs=1e-9)
    assert model.pushing_dbc(2 * DFDI, [DENSITY] * 4, OFFSET) == pytest.approx(base + 6.021, abs=1e-3)
    assert model.pushing_dbc(DFDI, [2 * DENSITY] * 4, OFFSET) == pytest.approx(base + 3.010, abs=1e-3)
    assert model.pushing_dbc(DFDI, [DENSITY] * 4, 2 * OFFSET) == pytest.approx(base - 6.021, abs=1e-3)


def test_pushing_term_takes_the_density_at_dc():
    print("noise on for half the cycle")
    # sqrt(S) of 2 and 0 by turns has a mean of 1: the same as 1 throughout, not 2
    halves = [4 * DENSITY, 0.0, 4 * DENSITY, 0.0]
    assert model.pushing_dbc(DFDI, halves, OFFSET) == pytest.approx(KNOWN_DBC, abs=1e-9)


def test_tap_parts_split_shared_from_own():
    print("shared and own parts of the taps' noise")
    shared, own = model.tap_parts([2.0, 1.0], [9 * 2.0, 3 * 1.0])
    assert shared == pytest.approx([2.0, 0.0]) and own == pytest.approx([0.0, 1.0])
    shared, own = model.tap_parts([2.0], [12.0])
    assert shared == pytest.approx([1.0]) and own == pytest.approx([1.0])
    assert model.mean_tap_density(shared, own) == pytest.approx([1 + 1 / 3])

    # fully shared noise on three taps reads 4.77 dB above three independent taps
    shared, own = model.tap_parts([DENSITY], [9 * DENSITY])
    coherent = model.pushing_dbc(DFDI, model.mean_tap_density(shared, own), OFFSET)
    apart = model.pushing_dbc(DFDI, [DENSITY / 3], OFFSET)
    assert coherent - apart == pytest.approx(4.771, abs=1e-3)


def test_power_sum_in_either_order():
    print("sum of terms")
    assert model.power_sum_dbc(-110.0, -110.0) == pytest.approx(-106.990, abs=1e-3)
    assert model.power_sum_dbc(-110.0, -120.0) == pytest.approx(-109.586, abs=1e-3)
    assert model.power_sum_dbc(-120.0, -110.0) == pytest.approx(-109.586, abs=1e-3)


def test_bad_inputs_fail():
    print("missing and garbled inputs")
    for currents, frequencies in (((0.2e-3,), (CARRIER,)), ((1e-4, 1e-4), (CARRIER, CARRIER + 1e6)),
                                  ((0.0, float("nan")), (CARRIER, CARRIER)),
                                  ((0.0, 1e-4), (CARRIER, 0.0))):
        with pytest.raises(ValueError):
            model.pushing(currents, frequencies)
    for single, summed in (([1.0], [2.9]), ([1.0], [9.1]), ([1.0, 1.0], [4.0]), ([], []),
                           ([float("nan")], [4.0]), ([-1.0], [-4.0])):
        with pytest.raises(ValueError):
            model.tap_parts(single, summed)
    for dfdi, density, offset in ((0.0, [DENSITY], OFFSET), (float("inf"), [DENSITY], OFFSET),
                                  (DFDI, [0.0, 0.0], OFFSET), (DFDI, [DENSITY], 0.0),
                                  (DFDI, [-DENSITY], OFFSET), (DFDI, [], OFFSET)):
        with pytest.raises(ValueError):
            model.pushing_dbc(dfdi, density, offset)
    with pytest.raises(ValueError):
        model.power_sum_dbc()
    with pytest.raises(ValueError):
        model.power_sum_dbc(-110.0, float("nan"))


def test_pushed_ring_reads_the_tank_without_its_inductor():
    print("ring parameters from one drive")
    module = bench()
    omega = 2 * math.pi * CARRIER
    inductance, resistance = 1.5e-9, 1.4
    ring = model.Ring.from_dict({
        "conductance": 1e-3, "capacitance": 2.3e-12, "inductance": inductance,
        "series_resistance": resistance, "coupling_capacitance": 0.68e-12,
        "regeneration": 5.8e-3 + 0j, "coupling": 1.3e-3 + 0j, "regeneration_law": 0.77,
        "coupling_law": 0.94, "reference_amplitude": 0.41})
    first = 2 * math.pi * module.FIRST_HZ
    parts = {"zl_re": [2 * resistance], "zl_im": [2 * first * inductance]}
    tank = 1.2e-3 + 1j * omega * 2.5e-12 + 1 / (resistance + 1j * omega * inductance)
    drive = {"frequency": CARRIER, "tank": tank, "regeneration": 6e-3 + 1e-4j,
             "coupling": 1.2e-3 - 8e-4j, "amplitude": 0.43}
    pushed = module.pushed_ring(ring, parts, drive, grounded=False)
    assert pushed.conductance == pytest.approx(1.2e-3, rel=1e-9)
    assert pushed.capacitance == pytest.approx(2.5e-12, rel=1e-9)
    assert pushed.reference_amplitude == 0.43 and pushed.regeneration == 6e-3 + 1e-4j
    assert pushed.regeneration_law == ring.regeneration_law
    grounded = module.pushed_ring(ring, parts, drive, grounded=True)
    assert grounded.capacitance == pytest.approx(2.5e-12 - 0.68e-12, rel=1e-9)
    with pytest.raises(module.BenchFailure):
        module.pushed_ring(ring, parts, {**drive, "amplitude": float("nan")}, grounded=False)


def tap_densities(module, folder, case):
    """One tap's density and the three taps' summed density, through the bench's deck parts."""
    lines = [f"* {case}", f".include {os.path.join(CASES, case + '.spice')}"]
    lines += [f"vh{k} {node} 0 dc 0 ac 0" for k, node in enumerate("abc")]
    lines += module.tap_sum_lines(0)
    lines += [".options sparse", ".control", "set num_threads=1", "set wr_vecnames"]
    lines += module.tap_noise_lines(0, CARRIER) + [".endc", ".end"]
    settings = {"SIGNOFF_DIR": str(folder)}
    module.run(settings, case, lines, sparse=True)
    return [module.read_noise(settings, 0, CARRIER, 0, f"tap_{name}") for name in ("one", "sum")]


def test_taps_deck_sums_one_shared_and_three_own_sources(tmp_path):
    module = bench()
    one, summed = tap_densities(module, tmp_path, "taps_shared")
    print(f"taps_shared: one tap {one / ONE_RESISTOR:.4f}, sum {summed / ONE_RESISTOR:.4f} times 4kT/R")
    assert one == pytest.approx(2 * ONE_RESISTOR, rel=0.01)
    assert summed == pytest.approx(12 * ONE_RESISTOR, rel=0.01)
    shared, own = model.tap_parts([one], [summed])
    assert shared[0] == pytest.approx(ONE_RESISTOR, rel=0.02)
    assert own[0] == pytest.approx(ONE_RESISTOR, rel=0.02)


def test_taps_deck_refuses_a_missing_case(tmp_path):
    module = bench()
    with pytest.raises(module.BenchFailure):
        tap_densities(module, tmp_path, "taps_missing")
