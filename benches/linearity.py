#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FULL_SCALE = 543
FINE_BITS = 6
COARSE_BITS = 4
COMMON_SHARE = 0.49           # pad common mode over vref
OFFSET_RANGE = 0.025          # volts either side of zero
OFFSET_RESOLUTION = 1e-5
TIMING = {"settle_ns": 71.1, "short_ns": 6.8, "decide_ns": 2.2}   # typical block figures
MODEL_SOURCES = ["rtl/counter.sv", "rtl/tracker.sv", "rtl/wake.sv", "rtl/suctrak_logic.sv", "rtl/gated_logic.sv",
                 "model/suctrak_model.sv", "model/tb_linearity.sv"]
PARAMETERS = (["vref", "cz1", "cz2", "cp1", "cp2"]
              + [f"fine{side}_{bit}" for side in (1, 2) for bit in range(FINE_BITS)]
              + [f"coarse{side}_{bit}" for side in (1, 2) for bit in range(COARSE_BITS)]
              + ["offset", "settle_ns", "short_ns", "decide_ns"])
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SPICE_FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b.*$|^.*(timestep too small|simulation\(s\) aborted|no such vector|"
                           r"undefined parameter|unable to open|too (few|many) parameters).*$")


class BenchError(Exception):
    """The bench can't give its figures."""


# CAPACITANCE DECK
# Each capacitance is the imaginary part of a meter's current at 10 kHz with one source excited,
# over omega. The charge of a transient ramp read the nominal coarse MSB of side 2 0.24 % high,
# 0.3 LSB at its toggle, while the small-signal current is exact for the linear capacitors. One
# instance of each block serves every measure, so that the bits and the totals that are subtracted
# from each other carry the same mismatch draw.

FREQUENCY = 1e4


def bit_nodes(prefix, side, bits):
    return [f"{prefix}{side}_{bit}" for bit in reversed(range(bits))]


def capacitance_plan():
    """(source, [(capacitance, meter, sign)]) for each excited source. A meter's current is positive when its
    node takes in charge, so a neighbour's plate gives a positive current and the meter's own source a
    negative one."""
    plan = []
    for block, bits in (("fine", FINE_BITS), ("coarse", COARSE_BITS)):
        for side in (1, 2):
            plan += [(f"v{node}", [(node, f"v{block}_top{side}", 1)]) for node in bit_nodes(block, side, bits)]
        plan += [(f"v{block}_top{side}", [(f"{block}_top{side}", f"v{block}_top{side}", -1)]) for side in (1, 2)]
    plan += [("vreference", [("cz1", "vpad1", 1), ("cz2", "vpad2", 1)]),
             ("vpad1", [("pad1_total", "vpad1", -1)]),
             ("vpad2", [("pad2_total", "vpad2", -1)]),
             ("vinp", [("comparator_inp", "vinp", -1)]),
             ("vinn", [("comparator_inn", "vinn", -1)])]
    return plan


def capacitance_deck(header, netlist):
    common = f"{{{COMMON_SHARE}*vref}}"
    fine = ["fine_top1", "fine_top2", *bit_nodes("fine", 1, FINE_BITS), *bit_nodes("fine", 2, FINE_BITS)]
    coarse = ["coarse_top1", "coarse_top2", *bit_nodes("coarse", 1, COARSE_BITS), *bit_nodes("coarse", 2, COARSE_BITS)]
    lines = ["Linearity bench: CDAC bits, Cz and pad parasitics", f'.include "{header}"', f'.include "{netlist}"', "",
             "* FINE AND COARSE ARRAYS",
             "* Tops at the pad common mode, bottom plates low"]
    lines += [f"V{node} {node} 0 dc {common if 'top' in node else 0} ac 0" for node in fine + coarse]
    lines += [f"Xfine {' '.join(fine)} 0 cdac_fine",
              f"Xcoarse {' '.join(coarse)} cdac_coarse",
              "",
              "* PAD FRONT END",
              "* Reset open and pull high, as in a conversion",
              f"Vpad1 pad1 0 dc {common} ac 0",
              f"Vpad2 pad2 0 dc {common} ac 0",
              "Vreset reset 0 dc 0",
              "Vpull pull 0 dc {vdd}",
              "Vreference reference 0 dc {vref} ac 0",
              "Vsupply supply 0 dc {vdd}",
              "Xfront pad1 pad2 reset pull reference supply 0 pad_frontend",
              "",
              "* COMPARATOR IN ITS RESET PHASE",
              f"Vinp inp 0 dc {common} ac 0",
              f"Vinn inn 0 dc {common} ac 0",
              "Vclock clock 0 dc 0",
              "Xcomparator inp inn clock outp outn supply 0 comparator",
              "Xloadp loadp outp supply 0 sg13g2_buf_1",
              "Xloadn loadn outn supply 0 sg13g2_buf_1",
              "",
              ".control"]
    for source, measures in capacitance_plan():
        lines += [f"alter @{source}[acmag] = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
        for name, meter, sign in measures:
            lines += [f"let {name} = {sign} * imag(i({meter})) / (2 * pi * {FREQUENCY:g})", f"print {name}"]
        lines.append(f"alter @{source}[acmag] = 0")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def printed_values(text, names):
    """The last value that ngspice printed under each name, as 'name = number'."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(?:\w+\.)?(\w+)\s*=\s*(\S+)", text):
        found[name.lower()] = value
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"ngspice printed no value for {name}")
        if not re.fullmatch(NUMBER, found[name]):
            raise BenchError(f"ngspice printed {found[name]!r} for {name}")
        values[name] = float(found[name])
    return values


def capacitances(text):
    """Each measured capacitance in farads, from the capacitance deck's log."""
    names = [name for _, measures in capacitance_plan() for name, *_ in measures]
    found = printed_values(text, names)
    for name in names:
        if not found[name] > 0:
            raise BenchError(f"the capacitance {name} came out at {found[name]:.4g} F")
    return found


def model_parameters(capacitance, vref, offset):
    """The model's parameters from the measured capacitances (farads) and the comparator offset (volts)."""
    values = {"vref": vref, "offset": offset, **TIMING}
    for side in (1, 2):
        fine = [capacitance[f"fine{side}_{bit}"] for bit in range(FINE_BITS)]
        coarse = [capacitance[f"coarse{side}_{bit}"] for bit in range(COARSE_BITS)]
        values |= {f"fine{side}_{bit}": value for bit, value in enumerate(fine)}
        values |= {f"coarse{side}_{bit}": value for bit, value in enumerate(coarse)}
        values[f"cz{side}"] = capacitance[f"cz{side}"]
        values[f"cp{side}"] = (capacitance[f"pad{side}_total"] - capacitance[f"cz{side}"]
                               + capacitance["comparator_" + ("inp" if side == 1 else "inn")]
                               + capacitance[f"fine_top{side}"] - sum(fine)
                               + capacitance[f"coarse_top{side}"] - sum(coarse))
        if not values[f"cp{side}"] > 0:
            raise BenchError(f"the parasitic of pad {side} came out at {values[f'cp{side}']:.4g} F")
    return values


def coarse_to_fine(values):
    """The mean coarse unit over the mean fine unit, both sides together."""
    coarse = sum(values[f"coarse{side}_{bit}"] for side in (1, 2) for bit in range(COARSE_BITS)) / (2 * (2 ** COARSE_BITS - 1))
    fine = sum(values[f"fine{side}_{bit}"] for side in (1, 2) for bit in range(FINE_BITS)) / (2 * (2 ** FINE_BITS - 1))
    return coarse / fine


# OFFSET DECK
# Bisection on the pad difference in one run, so that the sample's mismatch holds for every trial.
# Each trial starts from the operating point and reads the first decision.

OFFSET_TRIALS = math.ceil(math.log2(2 * OFFSET_RANGE / OFFSET_RESOLUTION))


def offset_deck(header, netlist):
    return f"""Linearity bench: comparator offset by bisection
.include "{header}"
.include "{netlist}"

.param difference=0

* SUPPLIES
Vsupply supply_source 0 {{vdd}}
Rsupply supply_source supply 10
Vlogic logic_source 0 {{vdd}}
Rlogic logic_source logic 10

* CLOCK
Vclock clock_source 0 pulse(0 {{vdd}} 5n 100p 100p 30n 100n)
Xclock clock clock_source logic 0 sg13g2_buf_1

* PADS
Vpad1 source1 0 {{{COMMON_SHARE}*vref + difference/2}}
Vpad2 source2 0 {{{COMMON_SHARE}*vref - difference/2}}
Rpad1 source1 inp 1k
Rpad2 source2 inn 1k
Cpad1 inp 0 15p
Cpad2 inn 0 15p

Xcomparator inp inn clock outp outn supply 0 comparator
Xloadp loadp outp logic 0 sg13g2_buf_1
Xloadn loadn outn logic 0 sg13g2_buf_1

.csparam half={{vdd/2}}

.control
save outp outn

* The first two trials hold the ends of the range, and each later one halves it. The step is
* capped at 0.1 ns, because a latch regeneration taken in a longer step stops ngspice 45.
let offset_low = -{OFFSET_RANGE}
let offset_high = {OFFSET_RANGE}
let trial = 0
let undecided = 0
let wrong_ends = 0
while trial < {OFFSET_TRIALS + 2}
  let trial_difference = (offset_low + offset_high) / 2
  if trial = 0
    let trial_difference = offset_low
  end
  if trial = 1
    let trial_difference = offset_high
  end
  alterparam difference = $&trial_difference
  reset
  tran 0.1n 40n 0 0.1n
  let p_end = -1
  let n_end = -1
  meas tran p_end find v(outp) at=34n
  meas tran n_end find v(outn) at=34n
  print trial_difference p_end n_end
  if p_end > half & n_end < half
    if trial = 0
      let wrong_ends = wrong_ends + 1
    end
    if trial > 1
      let offset_high = trial_difference
    end
  else
    if n_end > half & p_end < half
      if trial = 1
        let wrong_ends = wrong_ends + 1
      end
      if trial > 1
        let offset_low = trial_difference
      end
    else
      let undecided = undecided + 1
    end
  end
  let trial = trial + 1
end
let trials = trial
print trials undecided wrong_ends
print offset_low
print offset_high
.endc
.end
"""


def offset(text):
    """The comparator offset in volts from the offset deck's log."""
    values = printed_values(text, ["trials", "undecided", "wrong_ends", "offset_low", "offset_high"])
    if values["trials"] != OFFSET_TRIALS + 2:
        raise BenchError(f"the bisection ran {values['trials']:g} trials, not {OFFSET_TRIALS + 2}")
    if values["undecided"]:
        raise BenchError(f"the comparator left {values['undecided']:g} trials undecided")
    if values["wrong_ends"]:
        raise BenchError(f"the offset lies outside +-{OFFSET_RANGE * 1e3:g} mV")
    if not 0 < values["offset_high"] - values["offset_low"] <= OFFSET_RESOLUTION:
        raise BenchError(f"the bisection ended {values['offset_low']:.6g} V to {values['offset_high']:.6g} V")
    return (values["offset_low"] + values["offset_high"]) / 2


# RUNS

def run(command, folder, log):
    """Run a tool in the folder with its output in the log, and return that output."""
    with open(folder / log, "w") as stream:
        done = subprocess.run([str(word) for word in command], cwd=folder, stdin=subprocess.DEVNULL, stdout=stream,
                              stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    if done.returncode != 0:
        last = [line for line in text.splitlines() if line.strip()][-3:]
        raise BenchError(f"{Path(command[0]).name} exited with {done.returncode}: {' / '.join(last)}; see {folder / log}")
    return text


def simulate(deck, folder, name):
    (folder / f"{name}.sp").write_text(deck)
    text = run(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], folder, f"{name}.log")
    if failure := SPICE_FAILURE.search(text):
        raise BenchError(f"ngspice failed in {name}.sp: {failure[0].strip()}; see {folder / name}.log")
    return text


# PARAMETER FILE

def write_parameters(path, values, heading):
    if missing := [name for name in PARAMETERS if name not in values]:
        raise BenchError(f"the parameters lack {', '.join(missing)}")
    if extra := [name for name in values if name not in PARAMETERS]:
        raise BenchError(f"the model takes no parameter {', '.join(extra)}")
    if wrong := [name for name in PARAMETERS if not math.isfinite(values[name])]:
        raise BenchError(f"the parameters {', '.join(wrong)} are not numbers")
    lines = [f"# {heading}"] + [f"{name} = {values[name]:.10g}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


# SWEEP

def read_sweep(path):
    """{'up': [(difference, code)], 'down': [...]} in sweep order, from the model's sweep file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    sweeps = {"up": [], "down": []}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        garbled = BenchError(f"{path}:{number} is not 'up|down DIFFERENCE CODE done|overrun': {line.strip()!r}")
        if len(words) != 4 or words[0] not in sweeps or words[3] not in ("done", "overrun") or not re.fullmatch(NUMBER, words[1]):
            raise garbled
        if not re.fullmatch(r"\d+", words[2]) or int(words[2]) > FULL_SCALE:
            raise garbled
        if words[3] == "overrun":
            raise BenchError(f"{path}:{number}: the conversion at {float(words[1]):.6g} F ended in overrun")
        sweeps[words[0]].append((float(words[1]), int(words[2])))
    for direction, points in sweeps.items():
        if len(points) < 2:
            raise BenchError(f"{path} holds no {direction} sweep")
        steps = [(after[0] - before[0]) * (1 if direction == "up" else -1) for before, after in zip(points, points[1:])]
        if min(steps) <= 0:
            raise BenchError(f"the {direction} sweep in {path} does not move its difference one way")
    return sweeps


def transitions(points, direction):
    """T[n] for n = 1 to 543, the difference at which the code first passes between n - 1 and n in the sweep's
    direction, midway between the two points around the change, and the number of steps against that direction."""
    found, reversals = {}, 0
    for (before, code_before), (after, code_after) in zip(points, points[1:]):
        crossed = range(code_before + 1, code_after + 1) if direction == "up" else range(code_after + 1, code_before + 1)
        reversals += code_after < code_before if direction == "up" else code_after > code_before
        for code in crossed:
            found.setdefault(code, (before + after) / 2)
    if missing := [code for code in range(1, FULL_SCALE + 1) if code not in found]:
        raise BenchError(f"the {direction} sweep never passes between codes {missing[0] - 1} and {missing[0]}")
    return [math.nan] + [found[code] for code in range(1, FULL_SCALE + 1)], reversals


def linearity(edges):
    """LSB, DNL(n) for n = 1 to 542 and INL(n) for n = 1 to 543 (lists from n = 1), from the transitions."""
    lsb = (edges[FULL_SCALE] - edges[1]) / (FULL_SCALE - 1)
    if not lsb > 0:
        raise BenchError("the last transition does not lie above the first")
    dnl = [(edges[code + 1] - edges[code]) / lsb - 1 for code in range(1, FULL_SCALE)]
    inl = [(edges[code] - edges[1]) / lsb - (code - 1) for code in range(1, FULL_SCALE + 1)]
    return lsb, dnl, inl


def figures(sweeps, table=None):
    """The worst DNL and INL over both directions, the mean LSB and span, and the steps against the sweep."""
    results = {}
    for direction in ("up", "down"):
        edges, reversals = transitions(sweeps[direction], direction)
        lsb, dnl, inl = linearity(edges)
        results[direction] = {"edges": edges, "reversals": reversals, "lsb": lsb, "dnl": dnl, "inl": inl}
    if table:
        rows = ["code,up_f,down_f,up_dnl_lsb,down_dnl_lsb,up_inl_lsb,down_inl_lsb"]
        for code in range(1, FULL_SCALE + 1):
            cells = [results[direction]["edges"][code] for direction in ("up", "down")]
            cells += [results[direction]["dnl"][code - 1] if code < FULL_SCALE else math.nan for direction in ("up", "down")]
            cells += [results[direction]["inl"][code - 1] for direction in ("up", "down")]
            rows.append(f"{code}," + ",".join(f"{value:.6g}" for value in cells))
        Path(table).write_text("\n".join(rows) + "\n")
    lsb = sum(result["lsb"] for result in results.values()) / 2
    return {"dnl_lsb": max(max(map(abs, result["dnl"])) for result in results.values()),
            "inl_lsb": max(max(map(abs, result["inl"])) for result in results.values()),
            "lsb_ff": lsb * 1e15,
            "span_pf": lsb * (FULL_SCALE - 1) * 1e12,
            "reversals": sum(result["reversals"] for result in results.values())}


# MAIN

def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"${name} is not set: the bench runs under signoff (signoff sim signoff/suctrak.toml linearity)")
    return value


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    corner, seed, vref = environment("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_SEED", ""), float(environment("SIGNOFF_VREF"))
    only = os.environ.get("LINEARITY_PARAMS", "")

    capacitance = capacitances(simulate(capacitance_deck(header, netlist), folder, "capacitance"))
    comparator_offset = offset(simulate(offset_deck(header, netlist), folder, "offset"))
    values = model_parameters(capacitance, vref, comparator_offset)

    # PARAMETER FILE
    where = f"corner {corner}" + (f", mismatch sample {seed}" if seed else ", no mismatch")
    if only:
        command = f"LINEARITY_PARAMS={only} signoff sim signoff/suctrak.toml linearity --corner {corner} --samples 0"
        heading = command if not seed else f"benches/linearity.py under signoff, {where}"
        write_parameters(ROOT / only, values, heading)
    parameters = folder / "linearity.params"
    write_parameters(parameters, values, f"benches/linearity.py under signoff, {where}")
    print(f"offset_mv = {comparator_offset * 1e3:.4f}")
    print(f"coarse_to_fine = {coarse_to_fine(values):.4f}")
    if only:
        return

    # MODEL SWEEP
    image, sweep = folder / "linearity.vvp", folder / "sweep.txt"
    sweep.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", image, *(ROOT / source for source in MODEL_SOURCES)], folder, "model_build.log")
    run(["vvp", image, f"+params={parameters}", f"+out={sweep}"], folder, "model_sweep.log")
    found = figures(read_sweep(sweep), folder / "linearity.csv")
    print(f"dnl_lsb = {found['dnl_lsb']:.4f}")
    print(f"inl_lsb = {found['inl_lsb']:.4f}")
    print(f"lsb_ff = {found['lsb_ff']:.4f}")
    print(f"span_pf = {found['span_pf']:.4f}")
    print(f"reversals = {found['reversals']}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
