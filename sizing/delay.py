#!/usr/bin/env python3

import argparse
import sys
from pathlib import Path

import gmid
from gmid import CORNERS, SizingError, mos

CURRENTS_A = [200e-9, 400e-9, 800e-9, 1.6e-6, 3.2e-6]
EDGES = ("rise", "fall")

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


def stage_lines(name, index, stage):
    """One ramp stage, its bias diode and its detector, driven from node 'drive'."""
    tag = f"{name}{index}"
    current = CURRENTS_A[index]
    width, length = stage["pcap"]
    lines = [
        f"* {name} stage at {current * 1e9:g} nA",
        f"ibias_{tag} vdd bias_{tag} {current:g}",
        mos(f"d_{tag}", "nmos", f"bias_{tag}", f"bias_{tag}", "0", "0", 0.5, stage["starve_l"],
            stage["diode_m"]),
        mos(f"in_n_{tag}", "nmos", f"in_{tag}", "drive", "0", "0", 0.3, 0.13),
        mos(f"in_p_{tag}", "pmos", f"in_{tag}", "drive", "vdd", "vdd", 0.5, 0.13),
        mos(f"enable_{tag}", "pmos", f"reset_{tag}", "0", "vdd", "vdd", 0.5, 0.13),
        mos(f"reset_{tag}", "pmos", f"ramp_{tag}", f"in_{tag}", f"reset_{tag}", "vdd", 0.5, 0.13),
        mos(f"switch_{tag}", "nmos", f"ramp_{tag}", f"in_{tag}", f"tail_{tag}", "0", 0.3, 0.13),
        mos(f"starve_{tag}", "nmos", f"tail_{tag}", f"bias_{tag}", "0", "0", 0.5, stage["starve_l"],
            stage["starve_m"]),
        mos(f"pcap_{tag}", "pmos", "vdd", f"ramp_{tag}", "vdd", "vdd", width, length),
        mos(f"weak_{tag}", "pmos", f"weak_{tag}", "0", "vdd", "vdd", 0.15, stage["weak_l"]),
        mos(f"sense_p_{tag}", "pmos", f"sense_{tag}", f"ramp_{tag}", f"weak_{tag}", "vdd", 0.5, 0.13),
        mos(f"sense_n_{tag}", "nmos", f"sense_{tag}", f"ramp_{tag}", f"source_{tag}", "0", 0.5, stage["sense_l"]),
        mos(f"source_{tag}", "nmos", f"source_{tag}", f"source_{tag}", "0", "0", 0.5, stage["sense_l"],
            stage["degenerate_m"]),
        f"xcw_ramp_{tag} ramp_{tag} 0 cparasitic c=2f",
        f"xcw_sense_{tag} sense_{tag} 0 cparasitic c=2f",
        f"xcw_tail_{tag} tail_{tag} 0 cparasitic c=1f",
    ]
    return lines, f"in_{tag}", f"sense_{tag}"


def delay_deck(corner):
    vdd = CORNERS[corner]["vdd"]
    lines = [f"Ramp stage delay at {corner}"]
    lines += gmid.model_lines(corner, with_capacitors=True)
    lines += ["", "vdd vdd 0 {vdd}",
              f"vdrive drive 0 pulse({vdd:g} 0 {START_NS:g}n 0.2n 0.2n {HIGH_NS:g}n {2 * STOP_NS:g}n)"]
    measures, names = [], []
    for name, stage in STAGES.items():
        for index in range(len(CURRENTS_A)):
            block, node_in, node_out = stage_lines(name, index, stage)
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


def main():
    parser = argparse.ArgumentParser(description="delay of the ramp stages of the delay chains against bias current")
    parser.add_argument("--out", default="build", help="folder of the tables (default build)")
    arguments = parser.parse_args()

    out = Path(arguments.out)
    folder = out / "sizing"
    try:
        paths = gmid.kit_paths()
        program = gmid.find_ngspice()
        gmid.prepare_run_folder(folder, paths)
        for corner in CORNERS:
            deck, names = delay_deck(corner)
            log = gmid.run_ngspice(program, folder, f"delay_{corner}.sp", deck)
            values = read_figures(log, names)
            table = []
            for name in STAGES:
                for index, current in enumerate(CURRENTS_A):
                    for edge in EDGES:
                        delay = values[f"{edge}_{name}{index}"]
                        if delay <= 0:
                            raise SizingError(f"{corner}: {name} stage at {current * 1e9:g} nA, "
                                              f"{edge} edge found no event")
                        table.append([name, current, edge, delay])
            target = out / f"delay_{corner}.csv"
            gmid.write_csv(target, ["stage", "i_bias_a", "edge", "delay_s"], table)
            print(f"wrote {target}")
    except SizingError as error:
        print(f"delay.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
