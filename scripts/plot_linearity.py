#!/usr/bin/env python3
"""Plots DNL and INL against code, both sweep directions, from a linearity run's linearity.csv."""

import argparse
import csv
import math
import sys
from pathlib import Path

COLUMNS = ["code", "up_dnl_lsb", "down_dnl_lsb", "up_inl_lsb", "down_inl_lsb"]


def read_table(path):
    """Columns of the linearity bench's table, as floats; a missing column or a garbled value fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(name not in rows[0] for name in COLUMNS):
        raise ValueError(f"{path} lacks the columns {', '.join(COLUMNS)}")
    try:
        return {name: [float(row[name]) for row in rows] for name in COLUMNS}
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="linearity.csv of one corner and sample")
    parser.add_argument("--title", default="Linearity on the model")
    parser.add_argument("--out", required=True, help="PNG file to write")
    args = parser.parse_args(argv)
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plot
    except ImportError:
        print("plot_linearity: matplotlib is not installed (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1
    try:
        table = read_table(args.table)
    except ValueError as problem:
        print(f"plot_linearity: {problem}", file=sys.stderr)
        return 1

    figure, (upper, lower) = plot.subplots(2, 1, figsize=(7.5, 5.0), sharex=True)
    for direction, colour in (("up", "tab:blue"), ("down", "tab:red")):
        pairs = [(code, value) for code, value in zip(table["code"], table[f"{direction}_dnl_lsb"]) if not math.isnan(value)]
        upper.plot(*zip(*pairs), color=colour, linewidth=0.7, label=f"sweep {direction}")
        lower.plot(table["code"], table[f"{direction}_inl_lsb"], color=colour, linewidth=0.7, label=f"sweep {direction}")
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code n = 32 coarse + fine")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
        axis.legend(loc="upper right", fontsize=7)
    figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
