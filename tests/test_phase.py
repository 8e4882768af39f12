"""Phase extractor tests"""

import os

import numpy as np
import pytest

from lagrim import phase
from lagrim.waves import crossings, read_wrdata, running_mean
from tests.command import run_module

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F = 2.4e9
STEP = 1e-12
DESIGNED = [0, 60, 120, 180, 240, 300]
OPPOSITE = [0, 300, 240, 180, 120, 60]


def span(stop, step=STEP):
    return np.arange(0.0, stop + step / 2, step)


def cli(*arguments, env=None):
    """Run the command line as a bench's post would, and return (code, figures, stderr)."""
    return run_module("lagrim.phase", arguments, env)


# Reading files

def test_read_wrdata_names_columns_by_bare_node(tmp_path, waveforms):
    t = span(1e-9, 1e-11)
    path = waveforms.write_wrdata(tmp_path / "names.txt", {
        "time": t, "v(xdut.xcore.out0)": t * 2, "v(out1)": t * 3, "i(vdd)": t * 4})
    data = read_wrdata(path)
    assert sorted(data) == ["i(vdd)", "out0", "out1", "time"]
    assert np.allclose(data["out0"], t * 2, rtol=1e-11)
    assert np.allclose(data["out1"], t * 3, rtol=1e-11)


GARBLED = {
    "empty": "",
    "header only": "time v(out0)\n",
    "missing column": "time v(out0) v(out1)\n0 0 0\n1e-12 0.1\n2e-12 0.2 0.3\n",
    "non-number": "time v(out0)\n0 0\n1e-12 0.1x\n2e-12 0.2\n",
    "not finite": "time v(out0)\n0 0\n1e-12 nan\n2e-12 0.2\n",
    "time repeats": "time v(out0)\n0 0\n1e-12 0.1\n1e-12 0.2\n",
    "time falls": "time v(out0)\n0 0\n2e-12 0.1\n1e-12 0.2\n",
    "no time column": "v(out0) v(out1)\n0 0\n1 1\n",
    "name twice": "time v(xdut.out0) v(out0)\n0 0 0\n1e-12 1 1\n",
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_read_wrdata_rejects_garbled_file(tmp_path, case):
    path = tmp_path / "garbled.txt"
    path.write_text(GARBLED[case])
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_read_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt")


# Crossings, period and phase

def test_falling_edge_is_half_a_period_after_rising(waveforms):
    t = span(5e-9)
    v = waveforms.sine(t, F, 0)
    rises, falls = crossings(t, v, 0.0, "rise"), crossings(t, v, 0.0, "fall")
    cycles = rises[:5] * F
    assert np.allclose(cycles, np.round(cycles), atol=1e-6)
    falls = falls[falls > rises[0]]
    assert np.allclose(360 * (falls[:5] - rises[:5]) * F, 180, atol=0.01)
    with pytest.raises(ValueError):
        crossings(t, v, 0.0, "up")


def test_phase_lags_of_inverted_signal_read_180(waveforms):
    t = span(5e-9)
    v = waveforms.sine(t, F, 0)
    lags = phase.phase_lags(t, [v, -v], 0.0, (0, 5e-9))
    assert lags[1] == pytest.approx(180, abs=0.05)


@pytest.mark.parametrize("frequency", [1.2e9, 2.4e9])
def test_period_reads_the_frequency_not_twice_it(waveforms, frequency):
    t = span(10e-9)
    measured = 1 / phase.period(t, waveforms.sine(t, frequency, 17), 0.0, (0, 10e-9))
    assert measured / 1e9 == pytest.approx(frequency / 1e9, rel=1e-5)


def test_six_phases_at_sixty_degrees(waveforms):
    t = span(10e-9)
    signals = [waveforms.sine(t, F, lag) for lag in DESIGNED]
    window = (0.5e-9, 10e-9)
    assert phase.phase_lags(t, signals, 0.0, window) == pytest.approx(DESIGNED, abs=0.05)
    values = phase.spacings(t, signals, 0.0, window)
    assert values == pytest.approx([60] * 6, abs=0.05)
    assert phase.spacing_error(values) < 0.05
    assert phase.rotation_ok(values)


MOVED = {
    "out1 +4, out4 -7": {1: 4.0, 4: -7.0},
    "out1 -7, out4 +4": {1: -7.0, 4: 4.0},
}


@pytest.mark.parametrize("case", sorted(MOVED))
def test_moved_phases_give_their_spacings(waveforms, case):
    lags = [lag + MOVED[case].get(k, 0.0) for k, lag in enumerate(DESIGNED)]
    t = span(10e-9)
    signals = [waveforms.sine(t, F, lag) for lag in lags]
    values = phase.spacings(t, signals, 0.0, (0, 10e-9))
    expected = [lags[0] + 360 - lags[5]] + [lags[k] - lags[k - 1] for k in range(1, 6)]
    print(f"{case}: spacings", np.round(values, 4))
    assert values == pytest.approx(expected, abs=0.05)
    assert phase.spacing_error(values) == pytest.approx(7.0, abs=0.05)
    assert phase.phase_lags(t, signals, 0.0, (0, 10e-9)) == pytest.approx(lags, abs=0.05)


@pytest.mark.parametrize("values", [[60, 63, 55, 60, 61, 61], [61, 61, 60, 55, 63, 60],
                                    [65, 58, 60, 60, 57, 60], [60, 57, 60, 60, 58, 65]])
def test_spacing_error_picks_the_worst_in_either_order(values):
    assert phase.spacing_error(values) == pytest.approx(5.0)


def test_spacing_error_rejects_no_spacings():
    with pytest.raises(ValueError):
        phase.spacing_error([])


def test_opposite_rotation_reads_300_and_fails_rotation(waveforms):
    t = span(10e-9)
    signals = [waveforms.sine(t, F, lag) for lag in OPPOSITE]
    values = phase.spacings(t, signals, 0.0, (0, 10e-9))
    assert values == pytest.approx([300] * 6, abs=0.05)
    assert not phase.rotation_ok(values)
    assert phase.spacing_error(values) == pytest.approx(240, abs=0.05)


def test_rotation_band_edges():
    assert phase.rotation_ok([31, 89, 60, 60, 60, 60])
    assert not phase.rotation_ok([30, 60, 60, 60, 60, 90])
    assert not phase.rotation_ok([60, 60, 60, 60, 60, 91])


# Duty, amplitude and swing

def test_duty_of_thirty_percent_pulse_reads_thirty(waveforms):
    t = span(10e-9)
    share = (t * F) % 1
    pulse = np.where(share < 0.3, 1.8, 0.0)
    assert phase.duty(t, pulse, 0.9, (0, 10e-9)) == pytest.approx(30.0, abs=0.1)
    assert phase.duty(t, 1.8 - pulse, 0.9, (0, 10e-9)) == pytest.approx(70.0, abs=0.1)


def test_amplitude_per_cycle_and_held(waveforms):
    t = span(10e-9)
    steady = waveforms.sine(t, F, 30, 0.5, 0.55)
    amps = phase.amplitude(t, steady, (0, 10e-9))
    assert len(amps) >= 22
    assert amps == pytest.approx(np.full(len(amps), 0.5), abs=1e-3)
    assert phase.amplitude_held(amps)
    assert not phase.amplitude_held(amps, floor=0.6)

    # let a second tank decay by half over the window
    decaying = 0.55 + 0.5 * np.exp(-t / 14e-9) * np.sin(2 * np.pi * F * t)
    assert not phase.amplitude_held(phase.amplitude(t, decaying, (0, 10e-9)))


def test_amplitude_held_picks_the_outlier_in_either_order():
    assert not phase.amplitude_held([0.5, 0.5, 0.5, 0.4])
    assert not phase.amplitude_held([0.4, 0.5, 0.5, 0.5])
    assert phase.amplitude_held([0.5, 0.48, 0.52, 0.5])


def test_full_swing(waveforms):
    t = span(10e-9)
    window = (0, 10e-9)
    assert phase.full_swing(t, waveforms.clock(t, F, 0), 1.8, window)
    assert not phase.full_swing(t, 0.2 + 1.4 * waveforms.clock(t, F, 0) / 1.8, 1.8, window)

    # stop the clock halfway
    stopped = np.where(t < 5e-9, waveforms.clock(t, F, 0), 0.0)
    assert not phase.full_swing(t, stopped, 1.8, window)


@pytest.mark.parametrize("weak_cycle", [3, 20])
def test_full_swing_fails_on_one_weak_cycle(waveforms, weak_cycle):
    t = span(10e-9)
    v = waveforms.clock(t, F, 0)
    inside = (t * F >= weak_cycle) & (t * F < weak_cycle + 1)
    v[inside] = 0.9 + 0.7 * (v[inside] - 0.9) / 0.9
    assert not phase.full_swing(t, v, 1.8, (0, 10e-9))


# Short and dead waveforms

def test_fewer_than_three_cycles_in_window_raises(waveforms):
    t = span(10e-9)
    v = waveforms.sine(t, F, 0)
    window = (9.3e-9, 10e-9)
    for measure in (lambda: phase.period(t, v, 0.0, window),
                    lambda: phase.duty(t, v, 0.0, window),
                    lambda: phase.amplitude(t, v, window),
                    lambda: phase.phase_lags(t, [v, v], 0.0, window),
                    lambda: phase.spacings(t, [v, v], 0.0, window)):
        with pytest.raises(ValueError):
            measure()


def test_window_outside_record_raises(waveforms):
    t = span(5e-9)
    with pytest.raises(ValueError):
        phase.period(t, waveforms.sine(t, F, 0), 0.0, (0, 10e-9))


def test_signal_that_stops_in_window_raises(waveforms):
    t = span(10e-9)
    v = np.where(t < 3e-9, waveforms.sine(t, F, 0), -1.0)
    with pytest.raises(ValueError):
        phase.period(t, v, 0.0, (0, 10e-9))


# Command line

def test_cli_run_prints_figures(tmp_path, waveforms):
    t = span(12e-9)
    path = waveforms.write_wrdata(tmp_path / "run.txt", waveforms.oscillator_columns(t, DESIGNED))
    code, figures, _ = cli("run", str(path), "--vdd", "1.8", "--stop", "12")
    assert code == 0
    assert list(figures) == ["good_phases", "f_ghz", "amp_v", "duty_min_pct", "duty_max_pct",
                             "spacing_err_deg"]
    assert figures["good_phases"] == 6
    assert figures["f_ghz"] == pytest.approx(2.4, abs=1e-4)
    assert figures["amp_v"] == pytest.approx(0.5, abs=1e-3)
    assert figures["duty_min_pct"] == pytest.approx(50, abs=0.1)
    assert figures["duty_max_pct"] == pytest.approx(50, abs=0.1)
    assert figures["spacing_err_deg"] < 0.05


def test_figures_print_plain_numbers(capsys):
    phase.figure("spacing_dev_deg", -0.00001, 4)
    phase.figure("spacing_err_deg", 0.0, 4)
    phase.figure("f_ghz", 2.4, 5)
    assert capsys.readouterr().out.splitlines() == [
        "spacing_dev_deg = 0.0000", "spacing_err_deg = 0.0000", "f_ghz = 2.40000"]


def test_cli_run_reads_signoff_environment(tmp_path, waveforms):
    t = span(12e-9, 2e-12)
    waveforms.write_wrdata(tmp_path / "run.txt",
                           waveforms.oscillator_columns(t, DESIGNED, hierarchical=False))
    code, figures, _ = cli("run", "run.txt", "--t0", "4", "--t1", "12", "--stop", "12",
                           env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert code == 0
    assert figures["good_phases"] == 6


@pytest.mark.parametrize("narrow", [0, 5])
def test_cli_run_duty_reads_low_side(tmp_path, waveforms, narrow):
    t = span(12e-9)
    columns = waveforms.oscillator_columns(t, DESIGNED)
    columns[f"v(xdut.out{narrow})"] = 1.8 * np.clip(
        0.5 + 2.0 * (np.sin(2 * np.pi * F * t - np.radians(DESIGNED[narrow])) - 0.2), 0, 1)
    path = waveforms.write_wrdata(tmp_path / "run.txt", columns)
    code, figures, _ = cli("run", str(path), "--vdd", "1.8", "--stop", "12")
    assert code == 0
    expected = 100 * (0.5 - np.degrees(np.arcsin(0.2)) / 180)
    assert figures["duty_min_pct"] == pytest.approx(expected, abs=0.1)
    assert figures["duty_max_pct"] == pytest.approx(50, abs=0.1)


def test_cli_run_opposite_rotation_reads_zero(tmp_path, waveforms):
    t = span(12e-9)
    path = waveforms.write_wrdata(tmp_path / "run.txt", waveforms.oscillator_columns(t, OPPOSITE))
    code, figures, stderr = cli("run", str(path), "--vdd", "1.8", "--stop", "12")
    assert figures == {"good_phases": 0}
    assert code == 0 and "outside" in stderr


def test_cli_run_counts_a_weak_output_out(tmp_path, waveforms):
    t = span(12e-9)
    columns = waveforms.oscillator_columns(t, DESIGNED)
    columns["v(xdut.out2)"] = 0.4 + 1.0 * columns["v(xdut.out2)"] / 1.8
    path = waveforms.write_wrdata(tmp_path / "run.txt", columns)
    code, figures, _ = cli("run", str(path), "--vdd", "1.8", "--stop", "12")
    assert figures == {"good_phases": 5}
    assert code == 0


def test_cli_phases_counts_good_outputs_alone(tmp_path, waveforms):
    t = span(12e-9)
    columns = waveforms.oscillator_columns(t, DESIGNED)
    path = waveforms.write_wrdata(tmp_path / "stress.txt", columns)
    code, figures, _ = cli("phases", str(path), "--vdd", "1.8", "--stop", "12")
    assert code == 0 and figures == {"good_phases": 6}

    # a weak output and a reversed circuit are counts, not errors
    columns["v(xdut.out2)"] = 0.4 + 1.0 * columns["v(xdut.out2)"] / 1.8
    path = waveforms.write_wrdata(tmp_path / "weak.txt", columns)
    code, figures, _ = cli("phases", str(path), "--vdd", "1.8", "--stop", "12")
    assert code == 0 and figures == {"good_phases": 5}
    path = waveforms.write_wrdata(tmp_path / "reverse.txt", waveforms.oscillator_columns(t, OPPOSITE))
    code, figures, _ = cli("phases", str(path), "--vdd", "1.8", "--stop", "12")
    assert code == 0 and figures == {"good_phases": 0}


def test_cli_phases_fails_on_missing_output(tmp_path, waveforms):
    columns = waveforms.oscillator_columns(span(12e-9), DESIGNED)
    del columns["v(xdut.out4)"]
    path = waveforms.write_wrdata(tmp_path / "stress.txt", columns)
    code, figures, _ = cli("phases", str(path), "--vdd", "1.8", "--stop", "12")
    assert code != 0 and figures == {}


def test_cli_rotation_reads_both_rotations(tmp_path, waveforms):
    t = span(12e-9)
    designed = waveforms.write_wrdata(tmp_path / "reverse0.txt", waveforms.oscillator_columns(t, DESIGNED))
    opposite = waveforms.write_wrdata(tmp_path / "reverse7.txt", waveforms.oscillator_columns(t, OPPOSITE))
    for order in ((designed, opposite), (opposite, designed)):
        code, figures, _ = cli("rotation", *map(str, order), "--stop", "12")
        assert code == 0
        assert figures["reverse0_designed"] == 1 and figures["reverse7_designed"] == 0
        assert figures["reverse0_amp_v"] == pytest.approx(0.5, abs=1e-3)


def test_cli_rotation_refuses_dead_and_missing_tank(tmp_path, waveforms):
    t = span(12e-9)
    columns = waveforms.oscillator_columns(t, OPPOSITE)
    columns["v(xdut.t3n)"] = 0.55 + 0.02 * np.sin(2 * np.pi * F * t)
    path = waveforms.write_wrdata(tmp_path / "dead.txt", columns)
    code, figures, stderr = cli("rotation", str(path), "--stop", "12")
    assert code != 0 and figures == {} and "t3n" in stderr

    del columns["v(xdut.t3n)"]
    path = waveforms.write_wrdata(tmp_path / "missing.txt", columns)
    code, figures, _ = cli("rotation", str(path), "--stop", "12")
    assert code != 0 and figures == {}


def test_cli_run_refuses_dead_tank(tmp_path, waveforms):
    t = span(12e-9)
    columns = waveforms.oscillator_columns(t, DESIGNED)
    columns["v(xdut.t2p)"] = 0.55 + 0.02 * np.sin(2 * np.pi * F * t)
    path = waveforms.write_wrdata(tmp_path / "run.txt", columns)
    code, figures, stderr = cli("run", str(path), "--vdd", "1.8", "--stop", "12")
    assert figures == {"good_phases": 6}
    assert code != 0 and "t2p" in stderr


def test_cli_exits_nonzero_on_truncated_file(tmp_path, waveforms):
    t = span(12e-9)
    path = waveforms.write_wrdata(tmp_path / "run.txt", waveforms.oscillator_columns(t, DESIGNED))
    text = path.read_text()
    path.write_text(text[:len(text) - 100] + "\n")
    code, figures, stderr = cli("run", str(path), "--vdd", "1.8", "--stop", "12")
    assert code != 0 and figures == {}
    assert "fields" in stderr


def test_cli_exits_nonzero_on_a_number_cut_short(tmp_path, waveforms):
    t = span(12e-9)
    path = waveforms.write_wrdata(tmp_path / "run.txt", waveforms.oscillator_columns(t, DESIGNED))
    text = path.read_text()

    # cut the last field after its mantissa: what is left still parses as a number
    path.write_text(text[:text.rstrip().rfind("e")])
    float(path.read_text().split()[-1])
    code, figures, stderr = cli("run", str(path), "--vdd", "1.8", "--stop", "12")
    assert code != 0 and figures == {}
    assert "cut short" in stderr


@pytest.mark.parametrize("mode", ["run", "skew", "mismatch"])
def test_cli_refuses_a_record_short_of_the_stop_time(tmp_path, waveforms, mode):
    t = span(11e-9)
    path = waveforms.write_wrdata(tmp_path / "run.txt", waveforms.oscillator_columns(t, DESIGNED))
    code, figures, stderr = cli(mode, str(path), "--vdd", "1.8", "--stop", "12")
    assert code != 0 and figures == {}
    assert "short of the bench's stop time" in stderr

    # the same record passes with its own stop time
    code, figures, _ = cli(mode, str(path), "--vdd", "1.8", "--stop", "11")
    assert code == 0


def test_cli_needs_a_stop_time(tmp_path, waveforms):
    t = span(12e-9)
    path = waveforms.write_wrdata(tmp_path / "run.txt", waveforms.oscillator_columns(t, DESIGNED))
    code, figures, stderr = cli("run", str(path), "--vdd", "1.8")
    assert code != 0 and figures == {} and "--stop" in stderr


@pytest.mark.parametrize("dropped", [0, 3])
def test_cli_run_counts_out_an_output_that_drops_a_pulse(tmp_path, waveforms, dropped):
    t = span(12e-9)
    columns = waveforms.oscillator_columns(t, DESIGNED)

    # hold one output low for one cycle from the middle of a low half, which removes one pulse
    name = f"v(xdut.out{dropped})"
    start = (13.625 + DESIGNED[dropped] / 360) / F
    columns[name] = np.where((t > start) & (t < start + 1 / F), 0.0, columns[name])
    path = waveforms.write_wrdata(tmp_path / "run.txt", columns)
    code, figures, stderr = cli("run", str(path), "--vdd", "1.8", "--stop", "12")
    assert code == 0 and figures == {"good_phases": 5}
    assert f"out{dropped} drops a pulse" in stderr


@pytest.mark.parametrize("other", [1, 4])
def test_cli_run_counts_out_an_output_at_another_frequency(tmp_path, waveforms, other):
    t = span(12e-9)
    columns = waveforms.oscillator_columns(t, DESIGNED)
    columns[f"v(xdut.out{other})"] = waveforms.clock(t, F * 1.03, DESIGNED[other])
    path = waveforms.write_wrdata(tmp_path / "run.txt", columns)
    code, figures, stderr = cli("run", str(path), "--vdd", "1.8", "--stop", "12")
    # the neighbour after it loses its spacing too
    assert code == 0 and figures["good_phases"] == 4
    assert f"out{other} runs at" in stderr


def test_lag_refuses_a_pair_that_is_not_locked(waveforms):
    t = span(10e-9)
    first = waveforms.sine(t, F, 0)

    # a second signal 0.2 % off in frequency drifts by 17 deg over the window
    drifting = waveforms.sine(t, F * 1.002, 60)
    with pytest.raises(ValueError, match="not locked"):
        phase.lag(t, first, drifting, 0.0, 0.0, (0, 10e-9))

    # the same pair locked reads its 60 deg
    locked = waveforms.sine(t, F, 60)
    assert phase.lag(t, first, locked, 0.0, 0.0, (0, 10e-9)) == pytest.approx(60, abs=0.05)


def test_cli_skew_refuses_a_stage_that_is_not_locked(tmp_path, waveforms):
    t = span(12e-9)
    columns = waveforms.oscillator_columns(t, DESIGNED)
    for name, lag in (("out1", 60), ("out4", 240), ("t2p", 60), ("t2n", 240)):
        drifting = waveforms.clock(t, F * 1.002, lag) if name.startswith("out") else \
            waveforms.sine(t, F * 1.002, lag, 0.5, 0.55)
        columns[f"v(xdut.{name})"] = drifting
    path = waveforms.write_wrdata(tmp_path / "skew.txt", columns)
    code, figures, stderr = cli("skew", str(path), "--vdd", "1.8", "--stop", "12")
    assert code != 0 and figures == {}
    assert "not locked" in stderr


def test_cli_exits_nonzero_on_short_record(tmp_path, waveforms):
    t = span(1e-9)
    path = waveforms.write_wrdata(tmp_path / "run.txt", waveforms.oscillator_columns(t, DESIGNED))
    code, figures, _ = cli("run", str(path), "--vdd", "1.8", "--stop", "1")
    assert code != 0 and figures == {}


def test_cli_exits_nonzero_on_missing_column(tmp_path, waveforms):
    t = span(12e-9)
    columns = waveforms.oscillator_columns(t, DESIGNED)
    del columns["v(xdut.t3n)"]
    path = waveforms.write_wrdata(tmp_path / "run.txt", columns)
    code, figures, stderr = cli("skew", str(path), "--vdd", "1.8", "--stop", "12")
    assert code != 0 and figures == {} and "t3n" in stderr


def test_cli_needs_a_supply(tmp_path, waveforms):
    t = span(12e-9)
    path = waveforms.write_wrdata(tmp_path / "run.txt", waveforms.oscillator_columns(t, DESIGNED))
    code, figures, stderr = cli("run", str(path), "--stop", "12")
    assert code != 0 and figures == {} and "SIGNOFF_VDD" in stderr


@pytest.mark.parametrize("moved", [{1: 4.0, 4: -7.0}, {1: -7.0, 4: 4.0}])
def test_cli_skew_and_mismatch(tmp_path, waveforms, moved):
    lags = [lag + moved.get(k, 0.0) for k, lag in enumerate(DESIGNED)]
    t = span(12e-9)
    path = waveforms.write_wrdata(tmp_path / "skew.txt", waveforms.oscillator_columns(t, lags))

    code, figures, _ = cli("skew", str(path), "--vdd", "1.8", "--stop", "12")
    assert code == 0
    assert list(figures) == ["spacing_err_deg", "amp_v", "f_ghz"]
    assert figures["spacing_err_deg"] == pytest.approx(7.0, abs=0.05)

    code, figures, _ = cli("mismatch", str(path), "--vdd", "1.8", "--stop", "12")
    assert code == 0
    assert figures["spacing_dev_deg"] == pytest.approx(moved[1], abs=0.05)
    expected = [lags[0] + 360 - lags[5]] + [lags[k] - lags[k - 1] for k in range(1, 6)]
    for k in range(6):
        assert figures[f"spacing{k}_deg"] == pytest.approx(expected[k], abs=0.05)


def test_cli_skew_refuses_opposite_rotation(tmp_path, waveforms):
    t = span(12e-9)
    path = waveforms.write_wrdata(tmp_path / "skew.txt", waveforms.oscillator_columns(t, OPPOSITE))
    code, figures, _ = cli("skew", str(path), "--vdd", "1.8", "--stop", "12")
    assert code != 0 and figures == {}


def tune_steps(wide):
    """Frequencies from 2.63 GHz down in 60 MHz steps, one step of 70 MHz."""
    return 2.63 - 0.06 * np.arange(8) - 0.01 * (np.arange(8) >= wide)


def tune_files(tmp_path, waveforms, dead=None, wide=3):
    """Eight tank-only files, code k at tune_steps(wide)[k] GHz; a dead code decays."""
    t = span(10e-9, 2e-12)
    paths = []
    for code in range(8):
        frequency = tune_steps(wide)[code] * 1e9
        envelope = np.exp(-t / 5e-9) if code == dead else 1.0
        columns = {"time": t}
        for name, lag in zip(("t1p", "t2p", "t3p", "t1n", "t2n", "t3n"), DESIGNED):
            columns[f"v(xdut.xcore.{name})"] = 0.55 + 0.5 * envelope * np.sin(
                2 * np.pi * frequency * t - np.radians(lag))
        paths.append(str(waveforms.write_wrdata(tmp_path / f"tune{code}.txt", columns)))
    return paths


@pytest.mark.parametrize("wide", [1, 6])
def test_cli_tune(tmp_path, waveforms, wide):
    paths = tune_files(tmp_path, waveforms, wide=wide)
    code, figures, _ = cli("tune", *reversed(paths), "--t0", "2", "--stop", "10")
    assert code == 0
    for k in range(8):
        assert figures[f"f_code{k}_ghz"] == pytest.approx(tune_steps(wide)[k], abs=1e-4)
    assert figures["max_step_mhz"] == pytest.approx(70, abs=0.2)
    assert figures["amp_code0_v"] == pytest.approx(0.5, abs=2e-3)
    assert figures["amp_code7_v"] == pytest.approx(0.5, abs=2e-3)


def test_cli_tune_leaves_out_a_dead_code(tmp_path, waveforms):
    paths = tune_files(tmp_path, waveforms, dead=5)
    code, figures, stderr = cli("tune", *paths, "--t0", "2", "--stop", "10")
    assert code != 0 and "code 5" in stderr
    assert "f_code5_ghz" not in figures and "max_step_mhz" not in figures
    assert sorted(figures) == sorted([f"f_code{k}_ghz" for k in range(8) if k != 5]
                                     + ["amp_code0_v", "amp_code7_v"])


def test_cli_tune_needs_every_code(tmp_path, waveforms):
    paths = tune_files(tmp_path, waveforms)
    code, figures, _ = cli("tune", *paths[:7], "--t0", "2", "--stop", "10")
    assert code != 0 and figures == {}


def startup_columns(t, starts):
    """Enable at 1 ns; each (time, lags) in starts switches all outputs to those lags."""
    columns = {"time": t, "v(en)": 1.8 * np.clip((t - 0.95e-9) / 0.1e-9, 0, 1)}
    for k in range(6):
        v = np.zeros_like(t)
        for start, lags in starts:
            v = np.where(t >= start, 1.8 * np.clip(
                0.5 + 2.0 * np.sin(2 * np.pi * F * t - np.radians(lags[k])), 0, 1), v)
        columns[f"v(xdut.out{k})"] = v
    return columns


def test_cli_startup(tmp_path, waveforms):
    t = span(15e-9)

    # start clean at 5.3 ns, before out0's rise at 13 cycles
    early = waveforms.write_wrdata(tmp_path / "code0_low.txt", startup_columns(t, [(5.3e-9, DESIGNED)]))

    # start in the opposite rotation and turn halfway through cycle 20, which is lost
    late = waveforms.write_wrdata(tmp_path / "code7_high.txt", startup_columns(
        t, [(2e-9, OPPOSITE), (20.5 / F, DESIGNED)]))

    code, figures, _ = cli("startup", str(early), str(late), "--vdd", "1.8", "--stop", "15")
    assert code == 0
    assert figures["t_code0_low_ns"] == pytest.approx(13 / 2.4 - 1.0, abs=0.01)
    assert figures["t_code7_high_ns"] == pytest.approx(21 / 2.4 - 1.0, abs=0.01)
    assert figures["t_ns"] == pytest.approx(21 / 2.4 - 1.0, abs=0.01)

    # give the worse one first as well
    code, figures, _ = cli("startup", str(late), str(early), "--vdd", "1.8", "--stop", "15")
    assert code == 0 and figures["t_ns"] == pytest.approx(21 / 2.4 - 1.0, abs=0.01)


def tank_startup_columns(t, starts, final=0.5):
    """Enable at 1 ns; tank nodes at 0.55 V mean, (time, lags, amplitude) steps in starts."""
    columns = {"time": t, "v(en)": 1.8 * np.clip((t - 0.95e-9) / 0.1e-9, 0, 1)}
    for k, name in enumerate(("t1p", "t2p", "t3p", "t1n", "t2n", "t3n")):
        v = np.full_like(t, 0.55)
        for start, lags, size in starts:
            v = np.where(t >= start, 0.55 + size * final * np.sin(2 * np.pi * F * t - np.radians(lags[k])), v)
        columns[f"v(xdut.{name})"] = v
    return columns


def test_cli_startup_on_tanks(tmp_path, waveforms):
    t = span(15e-9)

    # designed rotation at 60 % of the final amplitude from 2 ns, full from cycle 13
    growing = waveforms.write_wrdata(tmp_path / "growing.txt", tank_startup_columns(
        t, [(2e-9, DESIGNED, 0.6), (13 / F, DESIGNED, 1.0)]))

    # full amplitude in the opposite rotation first, the designed one from cycle 16
    turning = waveforms.write_wrdata(tmp_path / "turning.txt", tank_startup_columns(
        t, [(2e-9, OPPOSITE, 1.0), (16 / F, DESIGNED, 1.0)]))
    for order in ((growing, turning), (turning, growing)):
        code, figures, _ = cli("startup", "--tanks", *map(str, order), "--vdd", "1.8", "--stop", "15")
        assert code == 0
        assert figures["t_growing_ns"] == pytest.approx(13 / 2.4 - 1.0, abs=0.01)
        assert figures["t_turning_ns"] == pytest.approx(16 / 2.4 - 1.0, abs=0.01)
        assert figures["t_ns"] == pytest.approx(16 / 2.4 - 1.0, abs=0.01)

    # without the flag the missing outputs fail, and a reversed tank start has no figure
    code, figures, _ = cli("startup", str(growing), "--vdd", "1.8", "--stop", "15")
    assert code != 0 and figures == {}
    reversed_only = waveforms.write_wrdata(tmp_path / "reversed.txt", tank_startup_columns(
        t, [(2e-9, OPPOSITE, 1.0)]))
    code, figures, stderr = cli("startup", "--tanks", str(reversed_only), "--vdd", "1.8", "--stop", "15")
    assert code != 0 and figures == {} and "reversed.txt" in stderr


def test_cli_startup_needs_ten_good_cycles_at_the_end(tmp_path, waveforms):
    t = span(15e-9)
    good = waveforms.write_wrdata(tmp_path / "good.txt", startup_columns(t, [(5.3e-9, DESIGNED)]))
    late = waveforms.write_wrdata(tmp_path / "late.txt", startup_columns(t, [(13e-9, DESIGNED)]))
    reversed_only = waveforms.write_wrdata(tmp_path / "reversed.txt",
                                           startup_columns(t, [(2e-9, OPPOSITE)]))
    code, figures, stderr = cli("startup", str(good), str(late), str(reversed_only), "--vdd", "1.8",
                                "--stop", "15")
    assert code != 0
    assert list(figures) == ["t_good_ns"]
    assert "late.txt" in stderr and "reversed.txt" in stderr


def powerup_columns(t, en_at, supply_peak=1.8):
    """A 2 ns supply ramp to supply_peak; en follows it (en_at None) or rises at en_at."""
    columns = startup_columns(t, [(5.3e-9, DESIGNED)])
    columns["v(vdd)"] = supply_peak * np.clip(t / 2e-9, 0, 1)
    if en_at is None:
        columns["v(en)"] = columns["v(vdd)"].copy()
    else:
        columns["v(en)"] = 1.8 * np.clip((t - en_at + 0.05e-9) / 0.1e-9, 0, 1)
    return columns


def test_cli_startup_counts_from_the_supply(tmp_path, waveforms):
    t = span(15e-9)

    # en tied high crosses vdd/2 at 1 ns, but the count starts once the supply is up at 2 ns
    tied = waveforms.write_wrdata(tmp_path / "tied.txt", powerup_columns(t, None))

    # en raised at 3 ns, after the supply: the count starts at en
    raised = waveforms.write_wrdata(tmp_path / "raised.txt", powerup_columns(t, 3e-9))
    for order in ((tied, raised), (raised, tied)):
        code, figures, _ = cli("startup", *map(str, order), "--vdd", "1.8", "--stop", "15")
        assert code == 0
        assert figures["t_tied_ns"] == pytest.approx(13 / 2.4 - 2.0, abs=0.01)
        assert figures["t_raised_ns"] == pytest.approx(13 / 2.4 - 3.0, abs=0.01)
        assert figures["t_ns"] == pytest.approx(13 / 2.4 - 2.0, abs=0.01)


def test_cli_startup_refuses_a_supply_short_of_vdd(tmp_path, waveforms):
    t = span(15e-9)
    low = waveforms.write_wrdata(tmp_path / "low.txt", powerup_columns(t, None, supply_peak=1.7))
    code, figures, stderr = cli("startup", str(low), "--vdd", "1.8", "--stop", "15")
    assert code != 0 and figures == {} and "supply never reaches" in stderr


def test_cli_startup_refuses_outputs_that_die(tmp_path, waveforms):
    t = span(15e-9)

    # good from 5.3 ns, then every output stops at 12 ns, after more than ten good cycles
    columns = startup_columns(t, [(5.3e-9, DESIGNED)])
    for k in range(6):
        columns[f"v(xdut.out{k})"] = np.where(t < 12e-9, columns[f"v(xdut.out{k})"], 0.0)
    dying = waveforms.write_wrdata(tmp_path / "dying.txt", columns)
    good = waveforms.write_wrdata(tmp_path / "good.txt", startup_columns(t, [(5.3e-9, DESIGNED)]))
    code, figures, stderr = cli("startup", str(good), str(dying), "--vdd", "1.8", "--stop", "15")
    assert code != 0 and "t_ns" not in figures
    assert "dying.txt" in stderr and "before the end of the record" in stderr


# Tank-node spacing of the core bench

def tank_columns(t, lags, amplitude=0.4, envelope=1.0):
    """Six tank nodes alone, named as the core bench writes them."""
    columns = {"time": t}
    for name, lag in zip(("t1p", "t2p", "t3p", "t1n", "t2n", "t3n"), lags):
        columns[f"v({name})"] = 0.9 + amplitude * envelope * np.sin(2 * np.pi * F * t - np.radians(lag))
    return columns


@pytest.mark.parametrize("moved", [{2: 0.3}, {2: -0.3}, {5: 0.8}])
def test_cli_tank_reads_the_worst_spacing(tmp_path, waveforms, moved):
    lags = [lag + moved.get(k, 0.0) for k, lag in enumerate(DESIGNED)]
    t = span(11e-9)
    path = waveforms.write_wrdata(tmp_path / "core.txt", tank_columns(t, lags))
    code, figures, _ = cli("tank", str(path), "--t0", "6", "--stop", "11")
    assert code == 0
    assert list(figures) == ["spacing_err_deg", "amp_v", "f_ghz"]
    assert figures["spacing_err_deg"] == pytest.approx(abs(list(moved.values())[0]), abs=0.02)
    assert figures["amp_v"] == pytest.approx(0.4, abs=2e-3)
    assert figures["f_ghz"] == pytest.approx(2.4, abs=1e-4)


def test_cli_tank_refuses_opposite_rotation(tmp_path, waveforms):
    t = span(11e-9)
    path = waveforms.write_wrdata(tmp_path / "core.txt", tank_columns(t, OPPOSITE))
    code, figures, stderr = cli("tank", str(path), "--t0", "6", "--stop", "11")
    assert code != 0 and figures == {} and "rotation" in stderr


def test_cli_tank_refuses_a_dying_tank(tmp_path, waveforms):
    t = span(11e-9)
    path = waveforms.write_wrdata(tmp_path / "core.txt",
                                  tank_columns(t, DESIGNED, envelope=np.exp(-t / 3e-9)))
    code, figures, stderr = cli("tank", str(path), "--t0", "6", "--stop", "11")
    assert code != 0 and figures == {} and "amplitude" in stderr


def test_cli_tank_needs_every_node(tmp_path, waveforms):
    t = span(11e-9)
    columns = tank_columns(t, DESIGNED)
    del columns["v(t3n)"]
    path = waveforms.write_wrdata(tmp_path / "core.txt", columns)
    code, figures, _ = cli("tank", str(path), "--t0", "6", "--stop", "11")
    assert code != 0 and figures == {}


@pytest.mark.parametrize("case", ["absent", "garbled"])
def test_cli_tank_refuses_missing_or_garbled_file(tmp_path, waveforms, case):
    path = tmp_path / "core.txt"
    if case == "garbled":
        t = span(11e-9)
        waveforms.write_wrdata(path, tank_columns(t, DESIGNED))
        text = path.read_text()
        path.write_text(text[: len(text) - 7])
    code, figures, _ = cli("tank", str(path), "--t0", "6", "--stop", "11")
    assert code != 0 and figures == {}


def test_running_mean_removes_the_oscillation_and_follows_a_ramp(waveforms):
    t = span(10e-9)
    ramp = 0.7 + 4e6 * t
    v = ramp + waveforms.sine(t, F, 30, 0.4)
    mean = running_mean(t, v, 1 / F)
    inside = (t > 1e-9) & (t < 9e-9)
    assert np.max(np.abs(mean[inside] - ramp[inside])) < 1e-4

    # a span twice the period leaves the same, and a wrong span of 1.5 periods does not
    assert np.max(np.abs(running_mean(t, v, 2 / F)[inside] - ramp[inside])) < 1e-4
    assert np.max(np.abs(running_mean(t, v, 1.5 / F)[inside] - ramp[inside])) > 0.05


@pytest.mark.parametrize("span_s", [0.0, -1e-9, 20e-9])
def test_running_mean_refuses_a_span_that_does_not_fit(span_s, waveforms):
    t = span(10e-9)
    with pytest.raises(ValueError):
        running_mean(t, waveforms.sine(t, F, 0), span_s)


@pytest.mark.parametrize("drifting", ["t2n", "t3p"])
def test_cli_tank_reads_spacing_through_a_drifting_common_mode(tmp_path, waveforms, drifting):
    t = span(11e-9)
    columns = tank_columns(t, DESIGNED)

    # one node's common mode falls 40 mV over the window, which a fixed level reads as phase
    columns[f"v({drifting})"] = columns[f"v({drifting})"] - 8e6 * (t - 6e-9)
    path = waveforms.write_wrdata(tmp_path / "core.txt", columns)
    code, figures, _ = cli("tank", str(path), "--t0", "6", "--stop", "11")
    assert code == 0
    assert figures["spacing_err_deg"] < 0.05

    # a real phase step of 0.3 deg on the same node is still read
    lags = [lag + (0.3 if name == drifting else 0.0)
            for lag, name in zip(DESIGNED, ("t1p", "t2p", "t3p", "t1n", "t2n", "t3n"))]
    columns = tank_columns(t, lags)
    columns[f"v({drifting})"] = columns[f"v({drifting})"] - 8e6 * (t - 6e-9)
    path = waveforms.write_wrdata(tmp_path / "moved.txt", columns)
    code, figures, _ = cli("tank", str(path), "--t0", "6", "--stop", "11")
    assert code == 0
    assert figures["spacing_err_deg"] == pytest.approx(0.3, abs=0.03)
