#!/usr/bin/env python3

import argparse
import os
import sys
from pathlib import Path

import spice
from spice import SizingError

# LIBERTY CORNERS
# The two corners at which the flow times the gated logic, with the wiring and passives typical.
CORNERS = {
    "slow": {"mos": "mos_ss", "vdd": 1.08, "temp": 125.0},
    "fast": {"mos": "mos_ff", "vdd": 1.32, "temp": -40.0},
}
DROOPS_MV = [0.0, 30.0, 60.0, 90.0]
COLUMNS = ["corner", "vdd_v", "droop_mv", "delay_s", "ratio"]

# A path of the kit's cells, each loading the next: the gates that most of the logic is made of.
CHAIN = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_o21ai_1", "sg13g2_a21oi_1", "sg13g2_inv_1"]
# Side inputs at the level that lets the path switch
SIDE = {"sg13g2_nand2_1": ["rail"], "sg13g2_nor2_1": ["0"], "sg13g2_o21ai_1": ["0", "rail"],
        "sg13g2_a21oi_1": ["rail", "0"]}
STAGE_NS = 2.0


def cell_library():
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "") / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not root or not path.is_file():
        raise SizingError(f"the kit's cell netlist is not at {path}")
    return path


def chain_deck(corner, droop_mv, data_file):
    settings = CORNERS[corner]
    rail = settings["vdd"] - droop_mv / 1000
    lines = [f"kit cell path at the {corner} Liberty corner, {droop_mv:g} mV below its supply",
             f".lib cornerMOSlv.lib {settings['mos']}", ".lib cornerCAP.lib cap_typ", ".lib cornerRES.lib res_typ",
             f".temp {settings['temp']:g}", f'.include "{cell_library()}"', "",
             f"vrail rail 0 {rail:g}",
             f"vin n0 0 pulse(0 {rail:g} 1n 50p 50p 20n 40n)"]
    for index, cell in enumerate(CHAIN):
        pins = [f"n{index}"] + SIDE.get(cell, [])
        lines.append(f"x{index} n{index + 1} {' '.join(pins)} rail 0 {cell}")
    lines += [f"cload n{len(CHAIN)} 0 2f", "",
              ".control", "tran 5p 40n",
              f"meas tran rise trig v(n0) val={rail / 2:g} rise=1 targ v(n{len(CHAIN)}) val={rail / 2:g} cross=1",
              f"meas tran fall trig v(n0) val={rail / 2:g} fall=1 targ v(n{len(CHAIN)}) val={rail / 2:g} cross=2",
              "let mean = (rise + fall) / 2"]
    lines += spice.write_data_lines(data_file, ["mean"]) + [".endc", ".end", ""]
    return "\n".join(lines)


def sweep(simulator, corner):
    rows = []
    nominal = None
    for droop in DROOPS_MV:
        name = f"droop_{corner}_{droop:g}"
        simulator.run(name, chain_deck(corner, droop, f"{name}.dat"))
        delay = simulator.data(name, ["mean"])[0]["mean"]
        if not 0 < delay < len(CHAIN) * STAGE_NS * 1e-9:
            raise SizingError(f"{name}: a path delay of {delay:g} s is not a path delay")
        nominal = nominal or delay
        rows.append([corner, CORNERS[corner]["vdd"], droop, delay, delay / nominal])
    return rows


def main():
    parser = argparse.ArgumentParser(description="delay of a kit cell path against a droop of its rail")
    parser.add_argument("--out", default="build", help="folder of the table (default build)")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    try:
        out.mkdir(parents=True, exist_ok=True)
        simulator = spice.Simulator(out / "sizing")
        rows = [row for corner in CORNERS for row in sweep(simulator, corner)]
        spice.write_csv(out / "droop.csv", COLUMNS, rows)
    except SizingError as error:
        print(f"droop.py: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"{row[0]:5s} {row[1]:.2f} V, {row[2]:3.0f} mV below: {row[3] * 1e12:7.1f} ps, ratio {row[4]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
