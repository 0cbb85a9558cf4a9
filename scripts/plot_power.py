#!/usr/bin/env python3
"""Plots the average power's breakdown from the power bench's printed figures."""

import argparse
import re
import sys
from pathlib import Path

NAMES = ["conversion_nw", "sleep_nw", "header_off_nw", "recharge_nw", "logic_rail_nw", "logic_leakage_nw",
         "logic_switching_nw", "average_nw"]


def figures(path, names=NAMES):
    """Each named figure from a log's lines 'name = value', each printed exactly once."""
    text = Path(path).read_text(errors="replace")
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name} = ([-+0-9.eE]+)\s*$", text)
        if len(values) != 1:
            raise ValueError(f"{path} prints {len(values)} lines '{name} = N', not one")
        found[name] = float(values[0])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="the power bench's command.log at tt")
    parser.add_argument("--title", default="Average power at 38 Hz, tt")
    parser.add_argument("--out", required=True, help="PNG file to write")
    args = parser.parse_args(argv)
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plot
    except ImportError:
        print("plot_power: matplotlib is not installed (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1
    try:
        found = figures(args.log)
    except (OSError, ValueError) as error:
        print(f"plot_power: {error}", file=sys.stderr)
        return 1
    parts = [("conversion", found["conversion_nw"]),
             ("always-on sleep", found["sleep_nw"]),
             ("header off", found["header_off_nw"]),
             ("rail recharge", found["recharge_nw"]),
             ("logic nets' recharge", found["logic_rail_nw"]),
             ("logic leakage while on", found["logic_leakage_nw"]),
             ("logic switching", found["logic_switching_nw"])]
    total = sum(value for _, value in parts)
    if abs(total - found["average_nw"]) > 0.01:
        print(f"plot_power: the parts sum to {total:.3f} nW, the bench printed {found['average_nw']:.3f} nW",
              file=sys.stderr)
        return 1
    figure, axis = plot.subplots(figsize=(6, 3.2))
    left = 0.0
    colours = ["tab:blue", "tab:cyan", "tab:purple", "tab:green", "tab:olive", "tab:red", "tab:orange"]
    for (label, value), colour in zip(parts, colours):
        axis.barh([0.5], [value], height=0.5, left=left, color=colour, label=f"{label} {value:.2f} nW")
        left += value
    axis.axvline(45, color="black", linestyle="--", linewidth=1)
    axis.axvline(25, color="grey", linestyle=":", linewidth=1)
    axis.text(45, 0.8, " 45 nW limit", fontsize=8, va="bottom")
    axis.text(25, 0.8, " 25 nW stretch", fontsize=8, va="bottom", color="grey")
    axis.set_yticks([])
    axis.set_ylim(-1.6, 1.0)
    axis.set_xlim(0, 48)
    axis.set_xlabel("nW")
    axis.legend(fontsize=8, loc="lower left", ncol=2, frameon=False)
    axis.set_title(f"{args.title}: {found['average_nw']:.2f} nW", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
