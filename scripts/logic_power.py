#!/usr/bin/env python3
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

TOP = "suctrak_logic"
BENCH = ROOT / "benches" / "logic_activity.sv"
MODEL = [ROOT / "rtl" / "gated_logic.sv", ROOT / "model" / "suctrak_model.sv"]
PARAMS = ROOT / "model" / "typical.params"
CELL_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
SCOPE = "logic_activity/model/u_gated/u_logic"
CLOCK_PORT = "tick"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PowerError(Exception):
    """The activity run or the power report can't give a figure."""


def tool(name):
    found = shutil.which(name)
    if not found:
        raise PowerError(f"{name} is not installed")
    return found


def run(command, folder, log):
    """Run a tool in the folder with its output in the log, and return that output."""
    with open(folder / log, "w") as stream:
        done = subprocess.run([str(word) for word in command], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=stream, stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    if done.returncode != 0:
        last = [line for line in text.splitlines() if line.strip()][-3:]
        raise PowerError(f"{Path(command[0]).name} exited with {done.returncode}: {' / '.join(last)}; see {folder / log}")
    return text


# ACTIVITY

def cell_models():
    kit = os.environ.get("PDK_ROOT", "")
    folder = Path(kit) / CELL_MODELS
    files = [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]
    if not kit or not all(path.is_file() for path in files):
        raise PowerError(f"the kit's cell models are not in {folder}: set PDK_ROOT to the folder that holds ihp-sg13g2")
    return files


def simulate_activity(netlist, folder):
    """Run the gate netlist inside the model over the on-time of one scan; return the VCD and the bench's figures."""
    image, vcd = folder / "activity.vvp", folder / "activity.vcd"
    vcd.unlink(missing_ok=True)
    sources = [*cell_models(), Path(netlist).resolve(), *MODEL, BENCH]
    run([tool("iverilog"), "-g2012", "-DGATE_LEVEL", "-s", "logic_activity", "-o", image, *sources], folder,
        "activity_build.log")
    text = run([tool("vvp"), "-n", image, f"+params={PARAMS}", f"+vcd={vcd}"], folder, "activity.log")
    figures = {name: float(value) for name, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})\s*$", text)}
    for name in ("on_ns", "ticks", "conversions", "overruns"):
        if name not in figures:
            raise PowerError(f"the activity bench printed no {name}; see {folder / 'activity.log'}")
    if not vcd.is_file():
        raise PowerError(f"the activity bench wrote no {vcd}")
    return vcd, figures


def clock_rises(vcd, scope=SCOPE, port=CLOCK_PORT):
    """Rising edges of the logic's clock port in the VCD, and the VCD's span in seconds."""
    unit = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
    text = Path(vcd).read_text(errors="replace")
    found = re.search(r"\$timescale\s+(\d+)\s*(\w+)\s+\$end", text)
    if not found or found[2] not in unit:
        raise PowerError(f"{vcd} has no timescale that can be read")
    scale = int(found[1]) * unit[found[2]]
    path, identifier = [], None
    header, _, changes = text.partition("$enddefinitions")
    for words in re.findall(r"\$(scope|upscope|var)\b(.*?)\$end", header, re.S):
        kind, fields = words[0], words[1].split()
        if kind == "scope":
            path.append(fields[1])
        elif kind == "upscope":
            path.pop()
        elif "/".join(path) == scope and fields[3] == port:
            identifier = fields[2]
    if identifier is None:
        raise PowerError(f"{vcd} holds no {scope}/{port}")
    times = [int(stamp) for stamp in re.findall(r"(?m)^#(\d+)\s*$", changes)]
    if len(times) < 2:
        raise PowerError(f"{vcd} holds fewer than two time stamps")
    rises, level = 0, None
    for value in re.findall(rf"(?m)^([01xzXZ]){re.escape(identifier)}\s*$", changes):
        rises += level == "0" and value == "1"
        level = value
    return rises, (times[-1] - times[0]) * scale


# POWER

def session(netlist, spef, vcd, period_ns, liberty, scope=SCOPE, top=TOP):
    # The clock is virtual, so that no pin takes its activity from a clock definition: OpenSTA seeds
    # clock pins from the clock and not from the VCD. Its period is the VCD's own mean tick period.
    lines = [f"read_liberty {liberty}",
             f"read_verilog {Path(netlist).resolve()}",
             f"link_design {top}"]
    if spef:
        lines += [f"read_spef {Path(spef).resolve()}",
                  "report_parasitic_annotation -report_unannotated"]
    lines += [f"create_clock -name tick_mean -period {period_ns:.6g}",
              f"read_vcd -scope {scope} {Path(vcd).resolve()}",
              "report_activity_annotation -report_unannotated",
              f"puts \"tick_activity [get_property [get_ports {CLOCK_PORT}] activity]\"",
              "report_power -digits 6",
              "exit"]
    return "\n".join(lines) + "\n"


def power_figures(text, spef):
    """Leakage and internal plus switching power in watts from the session's log."""
    if problems := re.findall(r"(?m)^(?:Error|Warning)\b.*$", text):
        raise PowerError(f"OpenSTA reported: {' / '.join(problems[:3])}")
    annotation = re.search(r"(?m)^unannotated\s+(\d+)\s*$", text)
    if not annotation:
        raise PowerError("the session printed no activity annotation")
    vcd_pins = re.search(r"(?m)^vcd\s+(\d+)\s*$", text)
    if int(annotation[1]) or not vcd_pins or not int(vcd_pins[1]):
        listed = text[annotation.end():].split("Group", 1)[0].split()[2:]
        raise PowerError(f"{annotation[1]} pins have no activity from the VCD: {' '.join(listed[:8])}")
    if spef:
        parasitics = re.search(r"(?m)^Found (\d+) unannotated drivers\.", text)
        partial = re.search(r"(?m)^Found (\d+) partially unannotated drivers\.", text)
        if not parasitics or not partial:
            raise PowerError("the session printed no parasitic annotation")
        if int(parasitics[1]) or int(partial[1]):
            raise PowerError(f"{parasitics[1]} nets have no parasitics and {partial[1]} have only some")
    rows = {name: [float(value) for value in values.split()]
            for name, values in re.findall(rf"(?m)^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+((?:{NUMBER}\s+){{3}}{NUMBER})", text)}
    if "Total" not in rows or "Clock" not in rows:
        raise PowerError("the session printed no power table")
    if any(rows["Clock"]):
        raise PowerError("the clock group holds power, so some pins took their activity from a clock definition")
    internal, switching, leakage_w, total = rows["Total"]
    if not abs(internal + switching + leakage_w - total) <= 1e-6 * total:
        raise PowerError(f"the power table's total {total:g} W is not the sum of its parts")
    tick = re.search(rf"(?m)^tick_activity ({NUMBER}) ({NUMBER}) (\w+)\s*$", text)
    if not tick or tick[3] != "vcd":
        raise PowerError("the tick port's activity is not the VCD's")
    return {"leakage": leakage_w, "switching": internal + switching, "tick_density": float(tick[1])}


def logic_power(netlist, spef, vcd, folder):
    """The logic's power figures from one OpenSTA session."""
    folder = Path(folder)
    rises, span = clock_rises(vcd)
    if not rises:
        raise PowerError(f"the clock port never rises in {vcd}")
    period_ns = span / rises * 1e9
    script = folder / "logic_power.tcl"
    script.write_text(session(netlist, spef, vcd, period_ns, leakage.liberty_path("typical")))
    text = run([tool("sta"), "-no_init", "-no_splash", "-exit", script.name], folder, "logic_power.log")
    found = power_figures(text, spef)
    if abs(found["tick_density"] * span - 2 * rises) > 0.01 * 2 * rises:
        raise PowerError(f"OpenSTA reads {found['tick_density']:g} transitions a second on tick, the VCD {2 * rises / span:g}")
    return {"tick_rises_per_s": rises / span, "logic_leakage_nw": found["leakage"] * 1e9,
            "logic_switching_nw": found["switching"] * 1e9,
            "logic_nw": (found["leakage"] + found["switching"]) * 1e9}


def rail_capacitance(spef, counts, liberty_text):
    """The routed logic's net capacitance in farads: the SPEF's wires and every cell's input pins."""
    text = Path(spef).read_text()
    unit = re.search(r"(?m)^\*C_UNIT\s+(\d+)\s+(\w+)", text)
    scale = {"FF": 1e-15, "PF": 1e-12}.get(unit[2].upper()) if unit else None
    if scale is None:
        raise PowerError(f"{spef} gives no *C_UNIT in FF or PF")
    nets = re.findall(rf"(?m)^\*D_NET\s+\S+\s+({NUMBER})", text)
    if not nets:
        raise PowerError(f"{spef} holds no nets")
    pins = leakage.input_capacitance(liberty_text)
    missing = sorted(cell for cell in counts if cell not in pins)
    if missing:
        raise PowerError(f"the Liberty gives no pins for {', '.join(missing)}")
    return sum(float(value) for value in nets) * int(unit[1]) * scale + sum(
        count * pins[cell] for cell, count in counts.items())


def activity_power(netlist, spef, folder):
    """Switching energy of one scan's on-time, from the activity run and the power session in one folder.

    The VCD spans the time that the header is on, so OpenSTA's average power over it, times that
    time, is the energy of one scan. Its leakage is the typical Liberty's at 25 C over the same time.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vcd, bench = simulate_activity(netlist, folder)
    figures = logic_power(netlist, spef, vcd, folder)
    on_s = bench["on_ns"] * 1e-9
    in_vcd = figures["tick_rises_per_s"] * on_s
    if abs(in_vcd - bench["ticks"]) > 0.01 * max(bench["ticks"], 1):
        raise PowerError(f"the VCD holds {in_vcd:.2f} tick rises over the on-time, and the activity bench counted "
                         f"{bench['ticks']:.0f}")
    return {"logic_ticks": bench["ticks"], "on_ns": bench["on_ns"],
            "switching_pj": figures["logic_switching_nw"] * 1e-9 * on_s * 1e12,
            "leakage_typical_nw": figures["logic_leakage_nw"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Power of the gate-level logic at typical, from its activity over one scan's on-time.")
    parser.add_argument("--netlist", required=True, help="gate netlist of suctrak_logic")
    parser.add_argument("--spef", help="its parasitics (without them only pin loads switch)")
    parser.add_argument("--vcd", help="activity of the logic instance (default: run benches/logic_activity.sv)")
    parser.add_argument("--dir", default="build/logic_power", help="work folder")
    args = parser.parse_args(argv)
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if args.vcd:
            figures = logic_power(args.netlist, args.spef, args.vcd, folder)
        else:
            figures = activity_power(args.netlist, args.spef, folder)
    except (PowerError, leakage.SynthesisError) as problem:
        print(f"logic_power: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.0f}" if name == "logic_ticks" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
