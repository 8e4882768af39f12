"""Terminal stress from the simulated netlist"""

import argparse
import os
import re
import sys
from collections import namedtuple

import numpy as np

GROUND = {"0", "gnd"}
TERMINALS = ("d", "g", "s", "b")
PAIRS = (("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b"))
KIT_MOS = re.compile(r"sky130_fd_pr__(special_)?[np]fet")
KIT_CAPACITOR = re.compile(r"sky130_fd_pr__cap_mim_m[34]_[12]$")
KIT_RESISTOR = re.compile(r"sky130_fd_pr__res_")
KIT_PREFIX = "sky130_fd_pr__"
KIT_CELL_PREFIX = "sky130_fd_sc_"
CAPACITOR_TERMINALS = ("c0", "c1")
RESISTOR_TERMINALS = ("r0", "r1")

# cell: the kit standard cell a device sits in, None for the project's own devices
Device = namedtuple("Device", "path model nodes cell", defaults=(None,))
Worst = namedtuple("Worst", "volts device model pair nodes time")


# Raw files

def read_raw(path):
    """Vectors of an ngspice raw file (binary or ASCII), by lowercased name."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    if not content:
        raise ValueError(f"{path}: empty file")

    # read the header line by line
    fields, names, position = {}, [], 0
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise ValueError(f"{path}: header ends before the data")
        line = content[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line in ("Binary:", "Values:"):
            break
        if line.startswith(("\t", " ")) and "variables" in fields:
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(names)):
                raise ValueError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon or not key.strip():
            raise ValueError(f"{path}: garbled header line {line!r}")
        fields[key.strip().lower()] = value.strip()

    # check the counts
    for key in ("plotname", "flags", "no. variables", "no. points", "variables"):
        if key not in fields:
            raise ValueError(f"{path}: header has no {key!r}")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except ValueError:
        raise ValueError(f"{path}: counts are not integers") from None
    if count != len(names) or count < 1:
        raise ValueError(f"{path}: {len(names)} variables listed, header says {count}")
    if points < 1:
        raise ValueError(f"{path}: no points")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a variable is listed twice")
    flags = fields["flags"].lower().split()
    is_complex = "complex" in flags
    if not is_complex and "real" not in flags:
        raise ValueError(f"{path}: flags {fields['flags']!r} are neither real nor complex")

    # read the values
    body = content[position:]
    if line == "Binary:":
        values = _binary_values(path, body, count, points, is_complex)
    else:
        values = _ascii_values(path, body, count, points, is_complex)
    return {name: values[:, k].copy() for k, name in enumerate(names)}


def _binary_values(path, body, count, points, is_complex):
    width = 16 if is_complex else 8
    size = count * points * width
    if len(body) < size:
        raise ValueError(f"{path}: truncated ({len(body)} of {size} data bytes)")
    if len(body) > size:
        extra = "another plot follows" if body[size:].startswith(b"Title:") else "bytes follow"
        raise ValueError(f"{path}: {extra} the data; write one plot a file")
    values = np.frombuffer(body, dtype="<c16" if is_complex else "<f8")
    return values.reshape(points, count)


def _ascii_values(path, body, count, points, is_complex):
    tokens = body.decode("latin-1").split()
    if len(tokens) < points * (count + 1):
        raise ValueError(f"{path}: truncated ({len(tokens)} of {points * (count + 1)} values)")
    if len(tokens) > points * (count + 1):
        raise ValueError(f"{path}: values follow the data; write one plot a file")
    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    if list(table[:, 0]) != [str(k) for k in range(points)]:
        raise ValueError(f"{path}: point numbers are out of order")
    try:
        if is_complex:
            return np.array([[complex(*map(float, item.split(","))) for item in row]
                             for row in table[:, 1:]])
        return table[:, 1:].astype(float)
    except (ValueError, TypeError):
        raise ValueError(f"{path}: a value is not a number") from None


# Netlists

def _strip_comment(line):
    line = line.split(";", 1)[0]
    return re.split(r"(?:^|\s)\$", line, maxsplit=1)[0]


def logical_lines(lines):
    """Lines joined across + continuations, comments and control blocks removed, lowercased."""
    joined, in_control = [], False
    for raw in lines:
        text = raw.rstrip("\n").strip()
        if not text or text.startswith("*"):
            continue
        text = _strip_comment(text).strip().lower()
        if not text:
            continue
        if text.startswith("+"):
            if not joined:
                raise ValueError(f"continuation line with nothing to continue: {raw.strip()!r}")
            if not in_control:
                joined[-1] += " " + text[1:].strip()
            continue
        word = text.split()[0]
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif word == ".end":
            break
        elif not in_control:
            joined.append(text)
    return joined


def tokens(line):
    """Fields of a line; braces, quotes and name = value stay whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    fields, current, depth, quote = [], "", 0, None
    for char in line:
        if quote:
            quote = None if char == quote else quote
        elif char in "'\"":
            quote = char
        elif char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
        elif char.isspace() and depth == 0:
            if current:
                fields.append(current)
            current = ""
            continue
        current += char
    if current:
        fields.append(current)
    return [field for field in fields if field != "params:"]


Subcircuit = namedtuple("Subcircuit", "ports body")


def definitions(lines):
    """Subcircuits, global nodes and top-level lines of a netlist's logical lines."""
    subcircuits, nodes, top, current = {}, set(), [], None
    for line in lines:
        fields = tokens(line)
        word = fields[0]
        if word == ".subckt":
            if current is not None:
                raise ValueError(f"nested subcircuit definition {fields[1]} is not supported")
            if len(fields) < 2:
                raise ValueError(f"subcircuit without a name: {line!r}")
            ports = [field for field in fields[2:] if "=" not in field]
            current = (fields[1], Subcircuit(tuple(ports), []))
        elif word == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            name, subcircuit = current
            if name in subcircuits and subcircuits[name] != subcircuit:
                raise ValueError(f"subcircuit {name} is defined twice, differently")
            subcircuits[name] = subcircuit
            current = None
        elif word == ".global":
            nodes.update(fields[1:])
        elif current is not None:
            current[1].body.append(fields)
        else:
            top.append(fields)
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, nodes, top


def included_files(deck, kit_root=None):
    """The deck and every file it includes, kit model files left out."""
    kit_root = os.path.realpath(kit_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    found, queue = [], [os.path.realpath(deck)]
    while queue:
        path = queue.pop(0)
        if path in found:
            continue
        found.append(path)
        with open(path) as handle:
            lines = logical_lines(handle)
        for fields in map(tokens, lines):
            if fields[0] not in (".include", ".inc") or len(fields) < 2:
                continue
            name = fields[1].strip("'\"")

            # look beside the including file, then in the working folder, as ngspice does
            places = [os.path.realpath(os.path.join(folder, name))
                      for folder in (os.path.dirname(path), os.getcwd())]
            if any(place.startswith(kit_root + os.sep) or "/libs.tech/" in place for place in places):
                continue
            existing = [place for place in places if os.path.isfile(place)]
            if not existing:
                raise ValueError(f"{path}: included file {name} is missing")
            queue.append(existing[0])
    return found


def flatten(netlist_files, top_lines):
    """Every kit MOS, MIM capacitor and resistor under the top-level lines, with its terminals' nodes."""
    subcircuits, global_nodes = {}, set()
    sources = []
    for path in netlist_files:
        try:
            with open(path) as handle:
                sources.append(logical_lines(handle))
        except OSError as error:
            raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    sources.append(logical_lines(top_lines))

    # gather definitions from every file, the top lines last
    for lines in sources:
        own, own_globals, _ = definitions(lines)
        for name, subcircuit in own.items():
            if name in subcircuits and subcircuits[name] != subcircuit:
                raise ValueError(f"subcircuit {name} is defined twice, differently")
            subcircuits[name] = subcircuit
        global_nodes |= own_globals

    devices = []
    top = definitions(sources[-1])[2]
    _expand(top, "", {}, subcircuits, global_nodes, devices, ())
    return devices


def _expand(body, prefix, ports, subcircuits, global_nodes, devices, stack):
    cell = next((model for model in stack if model.startswith(KIT_CELL_PREFIX)), None)

    def node(name):
        if name in GROUND:
            return "0"
        if name in global_nodes:
            return name
        return ports.get(name, prefix + name)

    for fields in body:
        element = fields[0]
        if element.startswith("x"):
            names = [field for field in fields[1:] if "=" not in field]
            if not names:
                raise ValueError(f"instance {prefix}{element} names no subcircuit")
            model, nodes = names[-1], names[:-1]
            path = prefix + element

            # stop at kit transistors, capacitors and resistors
            if KIT_MOS.match(model):
                if len(nodes) != 4:
                    raise ValueError(f"{path}: {model} with {len(nodes)} terminals, not 4")
                devices.append(Device(path, model, dict(zip(TERMINALS, map(node, nodes))), cell))
            elif KIT_CAPACITOR.match(model):
                if len(nodes) != 2:
                    raise ValueError(f"{path}: {model} with {len(nodes)} terminals, not 2")
                devices.append(Device(path, model, dict(zip(CAPACITOR_TERMINALS, map(node, nodes))), cell))
            elif KIT_RESISTOR.match(model):
                # judge the two ends; a third terminal is the body
                if len(nodes) not in (2, 3):
                    raise ValueError(f"{path}: {model} with {len(nodes)} terminals, not 2 or 3")
                devices.append(Device(path, model, dict(zip(RESISTOR_TERMINALS, map(node, nodes[:2]))), cell))
            elif model in subcircuits:
                if model in stack:
                    raise ValueError(f"{path}: {model} instantiates itself")
                inner = subcircuits[model]
                if len(nodes) != len(inner.ports):
                    raise ValueError(f"{path}: {len(nodes)} nodes for {model}'s "
                                     f"{len(inner.ports)} ports")
                mapping = dict(zip(inner.ports, map(node, nodes)))
                _expand(inner.body, path + ".", mapping, subcircuits, global_nodes, devices,
                        stack + (model,))
            elif not model.startswith(KIT_PREFIX):
                raise ValueError(f"{path}: subcircuit {model} is not defined")
        elif element.startswith("m"):
            if len(fields) < 6:
                raise ValueError(f"{prefix}{element}: MOS line with too few fields")
            devices.append(Device(prefix + element, fields[5], dict(zip(TERMINALS, map(node, fields[1:5]))), cell))


# Stress

def node_wave(node, waves, points):
    if node == "0":
        return np.zeros(points)
    for key in (f"v({node})", node):
        if key in waves:
            wave = waves[key]
            if np.iscomplexobj(wave) or not np.all(np.isfinite(wave)):
                raise ValueError(f"node {node}: waveform is complex or not finite")
            return wave
    raise ValueError(f"node {node} has no waveform")


def terminal_pairs(device):
    """The pairs judged on a device: all six of a MOS, the two ends of anything else."""
    if tuple(device.nodes) == TERMINALS:
        return PAIRS
    if len(device.nodes) == 2:
        return (tuple(device.nodes),)
    raise ValueError(f"{device.path}: terminals {', '.join(device.nodes)} are neither a MOS's nor two ends")


def worst_pair(devices, waves):
    """The largest |V(a) - V(b)| over every terminal pair of every device, and where."""
    if not devices:
        raise ValueError("no devices to judge")
    points = len(waves["time"]) if "time" in waves else len(next(iter(waves.values())))
    worst = None
    for device in devices:
        volts = {terminal: node_wave(name, waves, points) for terminal, name in device.nodes.items()}
        for a, b in terminal_pairs(device):
            difference = np.abs(volts[a] - volts[b])
            index = int(np.argmax(difference))
            if worst is None or difference[index] > worst.volts:
                time = float(waves["time"][index]) if "time" in waves else None
                worst = Worst(float(difference[index]), device.path, device.model, f"{a}-{b}",
                              (device.nodes[a], device.nodes[b]), time)
    return worst


def report(message):
    print(f"stress: {message}", file=sys.stderr, flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lagrim.stress",
        description="Largest voltage across any terminal pair of a kit MOS, MIM capacitor or resistor.")
    parser.add_argument("raw", metavar="RAW", nargs="+",
                        help="raw files of one deck, relative to SIGNOFF_DIR when that is set")
    parser.add_argument("--figure", default="vpair_max_v", metavar="NAME",
                        help="name of the printed figure (default vpair_max_v); the worst outside "
                             "kit standard cells is printed as the same name with vpair_own")
    parser.add_argument("--name", action="append", default=[], metavar="NODE",
                        help="also print the highest and lowest voltage of this node")
    arguments = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    raws = [os.path.join(folder, raw) if folder else raw for raw in arguments.raw]
    folder = folder or os.path.dirname(os.path.abspath(raws[0]))

    try:
        # flatten the simulated netlist
        deck = os.path.join(folder, "run.sp")
        files = included_files(deck)
        cells = os.path.realpath(os.path.join(folder, "cells.spice"))
        if cells not in files:
            files.append(cells)
        with open(deck) as handle:
            top_lines = handle.readlines()[1:]
        devices = flatten(files, top_lines)
        kinds = {"MOS": KIT_MOS, "capacitors": KIT_CAPACITOR, "resistors": KIT_RESISTOR}
        counts = ", ".join(f"{sum(1 for device in devices if pattern.match(device.model))} {kind}"
                           for kind, pattern in kinds.items())
        report(f"{counts} from " + ", ".join(map(os.path.basename, files)))

        # judge every pair in every run, keep the worst, and the worst of the own devices
        # The kit's standard-cell netlists carry no junction areas, so their inner nodes have
        # no diode to a rail; they are judged with the rest and also shown apart.
        own = [device for device in devices if device.cell is None]
        worst, worst_own = None, None
        named = {}
        for raw, shown in zip(raws, arguments.raw):
            waves = read_raw(raw)
            report(f"read {shown}: {len(waves)} vectors, {len(next(iter(waves.values())))} points")
            found = worst_pair(devices, waves)
            report(f"{shown}: {found.volts:.4f} V across {found.device} {found.pair}")
            if worst is None or found.volts > worst.volts:
                worst = found
            found = worst_pair(own, waves)
            if worst_own is None or found.volts > worst_own.volts:
                worst_own = found
            for name in arguments.name:
                node = re.sub(r"^v\((.*)\)$", r"\1", name.lower())
                wave = node_wave(node, waves, len(waves.get("time", ())))
                label = re.sub(r"[^a-z0-9_]", "_", node)
                high, low = named.get(label, (-np.inf, np.inf))
                named[label] = (max(high, float(np.max(wave))), min(low, float(np.min(wave))))
    except (OSError, ValueError) as error:
        report(f"no figures: {error}")
        return 1

    print(f"{arguments.figure} = {worst.volts:.4f}")
    for label, found in (("worst", worst), ("worst outside kit standard cells", worst_own)):
        at = f" at {found.time * 1e9:.3f} ns" if found.time is not None else ""
        print(f"# {label}: {found.device} {found.pair} ({found.nodes[0]}, {found.nodes[1]}){at}")
    own_name = re.sub(r"^(vpair)?", lambda match: "vpair_own" if match.group(1) else "own_",
                      arguments.figure, count=1)
    print(f"{own_name} = {worst_own.volts:.4f}")
    for label, (high, low) in named.items():
        print(f"v_{label}_max = {high:.4f}")
        print(f"v_{label}_min = {low:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
