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


def split_shares(node, shares):
    """A node's capacitance to vss, its complement, its x node, the other tank nodes,
    its bank branches and the rest, in fF."""
    side, stage = node[0], node[1]
    complement = ("n" if side == "p" else "p") + stage
    groups = {"vss": 0.0, "complement": 0.0, "x node": 0.0, "tanks": 0.0, "bank": 0.0, "other": 0.0}
    for other, c in shares[node].items():
        if other == "vss":
            key = "vss"
        elif other == complement:
            key = "complement"
        elif other == f"xs{stage}_x{side}":
            key = "x node"
        elif other in TANKS:
            key = "tanks"
        elif other.startswith(f"xb{stage}_{side}"):
            key = "bank"
        else:
            key = "other"
        groups[key] += c * 1e15
    return groups


def print_table(totals, shares):
    columns = ("vss", "complement", "x node", "tanks", "bank", "other")
    print("node    total  " + "  ".join(f"{name:>10}" for name in columns))
    for node in TANKS:
        groups = split_shares(node, shares)
        cells = "  ".join(f"{groups[name]:10.1f}" for name in columns)
        print(f"{node:4} {totals[node] * 1e15:8.1f}  {cells}")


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
    print_table(totals, shares)
    spread = (max(totals.values()) - min(totals.values())) * 1e15
    print(f"cap_spread_ff = {spread:.2f}")
    if spread > LIMIT_FF:
        print(f"node_caps: spread {spread:.2f} fF exceeds {LIMIT_FF} fF", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
