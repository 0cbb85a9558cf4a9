#!/usr/bin/env python3

import sys

import spice

TOTAL_W_UM = 32.0
L_UM = 0.25
FINGERS = [1, 2, 4, 8, 16, 32, 64]
GATE_V = 0.65

COLUMNS = ["finger_w_um", "fingers", "l_um", "vsg_v", "vsd_v", "ids_a_per_um"]


# SWEEP
# The comparator's input device cut into more and more fingers at a fixed total width. The gate
# sits at the top of the input common mode, where the pair has the least drive, and the drain at
# the reset level. The tail switch is left out, so the source sits on vdd.

def width_deck(corner, data_file):
    lines = [f"current against finger width at {corner}"] + spice.model_lines(corner)
    lines += ["", "vvdd vdd 0 {vdd}", f"vgate gate 0 {GATE_V:g}", ""]
    currents = []
    for fingers in FINGERS:
        lines += [spice.mos(f"f{fingers}", "pmos", f"d{fingers}", "gate", "vdd", "vdd", TOTAL_W_UM, L_UM,
                             fingers=fingers),
                  f"vd{fingers} d{fingers} 0 0"]
        currents.append(f"i(vd{fingers})")
    lines += ["", ".control", "op"] + spice.write_data_lines(data_file, currents) + [".endc", ".end", ""]
    return "\n".join(lines), currents


def sweep(simulator, corner):
    vdd = spice.CORNERS[corner]["vdd"]
    name = f"width_{corner}"
    deck, currents = width_deck(corner, f"{name}.dat")
    simulator.run(name, deck)
    point = simulator.data(name, currents)[0]
    rows = []
    for fingers in FINGERS:
        current = abs(point[f"i(vd{fingers})"])
        rows.append([TOTAL_W_UM / fingers, fingers, L_UM, round(vdd - GATE_V, 4), vdd, current / TOTAL_W_UM])
    return [(name, COLUMNS, rows)]


if __name__ == "__main__":
    sys.exit(spice.main("width.py", "current a micron of a PMOS against finger width", sweep))
