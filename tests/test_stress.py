"""Terminal stress tests"""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from lagrim import stress

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_LIBRARY = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"


def write_raw(path, vectors, binary=True):
    """Write a real transient plot the way ngspice's write command does."""
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    header = ["Title: stress test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if name == 'time' else 'voltage'}" for k, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode())
        if binary:
            handle.write(b"Binary:\n" + table.astype("<f8").tobytes())
        else:
            lines = ["Values:"]
            for k, row in enumerate(table):
                lines.append(f" {k}\t{row[0]:.15e}")
                lines += [f"\t{value:.15e}" for value in row[1:]]
            handle.write(("\n".join(lines) + "\n").encode())
    return path


# Flattening

CELLS = """\
* two-level test cells
.global vbody
.subckt pair left right tail vdd
* regeneration pair
XM1 left right tail vbody sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ; first half
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 Right LEFT tail
* a comment between continuation lines
+ gnd sky130_fd_pr__nfet_01v8 w = 4 l = 0.15  $ second half
XC1 left right sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
R1 tail mid 1k
XM3 mid vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1
.ends pair

.SUBCKT core p n bias vdd params: width=4
Xpair p n common vdd pair
XM4 common bias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W={width * 2}
XR1 bias vdd 0 sky130_fd_pr__res_high_po_0p35 L=20
.ENDS
"""

TOP = """\
Xdut outp outn nbias vdd core width=6
XM9 outp outn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1
vdd vdd 0 1.8
.control
XM8 a b c d sky130_fd_pr__nfet_01v8
tran 1p 1n
.endc
.end
"""

EXPECTED = {
    "xdut.xpair.xm1": ("sky130_fd_pr__nfet_01v8", {"d": "outp", "g": "outn", "s": "xdut.common", "b": "vbody"}),
    "xdut.xpair.xm2": ("sky130_fd_pr__nfet_01v8", {"d": "outn", "g": "outp", "s": "xdut.common", "b": "0"}),
    "xdut.xpair.xm3": ("sky130_fd_pr__pfet_01v8_hvt", {"d": "xdut.xpair.mid", "g": "vdd", "s": "vdd", "b": "vdd"}),
    "xdut.xm4": ("sky130_fd_pr__nfet_01v8", {"d": "xdut.common", "g": "nbias", "s": "0", "b": "0"}),
    "xm9": ("sky130_fd_pr__nfet_01v8", {"d": "outp", "g": "outn", "s": "0", "b": "0"}),
    "xdut.xpair.xc1": ("sky130_fd_pr__cap_mim_m3_1", {"c0": "outp", "c1": "outn"}),
    "xdut.xr1": ("sky130_fd_pr__res_high_po_0p35", {"r0": "nbias", "r1": "vdd"}),
}


def test_flatten_two_levels_node_by_node(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    devices = stress.flatten([cells], TOP.splitlines())
    found = {device.path: (device.model, device.nodes) for device in devices}
    for path in sorted(found):
        print(path, *found[path])
    assert found == EXPECTED


@pytest.mark.parametrize("top, message", [
    ("Xdut a b c d missing_cell", "not defined"),
    ("Xdut a b c core", "ports"),
    ("XM1 a b c sky130_fd_pr__nfet_01v8 W=1 L=0.15", "terminals"),
    ("XC1 a b c sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1", "terminals"),
    ("XC1 a sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1", "terminals"),
    ("XR1 a sky130_fd_pr__res_high_po W=1 L=2", "terminals"),
    ("XR1 a b c d sky130_fd_pr__res_high_po W=1 L=2", "terminals"),
])
def test_flatten_rejects_bad_instances(tmp_path, top, message):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    with pytest.raises(ValueError, match=message):
        stress.flatten([cells], [top])


def test_flatten_rejects_unclosed_subcircuit(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS.replace(".ENDS", ""))
    with pytest.raises(ValueError):
        stress.flatten([cells], TOP.splitlines())


def test_included_files_follow_the_deck_and_skip_the_kit(tmp_path, monkeypatch):
    kit = tmp_path / "pdk"
    (tmp_path / "run").mkdir()
    (tmp_path / "cells").mkdir()
    (tmp_path / "run" / "cells.spice").write_text(CELLS)
    (tmp_path / "cells" / "top.spice").write_text(".include ../run/cells.spice\n")
    deck = tmp_path / "run" / "run.sp"
    deck.write_text(f"* title\n.include {kit}/models.spice\n.include cells.spice\n"
                    ".inc '../cells/top.spice'\n" + TOP)
    files = stress.included_files(deck, kit_root=kit)
    assert [os.path.relpath(path, tmp_path) for path in files] == [
        "run/run.sp", "run/cells.spice", "cells/top.spice"]

    # find a path relative to the working folder too
    deck.write_text("* title\n.include cells/top.spice\n" + TOP)
    monkeypatch.chdir(tmp_path)
    files = stress.included_files(deck, kit_root=kit)
    assert [os.path.relpath(path, tmp_path) for path in files] == [
        "run/run.sp", "cells/top.spice", "run/cells.spice"]

    # a missing file fails
    deck.write_text(".include absent.spice\n" + TOP)
    with pytest.raises(ValueError, match="missing"):
        stress.included_files(deck, kit_root=kit)


# Raw files

def test_read_raw_binary_and_ascii_agree(tmp_path):
    vectors = {"time": [0, 1e-9, 2e-9], "v(xdut.p1)": [0.1, 0.2, 0.3], "v(vdd)": [1.8, 1.8, 1.8]}
    binary = stress.read_raw(write_raw(tmp_path / "b.raw", vectors))
    text = stress.read_raw(write_raw(tmp_path / "a.raw", vectors, binary=False))
    assert list(binary) == list(vectors) == list(text)
    for name in vectors:
        assert binary[name] == pytest.approx(vectors[name])
        assert text[name] == pytest.approx(vectors[name])


def test_read_raw_rejects_truncated_file(tmp_path):
    vectors = {"time": np.linspace(0, 1e-9, 50), "v(a)": np.linspace(0, 1, 50)}
    for binary, cut in ((True, 5), (False, 30)):
        path = write_raw(tmp_path / "cut.raw", vectors, binary)
        content = path.read_bytes()
        path.write_bytes(content[:len(content) - cut])
        with pytest.raises(ValueError, match="truncated"):
            stress.read_raw(path)


@pytest.mark.parametrize("old, new", [
    (b"No. Points: 3", b"No. Points: three"),
    (b"No. Variables: 2", b"No. Variables: 3"),
    (b"\t1\tv(a)", b"\t2\tv(a)"),
    (b"Flags: real", b"Flags: padded"),
    (b"Plotname: Transient Analysis\n", b"Plotname Transient Analysis\n"),
    (b"Binary:\n", b"Binry:\n"),
])
def test_read_raw_rejects_garbled_header(tmp_path, old, new):
    path = write_raw(tmp_path / "garbled.raw", {"time": [0, 1, 2], "v(a)": [0, 1, 2]})
    content = path.read_bytes()
    assert old in content
    path.write_bytes(content.replace(old, new, 1))
    with pytest.raises(ValueError):
        stress.read_raw(path)


def test_read_raw_rejects_missing_and_empty_file(tmp_path):
    with pytest.raises(ValueError):
        stress.read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(ValueError):
        stress.read_raw(tmp_path / "empty.raw")


# Worst pair

def pair_case(second_worse):
    """Two devices: first's worst is d-s 1.90 V at 2 ns, second's d-g 1.95 or 1.85 V at 3 ns."""
    first = stress.Device("xa", "sky130_fd_pr__nfet_01v8", {"d": "n1", "g": "n2", "s": "0", "b": "n2"})
    second = stress.Device("xb", "sky130_fd_pr__pfet_01v8", {"d": "n3", "g": "n4", "s": "n5", "b": "n5"})
    waves = {
        "time": np.array([0, 1, 2, 3]) * 1e-9,
        "v(n1)": np.array([0.0, 1.0, 1.9, 0.5]),
        "v(n2)": np.array([0.5, 0.5, 0.5, 0.5]),
        "v(n3)": np.array([1.0, 1.0, 1.0, 1.0]),
        "v(n4)": np.array([0.0, 0.0, 0.0, -0.95 if second_worse else -0.85]),
        "v(n5)": np.array([0.0, 0.0, 0.0, 0.0]),
    }
    return first, second, waves


@pytest.mark.parametrize("second_worse", [True, False])
@pytest.mark.parametrize("order", ["first, second", "second, first"])
def test_worst_pair_in_both_orders(second_worse, order):
    first, second, waves = pair_case(second_worse)
    devices = [first, second] if order == "first, second" else [second, first]
    worst = stress.worst_pair(devices, waves)
    print(worst)
    if second_worse:
        assert (worst.device, worst.pair, worst.nodes) == ("xb", "d-g", ("n3", "n4"))
        assert worst.volts == pytest.approx(1.95)
        assert worst.time == pytest.approx(3e-9)
    else:
        assert (worst.device, worst.pair, worst.nodes) == ("xa", "d-s", ("n1", "0"))
        assert worst.volts == pytest.approx(1.90)
        assert worst.time == pytest.approx(2e-9)


def two_terminal_case(capacitor_worse):
    """A MOS whose worst is d-s 1.90 V at 2 ns, a MIM across 1.92 or 1.88 V at 1 ns, a resistor 1.0 V."""
    mos = stress.Device("xm", "sky130_fd_pr__nfet_01v8", {"d": "n1", "g": "n2", "s": "0", "b": "0"})
    capacitor = stress.Device("xc", "sky130_fd_pr__cap_mim_m3_1", {"c0": "n3", "c1": "n4"})
    resistor = stress.Device("xr", "sky130_fd_pr__res_high_po", {"r0": "n2", "r1": "n3"})
    waves = {
        "time": np.array([0, 1, 2, 3]) * 1e-9,
        "v(n1)": np.array([0.0, 1.0, 1.9, 0.5]),
        "v(n2)": np.array([0.5, 0.5, 0.5, 0.5]),
        "v(n3)": np.array([1.0, 1.5, 1.0, 1.0]),
        "v(n4)": np.array([1.0, -0.42 if capacitor_worse else -0.38, 1.0, 1.0]),
    }
    return [mos, capacitor, resistor], waves


@pytest.mark.parametrize("capacitor_worse", [True, False])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_pair_judges_capacitors_and_resistors(capacitor_worse, reverse):
    devices, waves = two_terminal_case(capacitor_worse)
    if reverse:
        devices = devices[::-1]
    worst = stress.worst_pair(devices, waves)
    print(worst)
    if capacitor_worse:
        assert (worst.device, worst.pair, worst.nodes) == ("xc", "c0-c1", ("n3", "n4"))
        assert worst.volts == pytest.approx(1.92)
        assert worst.time == pytest.approx(1e-9)
    else:
        assert (worst.device, worst.pair, worst.nodes) == ("xm", "d-s", ("n1", "0"))
        assert worst.volts == pytest.approx(1.90)
        assert worst.time == pytest.approx(2e-9)


def test_worst_pair_takes_a_resistor_alone():
    devices, waves = two_terminal_case(False)
    waves["v(n2)"] = np.array([0.5, -0.6, 0.5, 0.5])
    worst = stress.worst_pair(devices[2:], waves)
    assert (worst.device, worst.pair, worst.nodes) == ("xr", "r0-r1", ("n2", "n3"))
    assert worst.volts == pytest.approx(2.1)


def test_worst_pair_rejects_two_terminal_device_without_waveform():
    devices, waves = two_terminal_case(True)
    del waves["v(n4)"]
    with pytest.raises(ValueError, match="n4"):
        stress.worst_pair(devices, waves)


def test_worst_pair_rejects_garbled_terminals():
    device = stress.Device("xc", "sky130_fd_pr__cap_mim_m3_1", {"c0": "n3", "c1": "n4", "c2": "n1"})
    with pytest.raises(ValueError, match="xc"):
        stress.worst_pair([device], two_terminal_case(True)[1])


def test_worst_pair_rejects_node_without_waveform():
    first, second, waves = pair_case(True)
    del waves["v(n4)"]
    with pytest.raises(ValueError, match="n4"):
        stress.worst_pair([first, second], waves)


def test_worst_pair_rejects_no_devices():
    with pytest.raises(ValueError):
        stress.worst_pair([], pair_case(True)[2])


# Command line

def run_folder(tmp_path, vectors):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text("* run at tt\n.include cells.spice\n" + TOP)
    write_raw(tmp_path / "stress.raw", vectors)


def cli(folder, *arguments):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, "-m", "lagrim.stress", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)
    print(done.stdout + done.stderr, end="")
    return done


def node_vectors():
    time = np.linspace(0, 4e-9, 5)
    return {"time": time, "v(outp)": [0.5, 1.2, 0.6, 0.3, 0.5], "v(outn)": [0.5, 0.3, 0.6, 1.2, 0.5],
            "v(nbias)": [0.6] * 5, "v(vdd)": [1.89] * 5, "v(vbody)": [0.0] * 5,
            "v(xdut.common)": [0.1, 0.1, 0.1, 0.1, 0.1], "v(xdut.xpair.mid)": [0.0, 0.1, 0.0, -0.2, 0.1]}


def test_cli_prints_worst_pair_and_named_nodes(tmp_path):
    run_folder(tmp_path, node_vectors())
    done = cli(tmp_path, "stress.raw", "--name", "xdut.xpair.mid", "--name", "v(outp)")
    assert done.returncode == 0
    assert done.stdout.splitlines() == [
        "vpair_max_v = 2.0900",
        "# worst: xdut.xpair.xm3 d-g (xdut.xpair.mid, vdd) at 3.000 ns",
        "# worst outside kit standard cells: xdut.xpair.xm3 d-g (xdut.xpair.mid, vdd) at 3.000 ns",
        "vpair_own_max_v = 2.0900",
        "v_xdut_xpair_mid_max = 0.1000",
        "v_xdut_xpair_mid_min = -0.2000",
        "v_outp_max = 1.2000",
        "v_outp_min = 0.3000",
    ]


def test_cli_takes_the_worst_of_several_runs_in_either_order(tmp_path):
    run_folder(tmp_path, node_vectors())
    calmer = node_vectors()
    calmer["v(xdut.xpair.mid)"] = [0.0, 0.1, 0.0, 0.0, 0.1]
    write_raw(tmp_path / "calm.raw", calmer)
    for order in (("stress.raw", "calm.raw"), ("calm.raw", "stress.raw")):
        done = cli(tmp_path, *order, "--name", "xdut.xpair.mid")
        assert done.returncode == 0
        lines = done.stdout.splitlines()
        assert lines[0] == "vpair_max_v = 2.0900"
        assert "v_xdut_xpair_mid_min = -0.2000" in lines


KIT_CELL = """\
* a stand-in under a kit standard cell's name, with an inner stack node
.subckt sky130_fd_sc_hd__nor2_1 A B Y VPWR VGND
XP1 inner A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1
XP2 Y B inner VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1
XN1 Y A VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
XN2 Y B VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
.ends
"""


@pytest.mark.parametrize("inner_peak, own_worst", [(2.3, False), (1.9, True)])
def test_cli_shows_the_own_devices_apart_from_kit_cells(tmp_path, inner_peak, own_worst):
    (tmp_path / "cells.spice").write_text(CELLS + KIT_CELL)
    top = TOP.replace("vdd vdd 0 1.8", "vdd vdd 0 1.8\nXgate outp outn y vdd 0 sky130_fd_sc_hd__nor2_1")
    (tmp_path / "run.sp").write_text("* run at tt\n.include cells.spice\n" + top)
    vectors = node_vectors()
    vectors["v(y)"] = [0.0] * 5
    vectors["v(xgate.inner)"] = [1.89, 1.89, inner_peak, 1.89, 1.89]
    write_raw(tmp_path / "stress.raw", vectors)

    # the inner node of the cell against ground is inner_peak; the own worst is 2.09 V
    done = cli(tmp_path, "stress.raw")
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["vpair_own_max_v"]) == pytest.approx(2.09)
    assert float(figures["vpair_max_v"]) == pytest.approx(2.09 if own_worst else inner_peak)


def test_cli_judges_capacitors_under_its_own_figure(tmp_path):
    run_folder(tmp_path, node_vectors())
    done = cli(tmp_path, "stress.raw", "--figure", "vpair_all_v")
    assert done.returncode == 0
    assert done.stdout.splitlines()[0] == "vpair_all_v = 2.0900"
    assert "vpair_own_all_v = 2.0900" in done.stdout.splitlines()
    assert "1 capacitors" in done.stderr


def test_cli_fails_on_missing_node_and_missing_raw(tmp_path):
    vectors = node_vectors()
    del vectors["v(xdut.common)"]
    run_folder(tmp_path, vectors)
    done = cli(tmp_path, "stress.raw")
    assert done.returncode == 1 and done.stdout == "" and "xdut.common" in done.stderr

    done = cli(tmp_path, "absent.raw")
    assert done.returncode == 1 and done.stdout == ""


def test_cli_fails_on_unknown_named_node(tmp_path):
    run_folder(tmp_path, node_vectors())
    done = cli(tmp_path, "stress.raw", "--name", "xdut.xbank1.branch3")
    assert done.returncode == 1 and done.stdout == ""


# A real ngspice raw file

DECK = f"""\
stress naming check
.lib {KIT_LIBRARY} tt
.subckt pair in out vdd vss
XM1 drain in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
R1 drain out 100
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
.subckt stage in out vdd vss
Xpair in mid vdd vss pair
R1 mid out 1k
.ends
Xdut in out vdd 0 stage
vdd vdd 0 1.5
vin in 0 pulse(0 1.7 0.1n 0.1n 0.1n 1n 2n)
cload out 0 10f
.control
set num_threads=1
save all
tran 5p 4n
write stress.raw
.endc
.end
"""


def test_real_ngspice_raw_names_match_flattened_nodes(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the raw-file naming check cannot run")
    if not os.path.isfile(KIT_LIBRARY):
        pytest.fail(f"{KIT_LIBRARY} is missing: the raw-file naming check cannot run")
    deck = tmp_path / "run.sp"
    deck.write_text(DECK)
    print("running ngspice on the naming deck (about 10 s)")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]

    waves = stress.read_raw(tmp_path / "stress.raw")
    devices = stress.flatten([deck], DECK.splitlines()[1:])
    assert {device.path: device.nodes for device in devices} == {
        "xdut.xpair.xm1": {"d": "xdut.xpair.drain", "g": "in", "s": "0", "b": "0"},
        "xdut.xpair.xm2": {"d": "xdut.mid", "g": "in", "s": "vdd", "b": "vdd"},
    }
    assert "v(xdut.xpair.drain)" in waves and "v(xdut.mid)" in waves

    # compare with the pairs worked out by hand from the node names above
    pairs = [("in", "0"), ("xdut.xpair.drain", "in"), ("xdut.xpair.drain", "0"),
             ("xdut.mid", "in"), ("xdut.mid", "vdd"), ("in", "vdd")]
    volts = lambda node: waves[f"v({node})"] if node != "0" else 0.0
    expected = max(np.max(np.abs(volts(a) - volts(b))) for a, b in pairs)
    worst = stress.worst_pair(devices, waves)
    print(worst)
    assert worst.volts == pytest.approx(expected, abs=1e-12)

    # the 1.7 V gate pulse sets it, plus the drains' dip below ground
    assert 1.7 - 1e-6 < worst.volts < 1.75
