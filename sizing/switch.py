#!/usr/bin/env python3

import sys

import spice

LENGTHS_UM = [0.13, 0.5]
VDS_ON_V = 0.05
VDS_OFF_V = 0.5

COLUMNS = ["device", "l_um", "vgs_on_v", "vds_on_v", "ron_ohm_um", "vds_off_v", "ioff_a_per_um"]


# SWEEP
# On resistance at full gate drive and off current at VGS = 0, a micron of width each. The
# NMOS switches to ground and the PMOS to the vref rail, as in the reset switches and plate
# drivers. Voltages are signed, from gate and drain to source.

def switch_deck(corner, data_file):
    vdd, vref = spice.CORNERS[corner]["vdd"], spice.CORNERS[corner]["vref"]
    lines = [f"switch sweep at {corner}"] + spice.model_lines(corner)
    lines += ["", "vgate gvdd 0 {vdd}", "vref sref 0 {vref}"]
    currents = []
    for index, length in enumerate(LENGTHS_UM):
        lines += [
            "",
            spice.mos(f"non{index}", "nmos", f"dnon{index}", "gvdd", "0", "0", 1.0, length),
            f"vnon{index} dnon{index} 0 {VDS_ON_V:g}",
            spice.mos(f"noff{index}", "nmos", f"dnoff{index}", "0", "0", "0", 1.0, length),
            f"vnoff{index} dnoff{index} 0 {VDS_OFF_V:g}",
            spice.mos(f"pon{index}", "pmos", f"dpon{index}", "0", "sref", "sref", 1.0, length),
            f"vpon{index} dpon{index} 0 {vref - VDS_ON_V:g}",
            spice.mos(f"poff{index}", "pmos", f"dpoff{index}", "sref", "sref", "sref", 1.0, length),
            f"vpoff{index} dpoff{index} 0 {vref - VDS_OFF_V:g}",
        ]
        currents += [f"i(v{device}{index})" for device in ("non", "noff", "pon", "poff")]
    lines += ["", ".control", "op"] + spice.write_data_lines(data_file, currents) + [".endc", ".end", ""]
    return "\n".join(lines), currents


def sweep(simulator, corner):
    vdd, vref = spice.CORNERS[corner]["vdd"], spice.CORNERS[corner]["vref"]
    name = f"switch_{corner}"
    deck, currents = switch_deck(corner, f"{name}.dat")
    simulator.run(name, deck)
    point = simulator.data(name, currents)[0]
    rows = []
    for index, length in enumerate(LENGTHS_UM):
        non, noff, pon, poff = (abs(point[f"i(v{device}{index})"]) for device in ("non", "noff", "pon", "poff"))
        if min(non, pon) <= 0:
            raise spice.SizingError(f"no on current at {corner}, l={length}")
        rows.append(["nmos", length, vdd, VDS_ON_V, VDS_ON_V / non, VDS_OFF_V, noff])
        rows.append(["pmos_vref", length, -vref, -VDS_ON_V, VDS_ON_V / pon, -VDS_OFF_V, poff])
    return [(name, COLUMNS, rows)]


if __name__ == "__main__":
    sys.exit(spice.main("switch.py", "on resistance and off current of sg13_lv switches", sweep))
