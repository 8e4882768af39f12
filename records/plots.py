"""Datasheet plots"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def printed(path):
    """Figures a bench printed as name = value lines."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def tuning(spec, out):
    """Frequency against code at each corner, from the tune bench."""
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=110)
    for corner in CORNERS:
        values = printed(spec / "tune" / corner / "post.log")
        freqs = [values[f"f_code{code}_ghz"] for code in range(8)]
        ax.plot(range(8), freqs, marker="o", markersize=3, label=corner)
    ax.axhline(2.5, color="grey", linewidth=0.8, linestyle="--")
    ax.axhline(2.3, color="grey", linewidth=0.8, linestyle="--")
    ax.text(7, 2.505, "code 0 at least 2.5", fontsize=7, ha="right", va="bottom", color="grey")
    ax.text(0, 2.295, "code 7 at most 2.3", fontsize=7, ha="left", va="top", color="grey")
    ax.set_xlabel("tuning code b[2:0]")
    ax.set_ylabel("frequency (GHz)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    print(f"plots: wrote {out}")


def startup(spec, out, corner="tt", stop_ns=12.0):
    """The six outputs from enable, from the run bench."""
    path = spec / "run" / corner / "run.txt"
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    time_ns = data[:, 0] * 1e9
    keep = time_ns <= stop_ns
    fig, ax = plt.subplots(figsize=(6, 3.8), dpi=110)
    for k in range(6):
        column = names.index(f"v(out{k})")
        ax.plot(time_ns[keep], data[keep, column] + 2.2 * (5 - k), linewidth=0.7)
        ax.text(stop_ns + 0.1, 2.2 * (5 - k) + 0.6, f"out{k}", fontsize=7, va="center")
    ax.set_xlabel("time (ns)")
    ax.set_yticks([])
    ax.set_xlim(0, stop_ns + 0.9)
    ax.set_title(f"outputs from enable, code 4, {corner}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    print(f"plots: wrote {out}")


def model_curve(white_dbc, flicker_dbc, offsets):
    """The model's phase noise against offset: white part at 20 dB and flicker at 30 dB a decade."""
    ratio = offsets / 1e6
    return 10 * np.log10(10 ** (white_dbc / 10) / ratio ** 2 + 10 ** (flicker_dbc / 10) / ratio ** 3)


def phase_noise(spec, out):
    """The model's curve at each corner, with the pnoise estimate at 1 MHz."""
    offsets = np.logspace(5, 7, 41)
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=110)
    for corner in CORNERS:
        model = printed(spec / "model" / corner / "command.log")
        estimate = printed(spec / "pnoise" / corner / "command.log")["l1m_dbc"]
        curve = model_curve(model["leeson_white_l1m_dbc"], model["leeson_flicker_l1m_dbc"], offsets)
        line, = ax.semilogx(offsets, curve, label=f"{corner} model")
        ax.semilogx([1e6], [estimate], marker="o", color=line.get_color(), linestyle="none")
    ax.axhline(-102, color="grey", linewidth=0.8, linestyle="--")
    ax.text(1.1e5, -102.5, "row: -102 at 1 MHz", fontsize=7, color="grey", va="top")
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("phase noise (dBc/Hz)")
    ax.set_title("lines: model, Leeson form with the tails' flicker; dots: ISF estimate", fontsize=8)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    print(f"plots: wrote {out}")


# where each row's figure comes from; every other row is the whole circuit's transistors, with
# the core from its extraction and every other block from its schematic
SOURCE = {
    "model_agreement": "model against the extracted core",
    "decoder_bench": "decoder SystemVerilog in Icarus, no process corner",
    "decoder_reset": "decoder SystemVerilog in Icarus, no process corner",
    "decoder_slack_slow": "routed decoder in OpenROAD, at its slow Liberty corner",
    "decoder_slack_fast": "routed decoder in OpenROAD, at its fast Liberty corner",
    "decoder_route": "routed decoder in OpenROAD",
    "decoder_truth": "decoder transistor netlist",
    "decoder_terminal_voltage": "decoder transistor netlist with its bank loads",
    "core_spacing": "extracted core alone, core bench",
}
CIRCUIT = "extracted core, other blocks schematic"

# rows whose bench runs at one code and split only, and what the figure is there
SETTING = {
    "spacing_loaded": "code 4, s = 1",
    "spacing_loaded_stretch": "code 4, s = 1",
    "spacing_mismatch": "sigma of the out1-to-out2 spacing, 30 samples, code 4, s = 1",
    "phase_noise": "code 4, s = 1",
    "phase_noise_stretch": "code 4, s = 1",
}

# figures that the phase-noise estimate does not resolve; the datasheet gives the reason
UNRESOLVED = {("phase_noise", "ff_cold")}


def table(spec, limits, own=None):
    """Every row of the specification, and of the project's own configuration if given, with
    its figure at each corner and where it comes from, as a Markdown table."""
    rows = tomllib.loads(Path(limits).read_text())["spec"]
    if own is not None:
        rows += tomllib.loads(Path(own).read_text()).get("spec", [])
    found = {}
    with open(spec / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",")
            found.setdefault(record["row"], {})[corner] = f"{float(record['value']):.4g}"
    lines = ["| row | what it judges | limit | unit | " + " | ".join(CORNERS) + " | from |",
             "|---|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows:
        bound = f"at most {row['max']}" if "max" in row else f"at least {row['min']}"
        if row.get("stretch"):
            bound += " (stretch)"
        values = found.get(row["name"], {})
        cells = [values.get(corner, "") for corner in CORNERS]
        cells = [f"{cell} (unresolved)" if cell and (row["name"], corner) in UNRESOLVED else cell
                 for cell, corner in zip(cells, CORNERS)]
        source = SOURCE.get(row["name"], CIRCUIT)
        if row["name"] in SETTING:
            source += f"; {SETTING[row['name']]}"
        lines.append(f"| {row['name']} | {row.get('about', '')} | {bound} | {row['unit']} | "
                     + " | ".join(cells)
                     + f" | {source} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/lagrim/spec",
                        help="the spec folder of a signoff run of signoff/lagrim.toml")
    parser.add_argument("--core", default="build/signoff/lagrim_core/spec",
                        help="the spec folder of a signoff run of signoff/lagrim_core.toml")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--table", action="store_true",
                        help="print the rows at each corner as a Markdown table and stop")
    args = parser.parse_args(argv)
    spec = Path(args.spec)
    out = Path(args.out)
    if not spec.is_dir():
        sys.exit(f"plots: no sign-off run at {spec}")
    if args.table:
        print(table(spec, "signoff/lagrim.limits.toml", "signoff/lagrim.toml"))
        print()
        print(table(Path(args.core), "signoff/lagrim_core.toml"))
        return
    tuning(spec, out / "frequency_code.png")
    startup(spec, out / "startup.png")
    phase_noise(spec, out / "phase_noise.png")


if __name__ == "__main__":
    main()
