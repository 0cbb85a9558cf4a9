#!/usr/bin/env python3
"""Leakage of the kit's cells at a corner, against the typical Liberty's own conditions, from ngspice.

The typical Liberty gives each cell's leakage at 1.2 V and 25 C, while the typical corner runs at
27 C. Each cell is simulated over every input vector at the Liberty's conditions and at the corner,
and the Liberty's figure is scaled by the ratio of the two mean powers. As in the Liberty, a cell's
leakage power holds the gate leakage that its high inputs draw, as well as its supply current.
"""

import argparse
import itertools
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
sys.path.insert(0, str(ROOT / "scripts"))
import leakage  # noqa: E402
import spice  # noqa: E402

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LIBERTY_CONDITIONS = {"process": "tt", "vdd": 1.2, "temp": 25.0}
SUPPLIES = {"VDD", "VSS"}
MAX_INPUTS = 6
START_NS, STOP_NS = 10.0, 2000.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class LeakageError(Exception):
    """A cell's leakage can't be simulated or read."""


# CELL VIEWS

def kit_netlist():
    root = os.environ.get("PDK_ROOT", "")
    path = Path(root) / KIT_CELLS
    if not root or not path.is_file():
        raise LeakageError(f"the kit's cell netlist is not at {path}: set PDK_ROOT")
    return path


def subcircuit_ports(text, cell):
    found = re.search(rf"(?mi)^\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    if not found:
        raise LeakageError(f"the kit's netlist has no subcircuit {cell}")
    return found[1].split()


def input_pins(liberty_text, cell):
    """Names of the cell's input pins in the Liberty."""
    start = re.search(rf'(?m)^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', liberty_text)
    if not start:
        raise LeakageError(f"the Liberty has no cell {cell}")
    following = re.search(r'(?m)^\s*cell\s*\(', liberty_text[start.end():])
    body = liberty_text[start.end():start.end() + following.start()] if following else liberty_text[start.end():]
    pins = re.findall(r'pin\s*\(\s*"?(\w+)"?\s*\)\s*\{[^{}]*?direction\s*:\s*"?(\w+)"?', body)
    if not pins:
        raise LeakageError(f"the Liberty gives {cell} no pins")
    return [name for name, direction in pins if direction == "input"]


def vectors(inputs):
    """Every input vector of the cell, as levels 0 or 1 in the order of inputs."""
    if len(inputs) > MAX_INPUTS:
        raise LeakageError(f"{len(inputs)} inputs are more than the {MAX_INPUTS} this bench enumerates")
    return list(itertools.product((0, 1), repeat=len(inputs)))


# DECK
# One supply a cell type, and one instance a vector. Every input starts low and takes its level after
# 10 ns, so a register starts from its reset, because an operating point can leave a latch at its
# balance, drawing microamperes. The current is read at the last point of a long transient, once
# every node has stopped moving, under Gear integration: the trapezoidal rule leaves the capacitor
# currents ringing by microamperes from point to point.

def deck(cells, conditions, kit_text, liberty_text):
    lines = [f"kit cell leakage at {conditions['process']}, {conditions['vdd']:g} V, {conditions['temp']:g} C",
             f".lib cornerMOSlv.lib mos_{conditions['process']}",
             f".temp {conditions['temp']:g}",
             f'.include "{kit_netlist()}"',
             ".options method=gear", ""]
    measures = []
    for index, cell in enumerate(sorted(cells)):
        ports = subcircuit_ports(kit_text, cell)
        inputs = input_pins(liberty_text, cell)
        unknown = [pin for pin in inputs if pin not in ports]
        if unknown or not SUPPLIES <= set(ports):
            raise LeakageError(f"{cell}: the netlist's ports {ports} do not hold the Liberty's inputs {inputs} and supplies")
        lines.append(f"vsupply{index} rail{index} 0 {conditions['vdd']:g}")
        high = []
        for number, levels in enumerate(vectors(inputs)):
            nodes = []
            for port in ports:
                if port == "VDD":
                    nodes.append(f"rail{index}")
                elif port == "VSS":
                    nodes.append("0")
                elif port in inputs:
                    level = levels[inputs.index(port)] * conditions["vdd"]
                    node = f"in{index}_{number}_{port.lower()}"
                    lines.append(f"v{node} {node} 0 pwl(0 0 {START_NS:g}n 0 {START_NS + 0.1:g}n {level:g})")
                    nodes.append(node)
                    if level:
                        high.append(f"v{node}")
                else:
                    nodes.append(f"out{index}_{number}_{port.lower()}")
            lines.append(f"x{index}_{number} {' '.join(nodes)} {cell}")
        measures.append((cell, index, len(vectors(inputs)), high))
    lines += ["", ".control", f"tran 1n {STOP_NS:g}n", "let last = length(time) - 1"]
    for cell, index, count, high in measures:
        currents = " ".join(f"- i({source})[last]" for source in ["vsupply" + str(index), *high])
        lines.append(f"let leak{index} = ({currents}) * {conditions['vdd']:g} / {count}")
        lines.append(f'echo "leak {cell} $&leak{index}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_powers(text, cells):
    """Mean leakage power a cell, in watts, from the run's log."""
    found = {cell: float(value) for cell, value in re.findall(rf"(?m)^leak (\S+) ({NUMBER})\s*$", text)}
    missing = sorted(set(cells) - set(found))
    if missing:
        raise LeakageError(f"the run printed no leakage for {', '.join(missing)}")
    bad = [cell for cell in cells if not found[cell] > 0]
    if bad:
        raise LeakageError(f"the run gave no positive leakage for {', '.join(bad)}")
    return {cell: found[cell] for cell in cells}


def simulate(cells, conditions, folder, name):
    kit_text = kit_netlist().read_text()
    liberty_text = leakage.liberty_path("typical").read_text()
    simulator = spice.Simulator(folder)
    try:
        log = simulator.run(name, deck(cells, conditions, kit_text, liberty_text), timeout=900)
    except spice.SizingError as error:
        raise LeakageError(str(error)) from None
    return read_powers(log, cells)


# SCALING

def corner_leakage(counts, liberty_w, reference_w, corner_w):
    """Total leakage in watts: each cell's Liberty figure times its count and its simulated ratio."""
    missing = sorted(cell for cell in counts if cell not in liberty_w or cell not in reference_w or cell not in corner_w)
    if missing:
        raise LeakageError(f"no Liberty figure or simulated leakage for {', '.join(missing)}")
    return sum(count * liberty_w[cell] * corner_w[cell] / reference_w[cell] for cell, count in counts.items())


def leakage_at(counts, conditions, folder):
    """The cells' total leakage at the corner, and the ratio to the Liberty's own, from two runs."""
    cells = sorted(counts)
    reference = simulate(cells, LIBERTY_CONDITIONS, folder, "cells_liberty")
    corner = simulate(cells, conditions, folder, "cells_corner")
    liberty_w = leakage.cell_leakage(leakage.liberty_path("typical").read_text())
    total = corner_leakage(counts, liberty_w, reference, corner)
    return total, total / leakage.total_leakage(counts, liberty_w)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+", help="kit cell names")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--dir", default="build/cell_leakage", help="work folder")
    args = parser.parse_args(argv)
    conditions = {"process": args.process, "vdd": args.vdd, "temp": args.temp}
    try:
        reference = simulate(args.cells, LIBERTY_CONDITIONS, Path(args.dir), "cells_liberty")
        corner = simulate(args.cells, conditions, Path(args.dir), "cells_corner")
        liberty_w = leakage.cell_leakage(leakage.liberty_path("typical").read_text())
    except (LeakageError, leakage.SynthesisError) as error:
        print(f"cell_leakage: {error}", file=sys.stderr)
        return 1
    for cell in args.cells:
        print(f"{cell}: Liberty {liberty_w.get(cell, float('nan')) * 1e12:.1f} pW, ngspice at 25 C "
              f"{reference[cell] * 1e12:.1f} pW, at the corner {corner[cell] * 1e12:.1f} pW, "
              f"ratio {corner[cell] / reference[cell]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
