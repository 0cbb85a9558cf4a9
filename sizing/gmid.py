#!/usr/bin/env python3

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

# CORNERS
CORNERS = {
    "tt": {"mos": "mos_tt", "cap": "cap_typ", "vdd": 1.2, "temp": 27.0},
    "ss_cold": {"mos": "mos_ss", "cap": "cap_wcs", "vdd": 1.08, "temp": -40.0},
    "ff_hot": {"mos": "mos_ff", "cap": "cap_bcs", "vdd": 1.32, "temp": 85.0},
}

LENGTHS_UM = [0.13, 0.25, 0.5, 1.0, 2.0]
WIDTH_UM = 1.0
VGS_STEP = 0.01
DEVICES = ("nmos", "pmos")
QUANTITIES = ("ids", "gm", "cgg", "cgsol", "cgdol")

OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SizingError(Exception):
    pass


# KIT AND SIMULATOR

def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    ngspice_dir = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    paths = {"spiceinit": ngspice_dir / ".spiceinit", "models": ngspice_dir / "models"}
    needed = [paths["spiceinit"]]
    needed += [paths["models"] / name for name in ("cornerMOSlv.lib", "cornerCAP.lib",
                                                   "sg13g2_moslv_mod.lib", "capacitors_mod.lib")]
    needed += [ngspice_dir / "osdi" / name for name in OSDI_FILES]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise SizingError("kit files missing: " + ", ".join(missing))
    return paths


def find_ngspice():
    program = shutil.which("ngspice")
    if program is None:
        raise SizingError("ngspice not found on PATH")
    return program


def prepare_run_folder(folder, paths):
    folder.mkdir(parents=True, exist_ok=True)
    text = paths["spiceinit"].read_text()
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")


def run_ngspice(program, folder, deck_name, deck_text, timeout=300):
    """Runs one deck in batch mode from its folder and returns the log."""
    deck = folder / deck_name
    deck.write_text(deck_text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([program, "-b", deck_name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SizingError(f"ngspice did not finish {deck} within {timeout} s")
    log = result.stdout + result.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    fatal = [line for line in log.splitlines()
             if line.lower().startswith(("error", "fatal")) or "could not find" in line.lower()]
    if result.returncode != 0 or fatal:
        tail = "\n".join((fatal or log.splitlines())[-12:])
        raise SizingError(f"ngspice failed on {deck} (exit {result.returncode}):\n{tail}")
    return log


def read_table(path, columns, min_rows=1):
    """Reads a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise SizingError(f"ngspice wrote no {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 1 + min_rows or len(lines[0]) != columns:
        raise SizingError(f"{path} has {len(lines) - 1} rows of {len(lines[0]) if lines else 0} columns, "
                          f"expected at least {min_rows} rows of {columns}")
    header, rows = lines[0], []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SizingError(f"{path} line {number} is not numeric")
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise SizingError(f"{path} line {number} is garbled")
        rows.append(values)
    return header, rows


def model_lines(corner, with_capacitors=False):
    settings = CORNERS[corner]
    lines = [f".lib cornerMOSlv.lib {settings['mos']}"]
    if with_capacitors:
        lines.append(f".lib cornerCAP.lib {settings['cap']}")
    lines.append(f".temp {settings['temp']}")
    lines.append(f".param vdd={settings['vdd']}")
    return lines


def mos(name, kind, drain, gate, source, bulk, width_um, length_um, multiplier=1):
    """One kit MOS with the junction areas of the kit's own convention."""
    area = width_um * 0.34
    perimeter = 2 * (width_um + 0.34)
    return (f"X{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={width_um:g}u l={length_um:g}u ng=1 "
            f"m={multiplier} ad={area:.4g}p as={area:.4g}p pd={perimeter:.4g}u ps={perimeter:.4g}u")


# GM/ID SWEEP

def gmid_deck(corner, data_file):
    vdd = CORNERS[corner]["vdd"]
    lines = [f"gm/ID sweep at {corner}"]
    lines += model_lines(corner)
    lines += ["", "* NMOS source and bulk at ground, PMOS mirrored below ground",
              "vgs gn 0 0",
              "egp gp 0 gn 0 -1",
              "vdn dn 0 {vdd/2}",
              "vdp dp 0 {-vdd/2}"]
    probes = []
    for index, length in enumerate(LENGTHS_UM):
        lines.append(mos(f"n{index}", "nmos", "dn", "gn", "0", "0", WIDTH_UM, length))
        lines.append(mos(f"p{index}", "pmos", "dp", "gp", "0", "0", WIDTH_UM, length))
        for device in ("n", "p"):
            for quantity in QUANTITIES:
                probes.append(f"@n.x{device}{index}.nsg13_lv_{device}mos[{quantity}]")
    lines += ["", ".control",
              "save " + " ".join(probes),
              f"dc vgs 0 {vdd:g} {VGS_STEP:g}",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              f"wrdata {data_file} " + " ".join(probes),
              ".endc", ".end", ""]
    return "\n".join(lines), probes


def table_rows(header, rows, device):
    """Turns the probe columns into the CSV rows of one device type."""
    column = {name.lower(): index for index, name in enumerate(header)}
    output = []
    for index, length in enumerate(LENGTHS_UM):
        prefix = f"@n.x{device[0]}{index}.nsg13_lv_{device}["

        def value(row, quantity):
            key = prefix + quantity + "]"
            if key not in column:
                raise SizingError(f"probe {key} missing from the ngspice output")
            return row[column[key]]

        for row in rows:
            vgs = row[0]
            current = abs(value(row, "ids"))
            gm = abs(value(row, "gm"))
            cgg = abs(value(row, "cgg")) + abs(value(row, "cgsol")) + abs(value(row, "cgdol"))
            if current <= 0 or cgg <= 0:
                raise SizingError(f"zero current or gate capacitance for {device} l={length} at vgs={vgs}")
            output.append([length, round(vgs, 4), current / WIDTH_UM, gm / current, gm / (2 * math.pi * cgg)])
    return output


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def main():
    parser = argparse.ArgumentParser(description="gm/ID, current density and fT tables of the sg13_lv devices")
    parser.add_argument("--out", default="build", help="folder of the tables (default build)")
    arguments = parser.parse_args()

    out = Path(arguments.out)
    folder = out / "sizing"
    try:
        paths = kit_paths()
        program = find_ngspice()
        prepare_run_folder(folder, paths)
        for corner in CORNERS:
            data_file = f"gmid_{corner}.dat"
            (folder / data_file).unlink(missing_ok=True)
            deck, probes = gmid_deck(corner, data_file)
            run_ngspice(program, folder, f"gmid_{corner}.sp", deck)
            points = int(round(CORNERS[corner]["vdd"] / VGS_STEP)) + 1
            header, rows = read_table(folder / data_file, 1 + len(probes), min_rows=points)
            for device in DEVICES:
                target = out / f"gmid_{corner}_{device}.csv"
                write_csv(target, ["l_um", "vgs", "id_per_w", "gm_id", "ft_hz"], table_rows(header, rows, device))
                print(f"wrote {target}")
    except SizingError as error:
        print(f"gmid.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
