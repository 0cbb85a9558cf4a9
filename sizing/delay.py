#!/usr/bin/env python3

import sys

import spice
from spice import CORNERS, SizingError, mos

EDGES = ("rise", "fall")
COLUMNS = ["stage", "i_bias_a", "vdd_v", "edge", "delay_s"]

# Octaves of bias current, and the resistor current of each chain at tt, ss_cold and ff_hot
# (cells/delay_settle.sp and cells/delay_short.sp)
GRID_A = [200e-9, 400e-9, 800e-9, 1.6e-6]
CHAIN_A = {"settle": [520e-9, 280e-9, 970e-9], "short": [510e-9, 260e-9, 960e-9]}

# STAGES
# Each stage is the ramp node of its chain with the next stage (the detector) as load. The current
# is that of the bias diode, so it reads as the resistor current of the chain.
STAGES = {
    "settle": {"diode_m": 4, "starve_m": 1, "starve_l": 0.5, "pcap": (1.8, 1.0),
               "weak_l": 4.0, "sense_l": 0.5, "degenerate_m": 8},
    "short": {"diode_m": 2, "starve_m": 6, "starve_l": 0.25, "pcap": (0.75, 2.0),
              "weak_l": 2.0, "sense_l": 0.25, "degenerate_m": 4},
}

START_NS = 10.0
HIGH_NS = 450.0
STOP_NS = 550.0


def currents(name):
    return sorted(GRID_A + CHAIN_A[name])


def stage_lines(name, index, current, stage):
    """One ramp stage, its bias diode and its detector, driven from node 'drive'."""
    tag = f"{name}{index}"
    width, length = stage["pcap"]
    lines = [
        f"* {name} stage at {current * 1e9:g} nA",
        f"ibias_{tag} vdd bias_{tag} {current:g}",
        mos(f"d_{tag}", "nmos", f"bias_{tag}", f"bias_{tag}", "0", "0", 0.5, stage["starve_l"],
            multiplier=stage["diode_m"]),
        mos(f"in_n_{tag}", "nmos", f"in_{tag}", "drive", "0", "0", 0.3, 0.13),
        mos(f"in_p_{tag}", "pmos", f"in_{tag}", "drive", "vdd", "vdd", 0.5, 0.13),
        mos(f"enable_{tag}", "pmos", f"reset_{tag}", "0", "vdd", "vdd", 0.5, 0.13),
        mos(f"reset_{tag}", "pmos", f"ramp_{tag}", f"in_{tag}", f"reset_{tag}", "vdd", 0.5, 0.13),
        mos(f"switch_{tag}", "nmos", f"ramp_{tag}", f"in_{tag}", f"tail_{tag}", "0", 0.3, 0.13),
        mos(f"starve_{tag}", "nmos", f"tail_{tag}", f"bias_{tag}", "0", "0", 0.5, stage["starve_l"],
            multiplier=stage["starve_m"]),
        mos(f"pcap_{tag}", "pmos", "vdd", f"ramp_{tag}", "vdd", "vdd", width, length),
        mos(f"weak_{tag}", "pmos", f"weak_{tag}", "0", "vdd", "vdd", 0.15, stage["weak_l"]),
        mos(f"sense_p_{tag}", "pmos", f"sense_{tag}", f"ramp_{tag}", f"weak_{tag}", "vdd", 0.5, 0.13),
        mos(f"sense_n_{tag}", "nmos", f"sense_{tag}", f"ramp_{tag}", f"source_{tag}", "0", 0.5, stage["sense_l"]),
        mos(f"source_{tag}", "nmos", f"source_{tag}", f"source_{tag}", "0", "0", 0.5, stage["sense_l"],
            multiplier=stage["degenerate_m"]),
        f"xcw_ramp_{tag} ramp_{tag} 0 cparasitic c=2f",
        f"xcw_sense_{tag} sense_{tag} 0 cparasitic c=2f",
        f"xcw_tail_{tag} tail_{tag} 0 cparasitic c=1f",
    ]
    return lines, f"in_{tag}", f"sense_{tag}"


def delay_deck(corner):
    vdd = CORNERS[corner]["vdd"]
    lines = [f"Ramp stage delay at {corner}"] + spice.model_lines(corner)
    lines += ["", "vdd vdd 0 {vdd}",
              f"vdrive drive 0 pulse({vdd:g} 0 {START_NS:g}n 0.2n 0.2n {HIGH_NS:g}n {2 * STOP_NS:g}n)"]
    measures, names = [], []
    for name, stage in STAGES.items():
        for index, current in enumerate(currents(name)):
            block, node_in, node_out = stage_lines(name, index, current, stage)
            lines += [""] + block
            for edge in EDGES:
                label = f"{edge}_{name}{index}"
                measures.append(f"meas tran {label} trig v({node_in}) val={vdd / 2:g} {edge}=1 "
                                f"targ v({node_out}) val={vdd / 2:g} {edge}=1")
                names.append(label)
    saves = sorted({part[2:-1] for measure in measures for part in measure.split() if part.startswith("v(")})
    lines += ["", ".control", "save " + " ".join(f"v({node})" for node in saves),
              f"tran 0.1n {STOP_NS:g}n"]
    for label in names:
        lines.append(f"let {label} = -1")
    lines += measures
    lines += [f'echo "{label} = $&{label}"' for label in names]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def read_figures(log, names):
    """Picks the echoed 'name = value' lines of the measures out of the log."""
    figures = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and fields[0] in names:
            try:
                figures[fields[0]] = float(fields[2])
            except ValueError:
                raise SizingError(f"ngspice printed a garbled value for {fields[0]}: {fields[2]}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise SizingError("ngspice printed no value for " + ", ".join(missing))
    return figures


def sweep(simulator, corner):
    name = f"delay_{corner}"
    deck, labels = delay_deck(corner)
    values = read_figures(simulator.run(name, deck), labels)
    rows = []
    for stage in STAGES:
        for index, current in enumerate(currents(stage)):
            for edge in EDGES:
                delay = values[f"{edge}_{stage}{index}"]
                if delay <= 0:
                    raise SizingError(f"{corner}: {stage} stage at {current * 1e9:g} nA, {edge} edge found no event")
                rows.append([stage, current, CORNERS[corner]["vdd"], edge, delay])
    return [(name, COLUMNS, rows)]


if __name__ == "__main__":
    sys.exit(spice.main("delay.py", "delay of the ramp stages of the delay chains against bias current", sweep))
