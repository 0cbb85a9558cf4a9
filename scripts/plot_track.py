#!/usr/bin/env python3
"""Plots a converter run: the code with its balance codes, the comparator's decisions and the pads."""

import argparse
import sys
from pathlib import Path

import conversion_report

START = 0.5e-6


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder with conversions.dat and run.log")
    parser.add_argument("--deck", default="benches/track.sp")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--title", default="Tracking sequence")
    parser.add_argument("--out", required=True, help="PNG file to write")
    args = parser.parse_args(argv)
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plot
    except ImportError:
        print("plot_track: matplotlib is not installed (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1
    try:
        folder = Path(args.folder)
        table = conversion_report.read_table(folder / "conversions.dat", [*conversion_report.WAVES, "pad1", "pad2"])
        meters = conversion_report.read_meters((folder / "run.log").read_text(errors="replace"))
        sensors = conversion_report.read_sensors(args.deck)
        records = conversion_report.conversions(table, args.vdd)
    except conversion_report.BenchError as problem:
        print(f"plot_track: {problem}", file=sys.stderr)
        return 1

    # DECISIONS
    # Every decision steps the counter by one LSB, so each code step marks one decision and its sign.
    # The logic is unknown until reset ends, so the plot starts after it.
    half = args.vdd / 2
    first = next(index for index, time in enumerate(table["time"]) if time >= START)
    table = {name: values[first:] for name, values in table.items()}
    times = [time * 1e6 for time in table["time"]]
    codes = [conversion_report.code_of_bits([table[name][index] > half for name in conversion_report.CODE_BITS])
             for index in range(len(times))]
    ups = [(times[k], codes[k]) for k in range(1, len(codes)) if codes[k] > codes[k - 1]]
    downs = [(times[k], codes[k]) for k in range(1, len(codes)) if codes[k] < codes[k - 1]]

    figure, (upper, middle, lower) = plot.subplots(3, 1, figsize=(7.5, 6.0), sharex=True, height_ratios=[3, 2, 1])
    upper.plot(times, codes, color="tab:blue", linewidth=0.8, label="code")
    for record in records:
        balance = conversion_report.balance_code(*sensors(record["scan"]), meters, record["coarse"])
        upper.hlines(balance, record["start"] * 1e6, record["stop"] * 1e6, color="tab:orange", linewidth=1.2,
                     label="balance code" if record["scan"] == 1 else None)
    if ups:
        upper.plot(*zip(*ups), "^", color="tab:green", markersize=2.5, label="decision: pad 1 low, up")
    if downs:
        upper.plot(*zip(*downs), "v", color="tab:red", markersize=2.5, label="decision: pad 1 high, down")
    upper.set_ylim(min(codes) - 8, max(codes) + 8)
    upper.set_ylabel("code n = 32 coarse + fine")
    upper.legend(loc="lower right", fontsize=7)
    upper.grid(alpha=0.3)

    middle.plot(times, [value * 1e3 for value in table["pad1"]], color="tab:blue", linewidth=0.6, label="pad1")
    middle.plot(times, [value * 1e3 for value in table["pad2"]], color="tab:purple", linewidth=0.6, label="pad2")
    middle.set_ylabel("pad (mV)")
    middle.legend(loc="upper right", fontsize=7)
    middle.grid(alpha=0.3)

    lower.plot(times, [value / args.vdd for value in table["scan"]], color="gray", linewidth=0.8, label="scan")
    lower.plot(times, [value / args.vdd for value in table["xdut.pull"]], color="tab:green", linewidth=0.8, label="pull")
    lower.set_xlabel("time (us)")
    lower.set_yticks([0, 1])
    lower.legend(loc="upper right", fontsize=7)
    figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
