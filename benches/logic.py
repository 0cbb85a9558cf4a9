#!/usr/bin/env python3
"""The logic's self-checking bench around the behavioural model, and its reset test in Icarus.

Prints failures (checks of the logic bench that failed) and unknown_outputs (output bits still
unknown after reset, on the RTL and on the synthesised netlist).
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import leakage  # noqa: E402

RTL = [ROOT / name for name in leakage.RTL]
MODEL = [ROOT / "rtl" / "gated_logic.sv", ROOT / "model" / "suctrak_model.sv"]
BENCH = ROOT / "benches" / "logic_bench.sv"
RESET = ROOT / "benches" / "logic_reset.sv"
PARAMS = ROOT / "model" / "typical.params"


class BenchError(Exception):
    """A part of the bench could not run or printed no figure."""


def figure(text, name):
    """The single value printed as 'name = N'."""
    found = re.findall(rf"(?m)^{name} = (\d+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"the run printed {len(found)} lines '{name} = N', not one:\n{text[-3000:]}")
    return int(found[0])


def simulate(sources, image, arguments=(), top=None):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed")
    select = ["-s", top] if top else []
    compiled = subprocess.run(["iverilog", "-g2012", *select, "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True, timeout=300)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, timeout=1200)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed:\n{ran.stdout[-3000:]}{ran.stderr[-3000:]}")
    return ran.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/logic"), help="work folder")
    args = parser.parse_args(argv)
    work = Path(args.dir)
    work.mkdir(parents=True, exist_ok=True)
    try:
        # LOGIC BENCH
        text = simulate([*RTL, *MODEL, BENCH], work / "logic_bench.vvp", [f"+params={PARAMS}"], top="logic_bench")
        (work / "logic_bench.log").write_text(text)
        failures = figure(text, "failures")

        # RESET TEST
        rtl_text = simulate([*RTL, RESET], work / "reset_rtl.vvp")
        stat, netlist = leakage.synthesise(work, leakage.liberty_path("typical"))
        gates = work / "netlist_functions.v"
        leakage.simulation_netlist(netlist, leakage.liberty_path("typical"), gates)
        gate_text = simulate([gates, RESET], work / "reset_netlist.vvp")
        (work / "logic_reset.log").write_text(rtl_text + gate_text)
        unknown_rtl = figure(rtl_text, "unknown_outputs")
        unknown_netlist = figure(gate_text, "unknown_outputs")
    except (BenchError, leakage.SynthesisError, subprocess.TimeoutExpired) as problem:
        print(f"logic: {problem}", file=sys.stderr)
        return 1
    for line in (text + rtl_text + gate_text).splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line)
    print(f"checks = {figure(text, 'checks')}")
    print(f"unknown_outputs_rtl = {unknown_rtl}")
    print(f"unknown_outputs_netlist = {unknown_netlist}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_rtl + unknown_netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
