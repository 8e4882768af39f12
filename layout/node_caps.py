"""Tank node capacitance from the extracted core"""

import argparse
import sys

TANKS = ("p1", "n1", "p2", "n2", "p3", "n3")
SUFFIX = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6}
LIMIT_FF = 5.0


def value(text):
    text = text.lower()
    if text[-1] in SUFFIX:
        return float(text[:-1]) * SUFFIX[text[-1]]
    return float(text)


def read_caps(path):
    """Wire capacitors of the netlist as (node, node, farads)."""
    caps = []
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if len(fields) >= 4 and fields[0][0] in "cC" and "=" not in fields[3]:
                caps.append((fields[1], fields[2], value(fields[3])))
    if not caps:
        raise ValueError(f"{path}: no capacitors")
    return caps


def node_totals(caps, nodes=TANKS):
    """Each node's capacitance to everything else, and its share to each other node."""
    totals = {node: 0.0 for node in nodes}
    shares = {node: {} for node in nodes}
    for a, b, c in caps:
        for node, other in ((a, b), (b, a)):
            if node in totals and other != node:
                totals[node] += c
                shares[node][other] = shares[node].get(other, 0.0) + c
    return totals, shares


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tank node capacitances of the extracted core.")
    parser.add_argument("netlist", nargs="?", default="build/extracted/lagrim_core.spice")
    parser.add_argument("--top", type=int, default=4, help="largest shares to print per node")
    arguments = parser.parse_args(argv)

    # sum and print
    totals, shares = node_totals(read_caps(arguments.netlist))
    print(f"node_caps: read {arguments.netlist}", file=sys.stderr)
    for node in TANKS:
        largest = sorted(shares[node].items(), key=lambda item: -item[1])[: arguments.top]
        detail = ", ".join(f"{other} {c * 1e15:.1f}" for other, c in largest)
        print(f"cap_{node}_ff = {totals[node] * 1e15:.2f}    ({detail})")
    spread = (max(totals.values()) - min(totals.values())) * 1e15
    print(f"cap_spread_ff = {spread:.2f}")
    if spread > LIMIT_FF:
        print(f"node_caps: spread {spread:.2f} fF exceeds {LIMIT_FF} fF", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
