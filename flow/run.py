#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
sys.path.insert(0, str(ROOT / "scripts"))
import leakage  # noqa: E402

CORNERS = {"slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib"
STAGE = "ihp-sg13g2/suctrak_logic/base"
PHYSICAL = re.compile(r"sg13g2_(fill|decap)_\d+")
REGISTER = re.compile(r"sg13g2_(df|dl|sdf)\w*")
ASYNCHRONOUS = ("scan", "rst_n", "ack")   # inputs with no timing relation to tick


class FlowError(Exception):
    """The flow or one of its reports can't give a figure."""


def kit_file(relative):
    kit = os.environ.get("PDK_ROOT", "")
    path = Path(kit) / relative
    if not kit or not path.is_file():
        raise FlowError(f"{relative} is not under PDK_ROOT ({kit!r})")
    return path


# FLOW

def run_flow(folder):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home!r}) holds no OpenROAD flow")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not installed")

    # A stale result would let make skip stages, so every run starts empty.
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / name, ignore_errors=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={folder}",
               "FLOW_VARIANT=base", "NUM_CORES=1"]
    log = folder / "flow.log"
    with log.open("w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {result.returncode}: {tail(log)}")


def tail(path, lines=15):
    return "\n" + "\n".join(path.read_text(errors="replace").splitlines()[-lines:])


# ROUTING

def router_violations(folder):
    """Markers left by the detailed router, and how many of them are shorts."""
    log = folder / "logs" / STAGE / "5_2_route.log"
    report = folder / "reports" / STAGE / "5_route_drc.rpt"
    if not log.is_file() or not report.is_file():
        raise FlowError("the detailed router left no log or no violation report")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", log.read_text())
    if not counts:
        raise FlowError(f"no violation count in {log}")
    markers = re.findall(r"(?m)^\s*violation type:\s*(.+?)\s*$", report.read_text())
    if int(counts[-1]) != len(markers):
        raise FlowError(f"the router counts {counts[-1]} violations but its report lists {len(markers)}")
    return len(markers), sum(1 for kind in markers if "short" in kind.lower())


def opens(spef):
    """Nets whose extracted resistor network does not join every pin."""
    text = spef.read_text()
    names = dict(re.findall(r"(?m)^\*(\d+)\s+(\S+)$", text.split("*PORTS")[0]))
    found = []
    for match in re.finditer(r"(?s)\*D_NET\s+(\S+)\s+\S+\s*\n(.*?)\*END", text):
        net, body = match.group(1), match.group(2)
        if "*CONN" not in body:
            raise FlowError(f"net {net} in {spef.name} has no *CONN section")
        connections = re.search(r"(?s)\*CONN\s*\n(.*?)(?:\*CAP|\*RES|$)", body).group(1)
        pins = re.findall(r"(?m)^\*[IP]\s+(\S+)", connections)
        if len(pins) < 2:
            continue
        parent = {}

        def root(node):
            parent.setdefault(node, node)
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        resistors = re.search(r"(?s)\*RES\s*\n(.*)", body)
        for line in (resistors.group(1).splitlines() if resistors else []):
            fields = line.split()
            if len(fields) >= 4:
                parent[root(fields[1])] = root(fields[2])
        if len({root(pin) for pin in pins}) > 1:
            found.append(names.get(net.lstrip("*"), net))
    return found


# TIMING

def time_corner(folder, corner, results):
    environment = dict(os.environ, TIMING_ODB=str(results / "6_final.odb"), TIMING_SPEF=str(results / "6_final.spef"),
                       TIMING_SDC=str(FLOW / "constraint.sdc"), TIMING_CORNER=corner,
                       TIMING_LIBERTY=str(kit_file(KIT_LIBERTY.format(CORNERS[corner]))))
    log = folder / f"timing_{corner}.log"
    with log.open("w") as output:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")],
                                stdout=output, stderr=subprocess.STDOUT, env=environment, cwd=folder)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise FlowError(f"timing at the {corner} corner stopped with exit code {result.returncode}: {tail(log)}")
    problems = re.findall(r"(?m)^(?:\[?(?:ERROR|WARNING)\b.*|Warning: .*|Error: .*)$", text)
    if problems:
        raise FlowError(f"timing at the {corner} corner warns: " + "; ".join(problems[:5]))
    for check in ("unannotated drivers", "partially unannotated drivers"):
        count = re.search(rf"Found (\d+) {check}", text)
        if not count or int(count.group(1)):
            raise FlowError(f"timing at the {corner} corner: {check} {count.group(1) if count else 'not reported'}")
    figures = dict(re.findall(r"(?m)^figure (\w+) (\S+)$", text))
    try:
        setup, hold = float(figures["setup_slack_ns"]), float(figures["hold_slack_ns"])
    except (KeyError, ValueError):
        raise FlowError(f"no slack in {log}") from None
    for port in ASYNCHRONOUS:
        count = figures.get(f"{port}_registers")
        if count is None:
            raise FlowError(f"no register count for {port} in {log}")
        if count != "1":
            raise FlowError(f"{port} enters {count} registers at the {corner} corner, not one")
    instances = re.findall(r"(?m)^instance (\S+) (\S+) (\S+)$", text)
    if not instances:
        raise FlowError(f"no instances listed in {log}")
    return setup, hold, instances


# CELLS

def inserted_hold_buffers(folder):
    logs = sorted((folder / "logs" / STAGE).glob("*.log"))
    return sum(int(count) for log in logs for count in re.findall(r"RSZ-0032\] Inserted (\d+) hold buffers", log.read_text()))


def run(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    run_flow(folder)
    results = folder / "results" / STAGE
    paths = {name: results / f"6_final.{suffix}" for name, suffix in (("netlist", "v"), ("spef", "spef"), ("odb", "odb"))}
    for path in paths.values():
        if not path.is_file():
            raise FlowError(f"the flow wrote no {path.name}")

    markers, shorts = router_violations(folder)
    open_nets = opens(paths["spef"])

    slacks = {}
    for corner in CORNERS:
        setup, hold, instances = time_corner(folder, corner, results)
        slacks[corner] = (setup, hold)

    logic = [(name, master) for name, master, kind in instances if kind != "CORE_SPACER" and not PHYSICAL.fullmatch(master)]
    counts = {}
    for _, master in logic:
        counts[master] = counts.get(master, 0) + 1
    typical = leakage.cell_leakage(kit_file(KIT_LIBERTY.format("typ_1p20V_25C")).read_text())

    figures = {
        "violations": markers + len(open_nets),
        "drc_markers": markers,
        "shorts": shorts,
        "opens": len(open_nets),
        "setup_slack_ns": min(setup for setup, _ in slacks.values()),
        "hold_slack_ns": min(hold for _, hold in slacks.values()),
        "setup_slack_slow_ns": slacks["slow"][0],
        "hold_slack_slow_ns": slacks["slow"][1],
        "setup_slack_fast_ns": slacks["fast"][0],
        "hold_slack_fast_ns": slacks["fast"][1],
        "cells": len(logic),
        "registers": sum(count for master, count in counts.items() if REGISTER.fullmatch(master)),
        "clock_buffers": sum(1 for name, _ in logic if name.startswith("clkbuf")),
        "hold_buffers": inserted_hold_buffers(folder),
        "fill_cells": len(instances) - len(logic),
        "leakage_typical_nw": leakage.total_leakage(counts, typical) * 1e9,
    }
    return dict(figures, counts=counts, open_nets=open_nets, **paths)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the stock OpenROAD flow on the logic and time the routed result.")
    default = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    parser.add_argument("--dir", type=Path, default=default, help=f"run folder (default {default})")
    args = parser.parse_args(argv)
    try:
        outcome = run(args.dir)
    except (FlowError, leakage.SynthesisError, OSError) as problem:
        print(f"flow: {problem}", file=sys.stderr)
        return 1

    for name, value in outcome.items():
        if isinstance(value, float):
            print(f"{name} = {value:.4f}")
        elif isinstance(value, int):
            print(f"{name} = {value}")
    print("cells count every instance but fill: " + " ".join(
        f"{master[len('sg13g2_'):]} {count}" for master, count in sorted(outcome["counts"].items())))
    if outcome["open_nets"]:
        print("open nets: " + " ".join(outcome["open_nets"]))
    for name in ("netlist", "spef", "odb"):
        print(f"{name}: {outcome[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
