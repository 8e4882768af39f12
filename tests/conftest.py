"""Shared test waveforms"""

import os
import sys
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

FREQUENCY = 2.4e9
VDD = 1.8


def sine(t, frequency, lag_deg, amplitude=1.0, mean=0.0):
    """A sinusoid whose rising zero crossing lags t = 0 by lag_deg."""
    return mean + amplitude * np.sin(2 * np.pi * frequency * t - np.radians(lag_deg))


def clock(t, frequency, lag_deg, vdd=VDD):
    """A CMOS-like clock: a clipped sinusoid with 50 % duty and edges of about 20 ps."""
    return vdd * np.clip(0.5 + 2.0 * np.sin(2 * np.pi * frequency * t - np.radians(lag_deg)), 0, 1)


def write_wrdata(path, columns):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<20}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="%.12e", delimiter="  ")
    return path


def oscillator_columns(t, lags, frequency=FREQUENCY, tank_amplitude=0.5, hierarchical=True):
    """Six clock outputs and six tank nodes at the given lags, named as a bench writes them."""
    prefix = "xdut." if hierarchical else ""
    columns = {"time": t}
    for k, lag in enumerate(lags):
        columns[f"v({prefix}out{k})"] = clock(t, frequency, lag)
    for name, lag in zip(("t1p", "t2p", "t3p", "t1n", "t2n", "t3n"), lags):
        columns[f"v({prefix}{name})"] = sine(t, frequency, lag, tank_amplitude, 0.55)
    return columns


@pytest.fixture
def waveforms():
    """The helpers above, for test modules."""
    return SimpleNamespace(sine=sine, clock=clock, write_wrdata=write_wrdata,
                           oscillator_columns=oscillator_columns)
