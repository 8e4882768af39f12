"""Split sweep table and plot"""

import argparse
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?\d+)?)\s*$")
SETTINGS = (0, 1, 2, 3)


def say(message):
    print(f"sweep: {message}", file=sys.stderr, flush=True)


def figures(folder, bench, split):
    """The name = value lines a bench printed at one split setting, or an empty dict."""
    pattern = os.path.join(folder, "spec", bench, f"tt*split_{split}.0", "command.log")
    logs = glob.glob(pattern)
    if len(logs) != 1:
        say(f"{pattern}: {len(logs)} logs")
        return {}
    found = {}
    for line in open(logs[0]).read().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def cell(values, name, digits):
    return f"{values[name]:.{digits}f}" if name in values else "none"


def main():
    parser = argparse.ArgumentParser(description="Table and plot of the split sweep.")
    parser.add_argument("ring", help="signoff sim output folder of the runs with the ring")
    parser.add_argument("ground", help="the same with Cc to ground in place of the ring")
    parser.add_argument("png", help="plot to write")
    arguments = parser.parse_args()

    # gather each variant's figures
    rows = {}
    for label, folder in (("ring", arguments.ring), ("Cc to ground", arguments.ground)):
        for split in SETTINGS:
            model = figures(folder, "model", split)
            noise = figures(folder, "pnoise", split)
            rows[label, split] = {**model, **noise}
    say(f"read {sum(1 for values in rows.values() if values)} of {len(rows)} settings")

    # print the table
    print("sweep tt: both curves on the schematic core, because the extracted core holds the ring "
          "inside its flat netlist and cannot have it moved; 50 fF on t1p for the spacing")
    print("| coupling | s[1:0] | share % | spacing, transistors (deg) | spacing, model (deg) "
          "| phase noise, transistors (dBc/Hz) | phase noise, Leeson (dBc/Hz) | f (GHz) |")
    print("|---|---|---|---|---|---|---|---|")
    for (label, split), values in rows.items():
        print(f"| {label} | {split} | {cell(values, 'coupling_share_pct', 1)} "
              f"| {cell(values, 'spacing_sim_deg', 2)} | {cell(values, 'spacing_model_deg', 2)} "
              f"| {cell(values, 'l1m_dbc', 1)} | {cell(values, 'leeson_l1m_dbc', 1)} "
              f"| {cell(values, 'f_sim_ghz', 4)} |")

    # plot both curves against the coupling share
    figure, (spacing, noise) = plt.subplots(1, 2, figsize=(8, 3.2))
    for label, colour in (("ring", "tab:blue"), ("Cc to ground", "tab:red")):
        values = [rows[label, split] for split in SETTINGS]
        share = [row.get("coupling_share_pct", split) for row, split in zip(values, SETTINGS)]
        for name, style, source in (("spacing_sim_deg", "o-", "transistors"),
                                    ("spacing_model_deg", "x--", "model")):
            spacing.plot(share, [row.get(name, float("nan")) for row in values], style,
                         color=colour, label=f"{label}, {source}")
        for name, style, source in (("l1m_dbc", "o-", "transistors (ISF)"),
                                    ("leeson_l1m_dbc", "x--", "model (Leeson)")):
            noise.plot(share, [row.get(name, float("nan")) for row in values], style,
                       color=colour, label=f"{label}, {source}")
    spacing.set_xlabel("coupling share (%)")
    spacing.set_ylabel("spacing error, 50 fF on t1p (deg)")
    noise.set_xlabel("coupling share (%)")
    noise.set_ylabel("phase noise at 1 MHz (dBc/Hz)")
    spacing.legend(fontsize=6)
    noise.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=110)
    say(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
