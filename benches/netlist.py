"""Core netlist reader for the command benches"""

# The sign-off netlist holds lagrim_core either flat (the merged extraction) or as the
# schematic's hierarchy. Both are read into one list of primitive devices with their
# ngspice instance paths below the core, so that a bench can save their currents.

import re

TANK_NODES = ("p1", "p2", "p3", "n1", "n2", "n3")
RING_ORDER = ("p1", "p2", "p3", "n1", "n2", "n3")
NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def subcircuits(text):
    """Each subcircuit's ports and body lines, by name; a repeated name keeps its first."""
    found, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            name = words[1]
            body = {"ports": words[2:], "lines": []}
            if name not in found:
                found[name] = body
        elif words[0] == ".ends":
            name = None
        elif name is not None and found.get(name) is body:
            body["lines"].append(line)
    return found


def split_instance(line):
    """Nodes, cell and parameters of an X line."""
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key] = value
    return words[0], positional[:-1], positional[-1], parameters


def flatten(cells, name, path=(), mapping=None):
    """Primitive X devices and C lines of a subcircuit, nodes named as at its top."""
    body = cells[name]
    mapping = mapping or {port: port for port in body["ports"]}

    def node(local):
        if local in mapping:
            return mapping[local]
        return local if local == "0" else ".".join(path + (local,))

    devices = []
    for line in body["lines"]:
        if line.startswith("x"):
            instance, nodes, cell, parameters = split_instance(line)
            nodes = [node(item) for item in nodes]
            if cell in cells:
                inner = dict(zip(cells[cell]["ports"], nodes))
                devices += flatten(cells, cell, path + (instance,), inner)
            else:
                devices.append({"path": ".".join(path + (instance,)), "nodes": nodes,
                                "cell": cell, "parameters": parameters})
        elif line.startswith("c"):
            words = line.split()
            devices.append({"path": ".".join(path + (words[0],)), "nodes": [node(words[1]), node(words[2])],
                            "cell": "c", "parameters": {"value": words[3]}})
    return devices


def spice_number(text):
    """A SPICE number with an optional scale suffix."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
              "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.e]+?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def core_devices(text):
    """The core's devices that the model bench needs, from the sign-off netlist.

    Returns, per stage, the regeneration and coupling NMOS with drains on each side, and the
    ring capacitors and wiring capacitances between adjacent tank nodes."""
    cells = subcircuits(text)
    if "lagrim_core" not in cells:
        raise ValueError("the netlist has no lagrim_core")
    devices = flatten(cells, "lagrim_core")
    stages = []
    for k in (1, 2, 3):
        found = {}
        for role, source in (("regeneration", f"sr{k}"), ("coupling", f"sc{k}")):
            for side in ("p", "n"):
                matches = [device["path"] for device in devices
                           if device["cell"] == NFET and device["nodes"][0] == f"{side}{k}"
                           and device["nodes"][2] == source]
                if not matches:
                    raise ValueError(f"no {role} device with its drain on {side}{k}")
                found[role, side] = matches
        stages.append(found)

    # ring branches, MIM and wiring, in ring order
    branches = []
    for k, first in enumerate(RING_ORDER):
        second = RING_ORDER[(k + 1) % len(RING_ORDER)]
        pair = {first, second}
        mims = [device for device in devices if device["cell"] == MIM and set(device["nodes"][:2]) == pair]
        wiring = sum(spice_number(device["parameters"]["value"]) for device in devices
                     if device["cell"] == "c" and set(device["nodes"]) == pair)
        if not mims:
            raise ValueError(f"no ring capacitor between {first} and {second}")
        branches.append({"nodes": (first, second), "mims": mims, "wiring": wiring})
    return stages, branches


def grounded_ring(text):
    """The netlist with each ring capacitor moved from between two phases to a node and ground.

    Needs the schematic's lagrim_ring subcircuit: in the extraction the ring is part of the
    flat core and cannot be moved. Capacitor k keeps its size and goes from its first node to
    ground, so every tank node again carries exactly one Cc, the load the ring puts on it."""
    lines = text.splitlines()
    start = [k for k, line in enumerate(lines) if re.match(r"\s*\.subckt\s+lagrim_ring\b", line, re.I)]
    if not start:
        raise ValueError("the netlist has no lagrim_ring subcircuit: run it on the schematic core")
    moved = 0
    for k in range(start[0] + 1, len(lines)):
        if re.match(r"\s*\.ends", lines[k], re.I):
            break
        if re.match(r"\s*x", lines[k], re.I) and MIM in lines[k].lower():
            words = lines[k].split()
            words[2] = "0"
            lines[k] = " ".join(words)
            moved += 1
    if moved != 6:
        raise ValueError(f"found {moved} ring capacitors, not 6")
    return "\n".join(lines) + "\n"
