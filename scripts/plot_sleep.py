#!/usr/bin/env python3
"""Plots each always-on block's sleep current at several corners from sleep bench runs."""

import argparse
import sys

import plot_power

BLOCKS = ["pad_frontend", "cdac_driver", "comparator", "delay_settle", "delay_short", "logic_power", "keep",
          "input_buffers", "isolation"]
LABELS = {"input_buffers": "pin input buffers", "isolation": "isolation gates"}


def currents(path):
    """Each block's sleep current in nA from a sleep bench's run.log, and their sum."""
    printed = plot_power.figures(path, [f"sleep_{name}_na" for name in BLOCKS + ["blocks"]])
    found = {name: printed[f"sleep_{name}_na"] for name in BLOCKS + ["blocks"]}
    if any(found[name] <= 0 for name in BLOCKS):
        raise ValueError(f"{path}: a block's sleep current is not positive")
    total = sum(found[name] for name in BLOCKS)
    if abs(total - found["blocks"]) > 1e-3 * total:
        raise ValueError(f"{path}: the blocks sum to {total:.4g} nA, the bench printed {found['blocks']:.4g} nA")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="LABEL:run.log of the sleep bench at one corner")
    parser.add_argument("--title", default="Sleep current by block, vdd and vref")
    parser.add_argument("--out", required=True, help="PNG file to write")
    args = parser.parse_args(argv)
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plot
    except ImportError:
        print("plot_sleep: matplotlib is not installed (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1
    corners = []
    try:
        for run in args.runs:
            label, separator, path = run.partition(":")
            if not separator or not label or not path:
                raise ValueError(f"'{run}' is not LABEL:run.log")
            corners.append((label, currents(path)))
    except (OSError, ValueError) as error:
        print(f"plot_sleep: {error}", file=sys.stderr)
        return 1

    figure, axis = plot.subplots(figsize=(6.4, 4.2))
    height = 0.8 / len(corners)
    for index, (label, found) in enumerate(corners):
        rows = [position + (index - (len(corners) - 1) / 2) * height for position in range(len(BLOCKS))]
        axis.barh(rows, [found[name] for name in BLOCKS], height=height,
                  label=f"{label}: {found['blocks']:.3g} nA in all")
    axis.set_yticks(range(len(BLOCKS)))
    axis.set_yticklabels([LABELS.get(name, name) for name in BLOCKS], fontsize=8)
    axis.invert_yaxis()
    axis.set_xscale("log")
    axis.set_xlabel("sleep current, nA")
    axis.grid(axis="x", which="major", linewidth=0.5, alpha=0.5)
    axis.legend(fontsize=8, loc="upper center", bbox_to_anchor=(0.45, -0.2), ncol=3, frameon=False)
    axis.set_title(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
