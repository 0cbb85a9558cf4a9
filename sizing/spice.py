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
    "tt": {"mos": "mos_tt", "cap": "cap_typ", "res": "res_typ", "vdd": 1.2, "temp": 27.0, "vref": 1.0},
    "ss_cold": {"mos": "mos_ss", "cap": "cap_wcs", "res": "res_wcs", "vdd": 1.08, "temp": -40.0, "vref": 0.95},
    "ff_hot": {"mos": "mos_ff", "cap": "cap_bcs", "res": "res_bcs", "vdd": 1.32, "temp": 85.0, "vref": 1.05},
}

MODEL_FILES = ("cornerMOSlv.lib", "cornerCAP.lib", "cornerRES.lib",
               "sg13g2_moslv_mod.lib", "capacitors_mod.lib", "resistors_mod.lib")
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Drain or source diffusion length, the kit's z1
DIFFUSION_UM = 0.34


class SizingError(Exception):
    pass


# DECK TEXT

def model_lines(corner):
    settings = CORNERS[corner]
    return [f".lib cornerMOSlv.lib {settings['mos']}",
            f".lib cornerCAP.lib {settings['cap']}",
            f".lib cornerRES.lib {settings['res']}",
            f".temp {settings['temp']:g}",
            f".param vdd={settings['vdd']:g} vref={settings['vref']:g}"]


# Junctions are counted over the whole width, as in the cells, also for a device of several fingers.
def mos(name, kind, drain, gate, source, bulk, width_um, length_um, *, fingers=1, multiplier=1):
    area = width_um * DIFFUSION_UM
    perimeter = 2 * (width_um + DIFFUSION_UM)
    return (f"XM{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={width_um:g}u l={length_um:g}u "
            f"ng={fingers} m={multiplier} ad={area:.4g}p as={area:.4g}p pd={perimeter:.4g}u ps={perimeter:.4g}u")


def probe(name, kind, quantity):
    """Operating-point value of a device written by mos()."""
    return f"@n.xm{name}.nsg13_lv_{kind}[{quantity}]".lower()


def write_data_lines(data_file, vectors):
    return ["set wr_singlescale", "set wr_vecnames", "option numdgt=7",
            f"wrdata {data_file} " + " ".join(vectors)]


# SIMULATOR

def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    needed = [folder / ".spiceinit"]
    needed += [folder / "models" / name for name in MODEL_FILES]
    needed += [folder / "osdi" / name for name in OSDI_FILES]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise SizingError("kit files missing: " + ", ".join(missing))
    return folder


class Simulator:
    def __init__(self, folder):
        self.program = shutil.which("ngspice")
        if self.program is None:
            raise SizingError("ngspice not found on PATH")
        start_up = (kit_folder() / ".spiceinit").read_text()
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(start_up + "\nset num_threads=1\n")

    def run(self, name, deck, timeout=300):
        """Runs name.sp in batch mode from the run folder and returns the log."""
        (self.folder / f"{name}.dat").unlink(missing_ok=True)
        (self.folder / f"{name}.sp").write_text(deck)
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        try:
            result = subprocess.run([self.program, "-b", f"{name}.sp"], cwd=self.folder, env=environment,
                                    capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SizingError(f"ngspice did not finish {name}.sp within {timeout} s")
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        fatal = [line for line in log.splitlines()
                 if line.lower().startswith(("error", "fatal")) or "could not find" in line.lower()]
        if result.returncode != 0 or fatal:
            tail = "\n".join((fatal or log.splitlines())[-12:])
            raise SizingError(f"ngspice failed on {self.folder / name}.sp (exit {result.returncode}):\n{tail}")
        return log

    def data(self, name, vectors, min_rows=1):
        """The wrdata table of a run as one dictionary a row, keyed by vector."""
        header, rows = read_table(self.folder / f"{name}.dat", 1 + len(vectors), min_rows)
        names = [field.lower() for field in header[1:]]
        if names != [vector.lower() for vector in vectors]:
            raise SizingError(f"{name}.dat holds {' '.join(names)}, expected {' '.join(vectors)}")
        return [dict(zip(["scale", *names], row)) for row in rows]


# TABLES

def read_table(path, columns, min_rows=1):
    """Reads a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"ngspice wrote no {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 1 + min_rows or len(lines[0]) != columns:
        raise SizingError(f"{path} has {max(len(lines) - 1, 0)} rows of {len(lines[0]) if lines else 0} columns, "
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


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            if len(row) != len(columns):
                raise SizingError(f"{path}: a row of {len(row)} values under {len(columns)} columns")
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


# COMMAND LINE

def main(script, description, sweep):
    """Runs sweep(simulator, corner) at each corner asked for and writes the tables it returns.

    sweep returns a list of (table name, columns, rows).
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default="build", help="folder of the tables (default build)")
    parser.add_argument("--corner", action="append", choices=list(CORNERS),
                        help="corner to run, repeatable (default all)")
    arguments = parser.parse_args()

    out = Path(arguments.out)
    try:
        out.mkdir(parents=True, exist_ok=True)
        simulator = Simulator(out / "sizing")
        for corner in arguments.corner or CORNERS:
            for name, columns, rows in sweep(simulator, corner):
                path = out / f"{name}.csv"
                write_csv(path, columns, rows)
                print(f"{name}: wrote {path}")
    except SizingError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    return 0
