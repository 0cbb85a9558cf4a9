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
import cell_leakage  # noqa: E402
import logic_power  # noqa: E402

DECK = ROOT / "benches" / "power.sp"
FLOW = ROOT / "flow" / "run.py"
COSIM = ["rtl/counter.sv", "rtl/tracker.sv", "rtl/wake.sv", "rtl/suctrak_logic.sv", "rtl/gated_logic.sv",
         "rtl/suctrak_cosim.sv"]
BLOCKS = ["pad_frontend", "cdac_coarse", "cdac_fine", "cdac_driver", "comparator", "delay_settle", "delay_short",
          "logic_power", "keep"]
SCAN_HZ = 38
LIBERTY_VDD = 1.2             # the typical Liberty's supply, at which the switching energy is reported
COUNTED_VDD = 1.2             # every sleep current is counted at 1.2 V, as the average-power figure is defined
ANALOG = ["conversion2_us", "conversion_energy_pj", "sleep_vdd_na", "sleep_vref_na", "sleep_nw", "on_us", "recharge_pj",
          "rail_start_mv", "header_off_na"]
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
    """The flow in its own folder; returns its netlist, parasitics and cell counts."""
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
    netlist, spef, counts = (result.get(key) if isinstance(result, dict) else None for key in ("netlist", "spef", "counts"))
    for what, path in (("netlist", netlist), ("spef", spef)):
        if not path or not Path(path).is_file():
            raise BenchError(f"the flow returned no routed {what} (got {path!r}); see {folder / 'flow.log'}")
    if not counts:
        raise BenchError(f"the flow returned no cell counts; see {folder / 'flow.log'}")
    return Path(netlist), Path(spef), counts


# MAIN
# The average is the conversion energy of an unchanged pad pair and the rail's recharge, each once a
# scan, the always-on blocks' sleep current and the header's off current, and the gated logic's
# leakage while the header is on and its switching. The logic's leakage is the typical Liberty's,
# scaled to the corner by its cells simulated at both; its switching is the typical Liberty's at
# 1.2 V, scaled by the square of the corner's supply elsewhere (an estimate).

def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    conditions = {"process": environment("SIGNOFF_PROCESS"), "vdd": float(environment("SIGNOFF_VDD")),
                  "temp": float(environment("SIGNOFF_TEMP"))}

    found = analog(folder, header, netlist)
    if found["rail_start_mv"] > 50:
        raise BenchError(f"the rail meter's rail started at {found['rail_start_mv']:.1f} mV, not empty")
    conversion_nw = found["conversion_energy_pj"] * 1e-12 * SCAN_HZ * 1e9
    recharge_nw = found["recharge_pj"] * 1e-12 * SCAN_HZ * 1e9
    header_nw = found["header_off_na"] * COUNTED_VDD
    for name in ANALOG:
        print(f"{name} = {found[name]:.4f}")
    sys.stdout.flush()

    gates, parasitics, counts = routed_logic(folder / "flow")
    activity = logic_power.activity_power(gates, parasitics, folder / "activity")
    leakage_w, ratio = cell_leakage.leakage_at(counts, conditions, folder / "cells")
    liberty_text = logic_power.leakage.liberty_path("typical").read_text()
    rail_f = logic_power.rail_capacitance(parasitics, counts, liberty_text)
    on_s = found["on_us"] * 1e-6
    supply_scale = (conditions["vdd"] / LIBERTY_VDD) ** 2

    logic_leakage_nw = leakage_w * on_s * SCAN_HZ * 1e9
    logic_switching_nw = activity["switching_pj"] * supply_scale * 1e-12 * SCAN_HZ * 1e9
    logic_rail_nw = rail_f * conditions["vdd"] ** 2 * SCAN_HZ * 1e9
    average = (conversion_nw + found["sleep_nw"] + header_nw + recharge_nw + logic_rail_nw + logic_leakage_nw
               + logic_switching_nw)

    print(f"conversion_nw = {conversion_nw:.4f}")
    print(f"header_off_nw = {header_nw:.4f}")
    print(f"recharge_nw = {recharge_nw:.4f}")
    print(f"logic_ticks = {activity['logic_ticks']:.0f}")
    print(f"logic_powered_leakage_nw = {leakage_w * 1e9:.4f}")
    print(f"logic_leakage_ratio = {ratio:.4f}")
    print(f"logic_leakage_nw = {logic_leakage_nw:.4f}")
    print(f"logic_switching_pj = {activity['switching_pj']:.4f}")
    print(f"logic_switching_nw = {logic_switching_nw:.4f}")
    print(f"logic_rail_pf = {rail_f * 1e12:.4f}")
    print(f"logic_rail_nw = {logic_rail_nw:.4f}")
    print(f"average_nw = {average:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, logic_power.PowerError, logic_power.leakage.SynthesisError, cell_leakage.LeakageError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
