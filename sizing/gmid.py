#!/usr/bin/env python3

import math
import sys

import spice

LENGTHS_UM = [0.13, 0.25, 0.5, 1.0, 2.0, 4.0]
WIDTH_UM = 1.0
VGS_STEP_V = 0.01
QUANTITIES = ("ids", "gm", "cgg", "cgsol", "cgdol")

# Column names of the gate and drain voltages. PMOS tables give them as magnitudes.
VOLTAGE_COLUMNS = {"nmos": ("vgs_v", "vds_v"), "pmos": ("vsg_v", "vsd_v")}


# SWEEP
# Source and bulk at ground, the drain at half the supply. The PMOS is mirrored below ground,
# so one source sweeps both devices.

def gmid_deck(corner, data_file):
    vds = spice.CORNERS[corner]["vdd"] / 2
    lines = [f"gm/ID sweep at {corner}"] + spice.model_lines(corner)
    lines += ["", "vgs gn 0 0", "egp gp 0 gn 0 -1", f"vdn dn 0 {vds:g}", f"vdp dp 0 {-vds:g}"]
    probes = []
    for index, length in enumerate(LENGTHS_UM):
        lines.append(spice.mos(f"n{index}", "nmos", "dn", "gn", "0", "0", WIDTH_UM, length))
        lines.append(spice.mos(f"p{index}", "pmos", "dp", "gp", "0", "0", WIDTH_UM, length))
        for device in ("n", "p"):
            probes += [spice.probe(f"{device}{index}", f"{device}mos", quantity) for quantity in QUANTITIES]
    lines += ["", ".control", "save " + " ".join(probes),
              f"dc vgs 0 {2 * vds:g} {VGS_STEP_V:g}"]
    lines += spice.write_data_lines(data_file, probes)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), probes, vds


def device_rows(data, device, vds):
    rows = []
    for index, length in enumerate(LENGTHS_UM):
        name = f"{device[0]}{index}"
        for point in data:
            current, gm, *capacitances = (abs(point[spice.probe(name, device, quantity)])
                                          for quantity in QUANTITIES)
            vgs = point["scale"]
            if current <= 0 or sum(capacitances) <= 0:
                raise spice.SizingError(f"zero current or gate capacitance for {device} l={length} at vgs={vgs}")
            rows.append([length, round(vgs, 4), vds, current / WIDTH_UM, gm / current,
                         gm / (2 * math.pi * sum(capacitances))])
    return rows


def sweep(simulator, corner):
    name = f"gmid_{corner}"
    deck, probes, vds = gmid_deck(corner, f"{name}.dat")
    simulator.run(name, deck)
    points = int(round(2 * vds / VGS_STEP_V)) + 1
    data = simulator.data(name, probes, min_rows=points)
    tables = []
    for device, (gate, drain) in VOLTAGE_COLUMNS.items():
        columns = ["l_um", gate, drain, "ids_a_per_um", "gm_over_id_per_v", "ft_hz"]
        tables.append((f"{name}_{device}", columns, device_rows(data, device, vds)))
    return tables


if __name__ == "__main__":
    sys.exit(spice.main("gmid.py", "gm/ID, current density and fT of the sg13_lv devices", sweep))
