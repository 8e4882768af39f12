"""Ring model tests"""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lagrim import model  # noqa: E402

OMEGA = 2 * math.pi * 2.36e9
INDUCTANCE = 1.5e-9
CC = 0.65e-12
AMPLITUDE = 0.41
ADDED = 50e-15


def typical(**changes):
    """A ring near the core's figures at tt, balanced at AMPLITUDE and OMEGA."""
    regeneration = 5.8e-3 * np.exp(1j * math.radians(1.0))
    coupling = 1.3e-3 * np.exp(1j * math.radians(-35.0))
    sources = regeneration + coupling * np.exp(1j * model.SPACING_RAD)
    capacitance = 1 / (OMEGA ** 2 * INDUCTANCE) - CC + sources.imag / OMEGA
    values = {"conductance": sources.real, "capacitance": capacitance, "inductance": INDUCTANCE,
              "series_resistance": 0.0, "coupling_capacitance": CC,
              "regeneration": regeneration, "coupling": coupling, "regeneration_law": 0.77,
              "coupling_law": 0.94, "reference_amplitude": AMPLITUDE}
    values.update(changes)
    return model.Ring.from_dict(values)


def test_balanced_ring_holds_its_amplitude_and_carrier():
    print("balanced ring")
    solution = model.balanced(typical())
    assert solution.amplitudes == pytest.approx([AMPLITUDE] * 3, rel=1e-6)
    assert solution.omega == pytest.approx(OMEGA, rel=1e-6)


def test_zero_load_gives_zero_error():
    print("no added load")
    for node in range(6):
        assert model.spacing_error_deg(typical(), node, 0.0) == pytest.approx(0.0, abs=1e-6)


def test_ring_load_is_cc_in_either_rotation():
    print("ring load by KCL")
    assert model.ring_load(typical()) == pytest.approx(CC, rel=1e-12)


def test_doubling_cc_halves_the_quadrature_term():
    print("quadrature term against Cc")
    single = model.quadrature_term(ADDED, CC)
    assert single == pytest.approx(ADDED / (3 * CC * math.sin(math.pi / 3)), rel=1e-12)
    assert single == pytest.approx(0.385 * ADDED / CC, rel=1e-3)
    assert model.quadrature_term(ADDED, 2 * CC) == pytest.approx(single / 2, rel=1e-12)


def test_solver_meets_the_quadrature_term_where_the_tank_is_stiff():
    print("ring alone: the solver against dC / (3 Cc sin60)")
    # A tank conductance 100 times the core's leaves the ring's quadrature term alone.
    stiff = typical(regeneration=0.6 + 0j, coupling=0j, conductance=0.6)
    stiff = stiff.with_values(capacitance=1 / (OMEGA ** 2 * INDUCTANCE) - CC)
    for cc in (CC, 2 * CC):
        ring = stiff.with_values(coupling_capacitance=cc,
                                 capacitance=1 / (OMEGA ** 2 * INDUCTANCE) - cc)
        expected = math.degrees(model.quadrature_term(ADDED, cc))
        assert model.spacing_error_deg(ring, 0, ADDED) == pytest.approx(expected, rel=0.03)


def test_inphase_term_is_not_reduced_by_cc():
    print("in-phase term against Cc")
    ring = typical()
    assert model.inphase_term(ADDED, OMEGA, 7e-3) == pytest.approx(OMEGA * ADDED / 21e-3)
    wide = ring.with_values(coupling_capacitance=4 * CC,
                            capacitance=ring.capacitance - 3 * CC)
    # four times the ring leaves most of the error: the opposite-rotation part remains
    assert model.spacing_error_deg(wide, 0, ADDED) > 0.5 * model.spacing_error_deg(ring, 0, ADDED)


def test_factor_of_two_in_the_load_is_seen():
    print("50 fF against 100 fF")
    ring = typical()
    single = model.spacing_error_deg(ring, 0, ADDED)
    double = model.spacing_error_deg(ring, 0, 2 * ADDED)
    assert 2.5 < single < 4.5
    assert double / single == pytest.approx(2.0, rel=0.05)


def test_load_on_p_or_n_of_a_stage_reads_alike():
    print("t1p against t1n")
    ring = typical()
    assert model.spacing_error_deg(ring, 0, ADDED) == pytest.approx(
        model.spacing_error_deg(ring, 3, ADDED), rel=1e-6)


def test_cc_to_ground_gives_more_error_than_the_ring():
    print("ring against Cc to ground")
    ring = typical()
    assert (model.spacing_error_deg(ring, 0, ADDED, grounded=True)
            > 2 * model.spacing_error_deg(ring, 0, ADDED))


def test_leeson_figure_falls_with_amplitude_and_offset():
    print("Leeson form")
    ring = typical()
    solution = model.balanced(ring)
    base = model.leeson_dbc(ring, solution, 1e-22, 1e6)
    assert model.leeson_dbc(ring, solution, 2e-22, 1e6) == pytest.approx(base + 10 * math.log10(2))
    assert model.leeson_dbc(ring, solution, 1e-22, 2e6) == pytest.approx(base - 20 * math.log10(2))
    quality = model.loaded_q(ring, solution.omega)
    expected = 1e-22 / (ring.conductance * AMPLITUDE) ** 2 * (
        solution.frequency / (2 * quality * 1e6)) ** 2 / 3
    assert base == pytest.approx(10 * math.log10(expected), abs=1e-9)


def test_missing_parameter_fails():
    print("missing and garbled parameters")
    values = {field: getattr(typical(), field) for field in
              ("conductance", "capacitance", "inductance", "series_resistance",
               "coupling_capacitance", "regeneration", "coupling", "regeneration_law",
               "coupling_law", "reference_amplitude")}
    del values["coupling_law"]
    with pytest.raises(ValueError, match="coupling_law"):
        model.Ring.from_dict(values)
    with pytest.raises(ValueError, match="not finite"):
        typical(conductance=float("nan"))
    with pytest.raises(ValueError, match="positive"):
        typical(inductance=0.0)
    with pytest.raises(ValueError, match="unknown"):
        model.Ring.from_dict({**values, "coupling_law": 1.0, "gain": 1.0})
    with pytest.raises(ValueError):
        model.steady_state(typical(), 6, ADDED)
    with pytest.raises(ValueError):
        model.leeson_dbc(typical(), model.balanced(typical()), 0.0, 1e6)
