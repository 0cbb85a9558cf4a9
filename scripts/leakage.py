#!/usr/bin/env python3
"""Synthesise the logic onto the kit's cells and sum the Liberty leakage of what it uses.

At 38 Hz the logic's power is its leakage, so the cell and register counts of this quick synthesis
are a design aid: they gate nothing, and the routed figure comes from the flow.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/counter.sv", "rtl/tracker.sv", "rtl/wake.sv", "rtl/suctrak_logic.sv"]
TOP = "suctrak_logic"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib"
CORNERS = {"typical": "typ_1p20V_25C", "slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
REGISTER = re.compile(r"sg13g2_(df|dl|sdf)\w*")


class SynthesisError(Exception):
    """The synthesis or its report can't give a figure."""


# LIBERTY

def cell_leakage(text):
    """cell_leakage_power of every cell in a Liberty file, in watts."""
    unit = re.search(r'leakage_power_unit\s*:\s*"?1(\w+)"?', text)
    if not unit:
        raise SynthesisError("the Liberty file gives no leakage_power_unit")
    scale = {"pW": 1e-12, "nW": 1e-9, "uW": 1e-6, "mW": 1e-3, "W": 1.0}.get(unit[1])
    if scale is None:
        raise SynthesisError(f"unknown leakage unit {unit[1]!r}")
    starts = [(match.start(), match[1]) for match in re.finditer(r'(?m)^\s*cell\s*\(\s*"?(\w+)"?\s*\)', text)]
    if not starts:
        raise SynthesisError("the Liberty file holds no cells")
    leakage = {}
    for (start, name), (stop, _) in zip(starts, starts[1:] + [(len(text), None)]):
        found = re.search(r"cell_leakage_power\s*:\s*([-+\d.eE]+)\s*;", text[start:stop])
        if found:
            leakage[name] = float(found[1]) * scale
    return leakage


def cell_bodies(text):
    """Each cell's name and the text of its Liberty group."""
    starts = [(match.start(), match[1]) for match in re.finditer(r'(?m)^\s*cell\s*\(\s*"?(\w+)"?\s*\)', text)]
    if not starts:
        raise SynthesisError("the Liberty file holds no cells")
    return [(name, text[start:stop]) for (start, name), (stop, _) in zip(starts, starts[1:] + [(len(text), None)])]


def input_capacitance(text):
    """The sum of every input pin's capacitance of each cell in a Liberty file, in farads."""
    unit = re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*(\w+)\s*\)", text)
    scale = {"ff": 1e-15, "pf": 1e-12}.get(unit[1].lower()) if unit else None
    if scale is None:
        raise SynthesisError("the Liberty file gives no capacitive_load_unit in ff or pf")
    totals = {}
    for name, body in cell_bodies(text):
        pins = re.findall(r'pin\s*\(\s*"?\w+"?\s*\)\s*\{[^{}]*?direction\s*:\s*"?input"?\s*;[^{}]*?'
                          r'\bcapacitance\s*:\s*([-+\d.eE]+)\s*;', body)
        totals[name] = sum(float(value) for value in pins) * scale
    return totals


def liberty_path(corner):
    kit = os.environ.get("PDK_ROOT", "")
    path = Path(kit) / LIBERTY.format(CORNERS[corner])
    if not kit or not path.is_file():
        raise SynthesisError(f"the {corner} Liberty is not at {path}: set PDK_ROOT to the folder that holds ihp-sg13g2")
    return path


# YOSYS REPORT

def cell_counts(stat):
    """Count of each kit cell in the text of yosys `stat`."""
    counts = {}
    for line in stat.splitlines():
        found = re.fullmatch(r"\s*(\d+)\s+(?:[-+\d.eE]+\s+)?(sg13g2_\w+)\s*", line)
        if found:
            counts[found[2]] = counts.get(found[2], 0) + int(found[1])
    if not counts:
        raise SynthesisError("the synthesis report lists no kit cells")
    return counts


def total_leakage(counts, leakage):
    missing = sorted(name for name in counts if name not in leakage)
    if missing:
        raise SynthesisError(f"the Liberty gives no leakage for {', '.join(missing)}")
    return sum(leakage[name] * count for name, count in counts.items())


def synthesise(work, liberty, rtl=RTL, top=TOP):
    """Map the logic onto the kit's cells; return the stat text and the mapped netlist's path."""
    if not shutil.which("yosys"):
        raise SynthesisError("yosys is not installed")
    netlist = work / "netlist.v"
    stat = work / "stat.txt"
    sources = " ".join(str(ROOT / name) for name in rtl)
    script = (f"read_verilog -sv {sources}; synth -top {top} -flatten; dfflibmap -liberty {liberty}; "
              f"abc -liberty {liberty}; opt_clean; tee -q -o {stat} stat -liberty {liberty}; "
              f"write_verilog -noattr -noexpr {netlist}")
    # abc hangs where TERM is unset and TMPDIR is long
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, env=environment, timeout=600)
    if result.returncode != 0 or not stat.is_file() or not netlist.is_file():
        raise SynthesisError(f"yosys failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return stat.read_text(), netlist


def simulation_netlist(netlist, liberty, out, top=TOP):
    """The mapped netlist with every kit cell replaced by its Liberty function, for Icarus."""
    script = (f"read_liberty -ignore_miss_func {liberty}; read_verilog {netlist}; hierarchy -top {top}; "
              f"flatten; opt_clean; write_verilog -noattr {out}")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not Path(out).is_file():
        raise SynthesisError(f"yosys failed to write the gate-level model:\n{result.stderr[-2000:]}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--simulation", help="also write the gate-level netlist with the cells' Liberty functions here")
    args = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory() as folder:
            work = Path(folder)
            typical = liberty_path("typical")
            stat, netlist = synthesise(work, typical)
            counts = cell_counts(stat)
            registers = sum(count for name, count in counts.items() if REGISTER.fullmatch(name))
            print(f"cells = {sum(counts.values())}")
            print(f"registers = {registers}")
            for corner in CORNERS:
                leakage = cell_leakage(liberty_path(corner).read_text())
                print(f"leakage_{corner}_nw = {total_leakage(counts, leakage) * 1e9:.2f}")
            print("cell use: " + " ".join(f"{name[len('sg13g2_'):]} {count}" for name, count in sorted(counts.items())))
            if args.simulation:
                simulation_netlist(netlist, typical, args.simulation)
    except (SynthesisError, subprocess.TimeoutExpired) as problem:
        print(f"leakage: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
