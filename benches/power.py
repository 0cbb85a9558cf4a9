#!/usr/bin/env python3
import contextlib
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import logic_power  # noqa: E402

DECK = ROOT / "benches" / "power.sp"
FLOW = ROOT / "flow" / "run.py"
COSIM = ["rtl/counter.sv", "rtl/tracker.sv", "rtl/wake.sv", "rtl/suctrak_logic.sv", "rtl/gated_logic.sv",
         "rtl/suctrak_cosim.sv"]
BLOCKS = ["pad_frontend", "cdac_coarse", "cdac_fine", "cdac_driver", "comparator", "delay_settle", "delay_short"]
LOGIC_CORNER = "tt"           # the corner of the typical Liberty
SCAN_HZ = 38
ANALOG = ["conversion2_us", "conversion_energy_pj", "sleep_vdd_na", "sleep_vref_na", "sleep_nw"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SPICE_FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b.*$|^.*(timestep too small|simulation\(s\) aborted|no such vector|"
                           r"undefined parameter|unable to open|too (few|many) parameters|measure.*failed|= *failed\s*$).*$")


class BenchError(Exception):
    """The bench can't give its figures."""


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"${name} is not set: the bench runs under signoff (signoff sim signoff/suctrak.toml power)")
    return value


def run(command, folder, log):
    with open(folder / log, "w") as stream:
        done = subprocess.run([str(word) for word in command], cwd=folder, stdin=subprocess.DEVNULL, stdout=stream,
                              stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    if done.returncode != 0:
        last = [line for line in text.splitlines() if line.strip()][-3:]
        raise BenchError(f"{Path(command[0]).name} exited with {done.returncode}: {' / '.join(last)}; see {folder / log}")
    return text


# ANALOG DECK
# The hand-run deck with the run's header and blocks in place of its own kit and block lines, its
# fixture written out, and the co-simulated logic compiled into the run folder.

def deck_lines(path, image):
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        command = words[0].lower() if words else ""
        if command == ".lib":
            continue
        if command == ".include":
            name = words[1].strip("'\"")
            target = (path.parent / name).resolve()
            if name == "sg13g2_stdcell.spice" or target.stem in BLOCKS:
                continue
            if not target.is_file():
                raise BenchError(f"{path.name} includes {name}, which is not at {target}")
            lines += deck_lines(target, image)
            continue
        if command == ".param" and {part.split("=")[0] for part in words[1:]} <= {"vdd", "vref"}:
            continue    # the header sets the corner's vdd and vref
        if "d_cosim" in line:
            line, count = re.subn(r'sim_args\s*=\s*\[\s*"[^"]*"\s*\]', f'sim_args=["./{image}"]', line)
            if count != 1:
                raise BenchError(f"{path.name}: the d_cosim model names no single image: {line.strip()}")
        lines.append(line)
    return lines


def analog_deck(header, netlist, image):
    title, *body = deck_lines(DECK, image)
    if body[-1].strip().lower() == ".end":
        body.pop()
    if not any(".model" in line and "d_cosim" in line for line in body):
        raise BenchError(f"{DECK.name} and its includes hold no d_cosim model")
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *body, ".end", ""])


def printed(text, names):
    found = dict(re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", text))
    values = {}
    for name in names:
        if name not in found or not re.fullmatch(NUMBER, found[name]):
            raise BenchError(f"ngspice printed no value for {name}")
        values[name] = float(found[name])
    return values


def analog(folder, header, netlist):
    image = "suctrak_cosim.vvp"
    run(["iverilog", "-g2012", "-o", image, *(ROOT / source for source in COSIM)], folder, "cosim_build.log")
    (folder / "power.sp").write_text(analog_deck(header, netlist, image))
    text = run(["stdbuf", "-oL", "ngspice", "-b", "power.sp"], folder, "power.log")
    if failure := SPICE_FAILURE.search(text):
        raise BenchError(f"ngspice failed: {failure[0].strip()}; see {folder / 'power.log'}")
    return printed(text, ANALOG)


# ROUTED LOGIC

def routed_logic(folder):
    """The flow in its own folder; returns its netlist and parasitics."""
    if not FLOW.is_file():
        raise BenchError(f"{FLOW.relative_to(ROOT)} is missing, so there is no routed logic to take the power of")
    folder.mkdir(parents=True, exist_ok=True)
    spec = importlib.util.spec_from_file_location("suctrak_flow", FLOW)
    flow = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(flow)

    # Anything that the flow prints must not pass for this bench's figures, so stdout goes to a log
    # while it runs.
    sys.stdout.flush()
    saved = os.dup(1)
    try:
        with open(folder.parent / "flow_output.log", "w") as log:
            os.dup2(log.fileno(), 1)
            with contextlib.redirect_stdout(log):
                result = flow.run(folder)
    except Exception as error:
        raise BenchError(f"the flow failed: {type(error).__name__}: {error}") from None
    finally:
        sys.stdout.flush()
        os.dup2(saved, 1)
        os.close(saved)
    netlist, spef = (result.get(key) if isinstance(result, dict) else None for key in ("netlist", "spef"))
    for what, path in (("netlist", netlist), ("spef", spef)):
        if not path or not Path(path).is_file():
            raise BenchError(f"the flow returned no routed {what} (got {path!r}); see {folder / 'flow.log'}")
    return Path(netlist), Path(spef)


# MAIN

def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")

    found = analog(folder, header, netlist)
    analog_nw = found["conversion_energy_pj"] * 1e-12 * SCAN_HZ * 1e9 + found["sleep_nw"]
    print(f"conversion_us = {found['conversion2_us']:.4f}")
    print(f"conversion_energy_pj = {found['conversion_energy_pj']:.4f}")
    print(f"sleep_vdd_na = {found['sleep_vdd_na']:.4f}")
    print(f"sleep_vref_na = {found['sleep_vref_na']:.4f}")
    print(f"sleep_nw = {found['sleep_nw']:.4f}")
    print(f"analog_average_nw = {analog_nw:.4f}")
    sys.stdout.flush()

    # The logic's figure is the typical Liberty's, so at any other corner the bench stops at the
    # analog part and prints no average.
    if corner != LOGIC_CORNER:
        print(f"power: no logic power and no average at corner {corner}, only at {LOGIC_CORNER}", file=sys.stderr)
        return

    gates, parasitics = routed_logic(folder / "flow")
    logic = logic_power.activity_power(gates, parasitics, folder / "activity")
    print(f"logic_ticks = {logic['logic_ticks']:.0f}")
    print(f"logic_leakage_nw = {logic['logic_leakage_nw']:.4f}")
    print(f"logic_switching_nw = {logic['logic_switching_nw']:.4f}")
    print(f"logic_nw = {logic['logic_nw']:.4f}")
    print(f"average_nw = {analog_nw + logic['logic_nw']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, logic_power.PowerError, logic_power.leakage.SynthesisError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
