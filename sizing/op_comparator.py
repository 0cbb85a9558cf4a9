#!/usr/bin/env python3

import sys

import spice

# Comparator preamplifier, as in cells/comparator.sp
PAIR_W_UM, PAIR_L_UM, PAIR_FINGERS = 32.0, 0.25, 8
TAIL_W_UM, TAIL_L_UM = 2.0, 1.0

COMMON_MODE_V = (0.30, 0.65)
STEP_V = 0.01
DRAIN_V = 0.0

COLUMNS = ["vcm_v", "vdrain_v", "vtail_v", "tail_drop_v", "vsg_v", "itail_a", "ids_a_per_um", "gm_over_id_per_v"]


# SWEEP
# Both inputs at the common mode and the tail switch on (clkb low). The drains are held at the
# reset level, where each integration starts.

def op_deck(corner, data_file):
    lines = [f"comparator input pair and tail at {corner}"] + spice.model_lines(corner)
    lines += ["",
              "vvdd vdd 0 {vdd}",
              "vcm cm 0 0",
              spice.mos("tail", "pmos", "tail", "0", "vdd", "vdd", TAIL_W_UM, TAIL_L_UM),
              spice.mos("inp", "pmos", "dip", "cm", "tail", "tail", PAIR_W_UM, PAIR_L_UM, fingers=PAIR_FINGERS),
              spice.mos("inn", "pmos", "din", "cm", "tail", "tail", PAIR_W_UM, PAIR_L_UM, fingers=PAIR_FINGERS),
              f"vdip dip 0 {DRAIN_V:g}",
              f"vdin din 0 {DRAIN_V:g}"]
    vectors = ["v(tail)", "i(vvdd)", "i(vdip)", spice.probe("inp", "pmos", "ids"), spice.probe("inp", "pmos", "gm")]
    low, high = COMMON_MODE_V
    lines += ["", ".control", "save " + " ".join(vectors),
              f"dc vcm {low:g} {high + STEP_V / 2:g} {STEP_V:g}"]
    lines += spice.write_data_lines(data_file, vectors)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), vectors


def sweep(simulator, corner):
    vdd = spice.CORNERS[corner]["vdd"]
    name = f"op_comparator_{corner}"
    deck, vectors = op_deck(corner, f"{name}.dat")
    simulator.run(name, deck)
    low, high = COMMON_MODE_V
    points = int(round((high - low) / STEP_V)) + 1
    data = simulator.data(name, vectors, min_rows=points)
    if len(data) != points:
        raise spice.SizingError(f"{name}: {len(data)} common-mode points, expected {points}")

    rows = []
    for point in data:
        vcm, vtail = round(point["scale"], 4), point["v(tail)"]
        current = abs(point["i(vdip)"])
        if current <= 0:
            raise spice.SizingError(f"{name}: no pair current at {vcm} V")
        gm_over_id = abs(point[spice.probe("inp", "pmos", "gm")] / point[spice.probe("inp", "pmos", "ids")])
        rows.append([vcm, DRAIN_V, vtail, vdd - vtail, vtail - vcm, abs(point["i(vvdd)"]),
                     current / PAIR_W_UM, gm_over_id])
    return [(name, COLUMNS, rows)]


if __name__ == "__main__":
    sys.exit(spice.main("op_comparator.py", "operating point of the comparator's input pair and tail", sweep))
