#!/usr/bin/env python3

import sys

import spice

LENGTHS_UM = [0.13, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0]
WIDTH_UM = 1.0

COLUMNS = ["device", "l_um", "vgs_v", "vds_v", "ioff_a_per_um"]


# CASES
# Gate, source and drain rails of each case, bulk on the source. The plate driver's PMOS idles
# with its source on vref and its gate at vdd, so it is reverse biased by vdd - vref.
CASES = {
    "nmos": ("nmos", "0", "0", "vdd"),
    "pmos": ("pmos", "vdd", "vdd", "0"),
    "pmos_vref_gate_vdd": ("pmos", "vdd", "vref", "0"),
}


def rails(corner):
    return {"0": 0.0, "vdd": spice.CORNERS[corner]["vdd"], "vref": spice.CORNERS[corner]["vref"]}


# SWEEP

def leakage_deck(corner, data_file):
    lines = [f"off current against length at {corner}"] + spice.model_lines(corner)
    lines += ["", "vvdd vdd 0 {vdd}", "vvref vref 0 {vref}", ""]
    currents = []
    for case, (kind, gate, source, drain) in CASES.items():
        for index, length in enumerate(LENGTHS_UM):
            name = f"{case}_{index}"
            lines += [spice.mos(name, kind, f"d_{name}", gate, source, source, WIDTH_UM, length),
                      f"vd_{name} d_{name} {drain} 0"]
            currents.append(f"i(vd_{name})")
    lines += ["", ".control", "op"] + spice.write_data_lines(data_file, currents) + [".endc", ".end", ""]
    return "\n".join(lines), currents


def sweep(simulator, corner):
    name = f"leakage_{corner}"
    deck, currents = leakage_deck(corner, f"{name}.dat")
    simulator.run(name, deck)
    point = simulator.data(name, currents)[0]
    voltage = rails(corner)
    rows = []
    for case, (kind, gate, source, drain) in CASES.items():
        for index, length in enumerate(LENGTHS_UM):
            current = abs(point[f"i(vd_{case}_{index})"])
            rows.append([case, length, round(voltage[gate] - voltage[source], 4),
                         round(voltage[drain] - voltage[source], 4), current / WIDTH_UM])
    return [(name, COLUMNS, rows)]


if __name__ == "__main__":
    sys.exit(spice.main("leakage.py", "off current of sg13_lv devices against channel length", sweep))
