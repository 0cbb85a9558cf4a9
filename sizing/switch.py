#!/usr/bin/env python3

import argparse
import sys
from pathlib import Path

import gmid

LENGTHS_UM = [0.13, 0.5]
VREF = {"tt": 1.0, "ss_cold": 0.95, "ff_hot": 1.05}
VDS_ON = 0.05
VDS_OFF = 0.5


# SWEEP
# On resistance at full drive and off current at VGS = 0, a micron of width. The PMOS sits on
# the vref rail as in the plate drivers; its off current is also taken with the gate at vdd,
# which is how a driver idles.

def switch_deck(corner, data_file):
    vdd, vref = gmid.CORNERS[corner]["vdd"], VREF[corner]
    lines = [f"switch sweep at {corner}"] + gmid.model_lines(corner)
    probes = []
    for index, length in enumerate(LENGTHS_UM):
        lines += [
            gmid.mos(f"non{index}", "nmos", f"dnon{index}", "gvdd", "0", "0", 1.0, length),
            f"vnon{index} dnon{index} 0 {VDS_ON}",
            gmid.mos(f"noff{index}", "nmos", f"dnoff{index}", "0", "0", "0", 1.0, length),
            f"vnoff{index} dnoff{index} 0 {VDS_OFF}",
            gmid.mos(f"pon{index}", "pmos", f"dpon{index}", "0", "sref", "sref", 1.0, length),
            f"vpon{index} dpon{index} 0 {vref - VDS_ON}",
            gmid.mos(f"poff{index}", "pmos", f"dpoff{index}", "sref", "sref", "sref", 1.0, length),
            f"vpoff{index} dpoff{index} 0 {vref - VDS_OFF}",
            gmid.mos(f"prev{index}", "pmos", f"dprev{index}", "gvdd", "sref", "sref", 1.0, length),
            f"vprev{index} dprev{index} 0 0",
        ]
        probes += [f"i(vnon{index})", f"i(vnoff{index})", f"i(vpon{index})", f"i(vpoff{index})", f"i(vprev{index})"]
    lines += [f"vgate gvdd 0 {vdd}", f"vref sref 0 {vref}", ".control", "op",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"wrdata {data_file} " + " ".join(probes), ".endc", ".end", ""]
    return "\n".join(lines), probes


def main():
    parser = argparse.ArgumentParser(description="on resistance and off current of sg13_lv switches")
    parser.add_argument("--out", default="build", help="folder of the tables (default build)")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    folder = out / "sizing"
    try:
        paths = gmid.kit_paths()
        program = gmid.find_ngspice()
        gmid.prepare_run_folder(folder, paths)
        for corner in gmid.CORNERS:
            data_file = f"switch_{corner}.dat"
            (folder / data_file).unlink(missing_ok=True)
            deck, probes = switch_deck(corner, data_file)
            gmid.run_ngspice(program, folder, f"switch_{corner}.sp", deck)
            _, rows = gmid.read_table(folder / data_file, 1 + len(probes), min_rows=1)
            values = rows[0][1:]
            table = []
            for index, length in enumerate(LENGTHS_UM):
                non, noff, pon, poff, prev = (abs(value) for value in values[5 * index:5 * index + 5])
                if min(non, pon) <= 0:
                    raise gmid.SizingError(f"no on current at {corner}, l={length}")
                table.append(["nmos", length, VDS_ON / non, noff])
                table.append(["pmos_vref", length, VDS_ON / pon, poff])
                table.append(["pmos_vref_gate_vdd", length, float("nan"), prev])
            path = out / f"switch_{corner}.csv"
            gmid.write_csv(path, ["device", "l_um", "ron_ohm_um", "ioff_a_per_um"], table)
            print(f"wrote {path}")
    except gmid.SizingError as problem:
        print(f"switch: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
