#!/usr/bin/env python3
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "scripts")]

import conversion_report  # noqa: E402
import linearity  # noqa: E402
from linearity import BenchError  # noqa: E402

DECK = ROOT / "benches" / "staircase.sp"
BENCHES = ROOT / "benches"
KEPT_INCLUDES = [ROOT / "cells" / "suctrak.sp", ROOT / "benches" / "capacitance_meters.sp"]
MODEL_SOURCES = [source for source in linearity.MODEL_SOURCES if not source.endswith("tb_linearity.sv")] + [
    "model/tb_staircase.sv"]
LEAF_CELLS = ["pad_frontend", "cdac_coarse", "cdac_fine", "cdac_driver", "comparator", "delay_settle", "delay_short",
              "logic_power", "keep"]
KIT_CELLS = "sg13g2_stdcell.spice"
DECISION_MV = 2.0             # comparator input difference for its decision time, a few LSB at the pads
RUN_STATISTICS = {"Transient timepoints": "time_points", "Rejected timepoints": "rejected_points",
                  "Transient iterations": "iterations"}


# TRANSISTOR DECK
# The staircase deck with its includes spelled out for a run under signoff. The header and netlist
# take the place of the fixture's kit and block lines and of the deck's own vdd and vref, and the
# co-simulated logic is reached through the project's root.



def expand(path):
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        where = f"{path.relative_to(ROOT)}:{number}"
        if keyword == ".lib":
            continue
        if keyword == ".include":
            if len(words) != 2:
                raise BenchError(f"{where} is not a plain include: {line.strip()!r}")
            name = words[1].strip('"')
            target = (path.parent / name).resolve()
            if target.name == KIT_CELLS or target.stem in LEAF_CELLS:
                continue
            if not target.is_file():
                raise BenchError(f"{where} includes {name}, which is missing")
            if target in KEPT_INCLUDES:
                lines.append(f'.include "{target}"')
            elif target.parent == BENCHES and target.suffix == ".sp":
                lines += expand(target)
            else:
                raise BenchError(f"{where} includes {name}, which the staircase bench does not know")
            continue
        if keyword == ".param" and re.search(r"(?i)\b(vdd|vref)\s*=", line):
            if re.sub(r"(?i)\b(vdd|vref)\s*=\s*\S+", "", line[len(words[0]):]).strip():
                raise BenchError(f"{where} sets vdd or vref together with other parameters")
            continue
        if keyword == ".end":
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def transistor_deck(header, netlist):
    body = expand(DECK)
    if body and not body[0].startswith(("*", ".")) and body[0].strip():
        body = body[1:]
    if any("$ROOT" in line for line in body):
        raise BenchError("the deck still names $ROOT")
    return "\n".join(["Staircase bench: the whole converter", f'.include "{header}"', f'.include "{netlist}"', *body,
                      "",
                      "* RUN STATISTICS",
                      ".control",
                      "setplot tran1",
                      "rusage traniter tranpoints rejected",
                      ".endc",
                      ".end", ""])


def run_statistics(text):
    found = {}
    for label, name in RUN_STATISTICS.items():
        if match := re.search(rf"(?m)^{label}\s*=\s*(\d+)\s*$", text):
            found[name] = int(match[1])
    if missing := [name for name in RUN_STATISTICS.values() if name not in found]:
        raise BenchError(f"the transistor log lacks {', '.join(missing)}")
    return found


# SCHEDULE
# The deck's own scan timing and sensors, so that the model runs exactly the deck's staircase.

def schedule(deck):
    params = {}
    for line in re.findall(r"(?im)^\.param\s+(.*)$", deck.read_text()):
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)(?=\s|$)", line):
            params[name.lower()] = value
    timing = {}
    for name in ("first", "scan_high", "scan_low"):
        if name not in params:
            raise BenchError(f"{deck.name} gives no {name}")
        timing[name] = conversion_report.number(params[name])
    scans = sorted(int(name.split("_")[1]) for name in params if re.fullmatch(r"pad1_\d+", name))
    if not scans or scans != list(range(1, len(scans) + 1)):
        raise BenchError(f"{deck.name} does not number its scans 1, 2, 3 and on")
    return timing, len(scans)


# TIMING DECK
# Both delay chains and the comparator at the corner, loaded as in the converter. The second
# request of each chain is timed, because the first follows run's rise.

def timing_deck(header, netlist):
    return f"""Staircase bench: delay chains and comparator decision
.include "{header}"
.include "{netlist}"

* SUPPLIES
Vsupply supply_source 0 {{vdd}}
Rsupply supply_source supply 10

* RUN
Vrun run_source 0 pwl(0 0 100n 0 100.2n {{vdd}})
Xrun run run_source supply 0 sg13g2_buf_1
XCWrun run 0 cparasitic c=10f

* DELAY CHAINS
Vrequest request_source 0 pwl(0 0 200n 0 200.2n {{vdd}} 500n {{vdd}} 500.2n 0 700n 0 700.2n {{vdd}} 1000n {{vdd}} 1000.2n 0)
Xrequest request request_source supply 0 sg13g2_buf_1
XCWrequest request 0 cparasitic c=5f
Xsettle request sampled run supply 0 delay_settle
XCWsampled sampled 0 cparasitic c=5f
Vstep step_source 0 pwl(0 0 200n 0 200.2n {{vdd}} 250n {{vdd}} 250.2n 0 300n 0 300.2n {{vdd}} 350n {{vdd}} 350.2n 0)
Xstep step step_source supply 0 sg13g2_buf_1
XCWstep step 0 cparasitic c=5f
Xshort step tick run supply 0 delay_short
XCWtick tick 0 cparasitic c=5f
Xtick tick_load tick supply 0 sg13g2_buf_1

* COMPARATOR
* Pad 1 above pad 2 by {DECISION_MV:g} mV at the common mode of a conversion, clocked once
Vpad1 source1 0 {{0.49*vref + {DECISION_MV / 2:g}m}}
Vpad2 source2 0 {{0.49*vref - {DECISION_MV / 2:g}m}}
Rpad1 source1 inp 1k
Rpad2 source2 inn 1k
Cpad1 inp 0 15p
Cpad2 inn 0 15p
Vclock clock_source 0 pwl(0 0 1200n 0 1200.2n {{vdd}} 1300n {{vdd}} 1300.2n 0)
Xclock clock clock_source supply 0 sg13g2_buf_1
XCWclock clock 0 cparasitic c=10f
Xcomparator inp inn clock outp outn supply 0 comparator
XCWoutp outp 0 cparasitic c=5f
XCWoutn outn 0 cparasitic c=5f
Xloadp loadp outp supply 0 sg13g2_buf_1
Xloadn loadn outn supply 0 sg13g2_buf_1

.csparam half={{vdd/2}}

.control
save request sampled step tick clock outp outn
* The step is capped at 0.1 ns, because a latch regeneration taken in a longer step stops ngspice 45.
tran 0.1n 1400n 0 0.1n
let settle_delay = -1
let short_delay = -1
let decide_delay = -1
let wrong_side = -1
meas tran settle_delay trig v(request) val=$&half rise=2 targ v(sampled) val=$&half rise=2
meas tran short_delay trig v(step) val=$&half rise=2 targ v(tick) val=$&half rise=2
meas tran decide_delay trig v(clock) val=$&half rise=1 targ v(outp) val=$&half rise=1
meas tran wrong_side max v(outn) from=1200n to=1300n
let settle_ns = settle_delay * 1e9
let short_ns = short_delay * 1e9
let decide_ns = decide_delay * 1e9
let outn_high = wrong_side gt half
print settle_ns short_ns decide_ns outn_high
.endc
.end
"""


def timing(text):
    values = linearity.printed_values(text, ["settle_ns", "short_ns", "decide_ns", "outn_high"])
    if values["outn_high"]:
        raise BenchError("the comparator raised outn with pad 1 above pad 2")
    for name in ("settle_ns", "short_ns", "decide_ns"):
        if not values[name] > 0:
            raise BenchError(f"the timing deck found no edge for {name}")
    return {name: values[name] for name in ("settle_ns", "short_ns", "decide_ns")}


# MODEL RESULTS

def read_model(path, scans):
    """One (ending, code, time in us) a scan, and the model's comparison count, from tb_staircase's file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != scans + 1 or lines[-1][0] != "decisions" or len(lines[-1]) != 2 or not lines[-1][1].isdigit():
        raise BenchError(f"{path} does not hold {scans} scans and a count of decisions")
    records = []
    for number, words in enumerate(lines[:-1], start=1):
        garbled = BenchError(f"{path}:{number} is not 'SCAN done|overrun|none COARSE FINE TIME_NS': {' '.join(words)!r}")
        if len(words) != 5 or words[0] != str(number) or words[1] not in ("done", "overrun", "none"):
            raise garbled
        try:
            coarse, fine, time_ns = int(words[2]), int(words[3]), float(words[4])
        except ValueError:
            raise garbled from None
        if words[1] == "none":
            records.append({"how": "none", "code": None, "time_us": None})
        elif 0 <= coarse < 16 and 0 <= fine < 64 and time_ns > 0:
            records.append({"how": words[1], "code": 32 * coarse + fine, "time_us": time_ns / 1000})
        else:
            raise garbled
    return records, int(lines[-1][1])


# FIGURES

def agreement(transistors, model):
    """Largest |model code - transistor code| and largest |transistor code - its balance code|, both in LSB."""
    if len(transistors) != len(model):
        raise BenchError(f"the transistors ran {len(transistors)} conversions and the model {len(model)}")
    for index, (ours, theirs) in enumerate(zip(transistors, model), start=1):
        if ours["code"] is None or theirs["code"] is None:
            side = "transistors" if ours["code"] is None else "model"
            raise BenchError(f"scan {index} left no code on the {side}")
    model_error = max(abs(theirs["code"] - ours["code"]) for ours, theirs in zip(transistors, model))
    balance_error = max(abs(ours["error"]) for ours in transistors)
    return model_error, balance_error


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = Path(linearity.environment("SIGNOFF_DIR"))
    header, netlist = linearity.environment("SIGNOFF_HEADER"), linearity.environment("SIGNOFF_NETLIST")
    corner = linearity.environment("SIGNOFF_CORNER")
    vdd, vref = float(linearity.environment("SIGNOFF_VDD")), float(linearity.environment("SIGNOFF_VREF"))
    times, scans = schedule(DECK)
    sensors = conversion_report.read_sensors(DECK)

    # MODEL PARAMETERS
    capacitance = linearity.capacitances(linearity.simulate(linearity.capacitance_deck(header, netlist), folder,
                                                            "capacitance"))
    comparator_offset = linearity.offset(linearity.simulate(linearity.offset_deck(header, netlist), folder, "offset"))
    values = linearity.model_parameters(capacitance, vref, comparator_offset)
    values |= timing(linearity.simulate(timing_deck(header, netlist), folder, "timing"))
    parameters = folder / "staircase.params"
    linearity.write_parameters(parameters, values, f"benches/staircase.py under signoff, corner {corner}")

    # TRANSISTORS
    started = cpu_seconds()
    text = linearity.simulate(transistor_deck(header, netlist), folder, "staircase")
    transistor_cpu = cpu_seconds() - started
    statistics = run_statistics(text)
    table = conversion_report.read_table(folder / "conversions.dat")
    with open(folder / "conversions.txt", "w") as out:
        transistors = conversion_report.table_of(conversion_report.conversions(table, vdd),
                                                 conversion_report.read_meters(text), sensors, out)
    if len(transistors) != scans:
        raise BenchError(f"the deck has {scans} scans and the transistors ran {len(transistors)}")

    # MODEL
    levels, results = folder / "staircase.levels", folder / "model.txt"
    levels.write_text("".join(f"{first:.6e} {second:.6e}\n" for first, second in map(sensors, range(1, scans + 1))))
    results.unlink(missing_ok=True)
    image = folder / "staircase.vvp"
    linearity.run(["iverilog", "-g2012", "-o", image, *(ROOT / source for source in MODEL_SOURCES)], folder,
                  "model_build.log")
    linearity.run(["vvp", image, f"+params={parameters}", f"+levels={levels}", f"+out={results}",
                   f"+first_ns={times['first'] * 1e9:.6g}", f"+scan_high_ns={times['scan_high'] * 1e9:.6g}",
                   f"+scan_low_ns={times['scan_low'] * 1e9:.6g}"], folder, "model.log")
    model, decisions = read_model(results, scans)
    model_error, balance_error = agreement(transistors, model)

    # REPORT
    print("scan  difference_pf  transistor  ended    time_us  model  ended    time_us  balance  balance_error_lsb")
    for index, (ours, theirs) in enumerate(zip(transistors, model), start=1):
        first, second = ours["sensors"]
        print(f"{index:>4}  {(first - second) * 1e12:13.3f}  {ours['code']:10d}  {ours['how']:<7}  "
              + ("   none" if ours["time_us"] is None else f"{ours['time_us']:7.3f}")
              + f"  {theirs['code']:5d}  {theirs['how']:<7}  "
              + ("   none" if theirs["time_us"] is None else f"{theirs['time_us']:7.3f}")
              + f"  {ours['balance']:7.2f}  {ours['error']:17.2f}")
    print(f"model_error_lsb = {model_error}")
    print(f"balance_error_lsb = {balance_error:.4f}")
    print(f"overruns = {sum(record['how'] != 'done' for record in transistors)}")
    print(f"model_overruns = {sum(record['how'] != 'done' for record in model)}")
    print(f"model_comparisons = {decisions}")
    for name, count in statistics.items():
        print(f"{name} = {count}")
    print(f"transistor_cpu_s = {transistor_cpu:.1f}")
    for name in ("settle_ns", "short_ns", "decide_ns"):
        print(f"{name} = {values[name]:.4f}")
    print(f"offset_mv = {comparator_offset * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, conversion_report.BenchError) as error:
        print(f"staircase: {error}", file=sys.stderr)
        sys.exit(1)
