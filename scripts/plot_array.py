#!/usr/bin/env python3
# Generates doc/cdac_fine.png from the placement that layout/cdac_fine.py draws.
"""Plots the fine CDAC array: each unit coloured by its side and bit, the dummies grey."""

import argparse
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def layout_script():
    spec = importlib.util.spec_from_file_location("cdac_fine", ROOT / "layout" / "cdac_fine.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=ROOT / "doc" / "cdac_fine.png", type=Path)
    args = parser.parse_args(argv)
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plot
        from matplotlib.patches import Patch, Rectangle
    except ImportError:
        print("plot_array: matplotlib is not installed (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1
    try:
        layout = layout_script()
    except ImportError as error:
        print(f"plot_array: {error} (python3 -m pip install gdstk)", file=sys.stderr)
        return 1

    # UNITS
    shades = {1: plot.get_cmap("Blues"), 2: plot.get_cmap("Oranges")}
    unit, pitch_x, pitch_y = layout.UNIT / 1000, layout.PITCH_X / 1000, layout.PITCH_Y / 1000
    figure, axes = plot.subplots(figsize=(8, 5.4))
    for (row, column), (side, bit) in layout.placement().items():
        x, y = column * pitch_x + layout.MIM_X / 1000, row * pitch_y + layout.MIM_Y / 1000
        colour = shades[side](0.3 + 0.12 * bit) if side else "0.8"
        axes.add_patch(Rectangle((x, y), unit, unit, facecolor=colour, edgecolor="0.3", linewidth=0.5))
        if side:
            axes.text(x + unit / 2, y + unit / 2, str(bit), ha="center", va="center", fontsize=7,
                      color="white" if bit >= 3 else "black")

    width, height = layout.COLUMNS * pitch_x, layout.ROWS * pitch_y
    axes.set_xlim(0, width)
    axes.set_ylim(0, height)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"cdac_fine, {width:.2f} um x {height:.2f} um: MIM units by bit")
    axes.legend(handles=[Patch(facecolor=shades[1](0.66), label="side 1 (top1, f1_k)"),
                         Patch(facecolor=shades[2](0.66), label="side 2 (top2, f2_k)"),
                         Patch(facecolor="0.8", label="dummy (vss)")],
                loc="upper center", bbox_to_anchor=(0.5, -0.12), ncol=3, frameon=False)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=100)
    print(f"plot_array: {args.out} ({args.out.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
