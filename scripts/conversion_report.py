#!/usr/bin/env python3
"""Conversion-by-conversion report of the converter benches (track, step, interferer), and their figures."""

import argparse
import math
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

CODE_BITS = ["coarse_3", "coarse_2", "coarse_1", "coarse_0", "fine_5", "fine_4", "fine_3", "fine_2", "fine_1", "fine_0"]
WAVES = ["scan", "done", "overrun", *CODE_BITS, "xdut.reset", "xdut.pull", "plates"]
METERS = ["meter_cz_ff", "meter_pad_ff", "meter_comparator_ff", "meter_fine_ff", "meter_fine_switched_ff",
          "meter_coarse_ff", "meter_coarse_switched_ff"]
FINE_UNITS = 63
COARSE_UNITS = 15
METER_TOLERANCE = 0.01
MISTRACK_LSB = 2.0
PLATE_LOW_SHARE = 0.05


class BenchError(Exception):
    """The bench's output can't give a figure."""


# READING

def read_table(path, wanted=WAVES):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path} is empty")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise BenchError(f"{path}:{number} has {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number} holds a value that is not a number") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    if missing := [name for name in ["time", *wanted] if name not in columns]:
        raise BenchError(f"{path} lacks the columns {', '.join(missing)}")
    if len(columns["time"]) < 2 or any(b <= a for a, b in zip(columns["time"], columns["time"][1:])):
        raise BenchError(f"{path} has no rising time axis")
    return columns


def read_meters(text, wanted=METERS):
    """The capacitance meters that the deck printed, in fF."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(meter_\w+)\s*=\s*(\S+)", text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise BenchError(f"the meter {name} printed {value!r}") from None
    if missing := [name for name in wanted if name not in found]:
        raise BenchError(f"the log lacks the meters {', '.join(missing)}")
    if any(found[name] <= 0 for name in wanted):
        raise BenchError("a capacitance meter read zero or less")
    return found


def number(word):
    """A SPICE value such as 4.2p or 1.5u."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk]?)", word.lower())
    if not match:
        raise BenchError(f"{word!r} is not a plain SPICE number")
    return float(match[1]) * scales[match[2]]


def deck_text(deck):
    """The deck with the files that it includes from its own folder."""
    deck = Path(deck)
    if not deck.is_file():
        raise BenchError(f"{deck} is missing")
    text = deck.read_text()
    for name in re.findall(r"(?im)^\.include\s+(\S+)", text):
        other = deck.parent / name
        if other.parent == deck.parent and other.is_file():
            text += "\n" + other.read_text()
    return text


def read_sensors(deck):
    """The sensor capacitance of each pad in each scan (farads), from the deck's pad parameters.

    A deck gives pad1_K and pad2_K in pF for scan K, or pad1 and pad2 for every scan. The finger's
    coupling capacitor sits on the sensor too, so it counts as sensor capacitance.
    """
    text = deck_text(deck)
    finger = {"s1": 0.0, "s2": 0.0}
    for node, value in re.findall(r"(?im)^cfinger\d\s+\S+\s+(s[12])\s+(\S+)", text):
        finger[node] += number(value)
    pads = {}
    for line in re.findall(r"(?im)^\.param\s+(.*)$", text):
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            if re.fullmatch(r"pad[12](_\d+)?", name.lower()):
                try:
                    pads[name.lower()] = float(value) * 1e-12
                except ValueError:
                    raise BenchError(f"the pad parameter {name} is {value!r}, not a number of pF") from None
    if not pads:
        raise BenchError(f"{deck} gives no pad parameters")

    def at(scan):
        values = []
        for pad in ("pad1", "pad2"):
            value = pads.get(f"{pad}_{scan}", pads.get(pad))
            if value is None:
                raise BenchError(f"{deck} gives no {pad} capacitance for scan {scan}")
            values.append(value + finger["s" + pad[-1]])
        return tuple(values)

    return at


# WAVEFORMS

def crossings(times, values, level, rising):
    """Times at which the waveform crosses the level in one direction, interpolated."""
    found = []
    for k in range(1, len(values)):
        before, after = values[k - 1], values[k]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            found.append(times[k - 1] + share * (times[k] - times[k - 1]))
    return found


def sample(times, values, when):
    """The last value at or before the given time."""
    index = max(0, min(len(times) - 1, next((k for k, t in enumerate(times) if t > when), len(times)) - 1))
    return values[index]


def counts_of_bits(bits):
    """Coarse and fine counts from the ten code pins, most significant first."""
    coarse = sum(bit << (3 - k) for k, bit in enumerate(bits[:4]))
    fine = sum(bit << (5 - k) for k, bit in enumerate(bits[4:]))
    return coarse, fine


def code_of_bits(bits):
    """Code n = 32 coarse + fine from the ten code pins, most significant first."""
    coarse, fine = counts_of_bits(bits)
    return 32 * coarse + fine


def conversions(table, vdd):
    """One record a scan: its window, how it ended, when, and the code it left."""
    times, half = table["time"], vdd / 2
    rises = crossings(times, table["scan"], half, True)
    falls = crossings(times, table["scan"], half, False)
    if not rises:
        raise BenchError("scan never rose")
    done_rises = crossings(times, table["done"], half, True)
    overrun_rises = crossings(times, table["overrun"], half, True)
    records = []
    for index, start in enumerate(rises):
        stop = next((t for t in falls if t > start), times[-1])
        limit = rises[index + 1] if index + 1 < len(rises) else times[-1]
        done = next((t for t in done_rises if start < t < limit), None)
        overrun = next((t for t in overrun_rises if start < t < limit), None)
        if done is not None and (overrun is None or done < overrun):
            end, how = done, "done"
        elif overrun is not None:
            end, how = overrun, "overrun"
        else:
            end, how = None, "none"
        coarse = fine = code = None
        if end is not None:
            coarse, fine = counts_of_bits([sample(times, table[name], end + 20e-9) > half for name in CODE_BITS])
            code = 32 * coarse + fine
        records.append({"scan": index + 1, "start": start, "stop": stop, "end": end, "how": how,
                        "coarse": coarse, "fine": fine, "code": code})
    return records


# CHARGE BALANCE

class Side(NamedTuple):
    """One side's capacitors (farads)."""

    cz: float
    coarse: float
    fine: float
    cdac: float
    parasitic: float


def capacitances(meters):
    """Cz, the coarse and fine units, the switched CDAC and the pad parasitic of one side, from the meters (fF).

    Only the bottom-plate charge counts as CDAC. The rest of each array's top-plate total is wiring,
    and it loads the pad like the parasitic does.
    """
    for name in ("fine", "coarse"):
        top, switched = meters[f"meter_{name}_ff"], meters[f"meter_{name}_switched_ff"]
        if switched > top * (1 + METER_TOLERANCE):
            raise BenchError(f"the {name} array switches {switched:.1f} fF, more than its top plate's {top:.1f} fF")
    fine = meters["meter_fine_switched_ff"] / FINE_UNITS
    coarse = meters["meter_coarse_switched_ff"] / COARSE_UNITS
    wiring = (meters["meter_fine_ff"] - meters["meter_fine_switched_ff"]
              + meters["meter_coarse_ff"] - meters["meter_coarse_switched_ff"])
    parasitic = meters["meter_pad_ff"] - meters["meter_cz_ff"] + meters["meter_comparator_ff"] + wiring
    return Side(cz=meters["meter_cz_ff"] * 1e-15, coarse=coarse * 1e-15, fine=fine * 1e-15,
                cdac=(COARSE_UNITS * coarse + FINE_UNITS * fine) * 1e-15, parasitic=parasitic * 1e-15)


def balance_charge(cs1, cs2, side):
    """Switched capacitance of side 1 at vref at which both pads settle to the same voltage (farads)."""
    total1 = cs1 + side.cz + side.cdac + side.parasitic
    total2 = cs2 + side.cz + side.cdac + side.parasitic
    return ((side.cz + side.cdac) * total1 - side.cz * total2) / (total1 + total2)


def code_error(coarse, fine, cs1, cs2, meters):
    """Switched charge of the coarse and fine counts less the balance charge, in fine units."""
    side = capacitances(meters)
    return (coarse * side.coarse + fine * side.fine - balance_charge(cs1, cs2, side)) / side.fine


def balance_code(cs1, cs2, meters, coarse=None):
    """Code at which both pads settle to the same voltage, from the simulated capacitors (farads).

    The coarse count is the conversion's own, or else the one that leaves the fine count nearest
    mid-range, and a fractional fine count balances the rest.
    """
    side = capacitances(meters)
    charge = balance_charge(cs1, cs2, side)
    if coarse is None:
        coarse = min(COARSE_UNITS, max(0, math.floor((charge - 31.5 * side.fine) / side.coarse + 0.5)))
    return 32 * coarse + (charge - coarse * side.coarse) / side.fine


def plates_at_open(table, vdd):
    """The summed bottom-plate voltage at each opening of the reset switches from the first scan on.

    The switches also open at power-up and while rst_n holds the logic, before the first scan, when
    the plates may still be falling from the logic's unknown start.
    """
    times = table["time"]
    scans = crossings(times, table["scan"], vdd / 2, True)
    if not scans:
        raise BenchError("scan never rose")
    opens = [when for when in crossings(times, table["xdut.reset"], vdd / 2, False) if when >= scans[0]]
    return [sample(times, table["plates"], when) for when in opens]


# REPORT

def lsb(cs1, cs2, meters):
    """Pad difference of one fine LSB at a constant pad sum (farads)."""
    side = capacitances(meters)
    total = (cs1 + cs2) / 2 + side.cz + side.cdac + side.parasitic
    return 2 * side.fine * total / (side.cz + side.cdac / 2)


def table_of(records, meters, sensors, out):
    """Print a line a conversion and add its balance code and error to each record."""
    print("scan  start_us  sensor1_pf  sensor2_pf  ended    time_us  code  balance  error_lsb", file=out)
    for record in records:
        record["sensors"] = sensors(record["scan"])
        if record["code"] is None:
            record["error"] = None
            record["balance"] = balance_code(*record["sensors"], meters)
        else:
            record["error"] = code_error(record["coarse"], record["fine"], *record["sensors"], meters)
            record["balance"] = record["code"] - record["error"]
        record["time_us"] = None if record["end"] is None else (record["end"] - record["start"]) * 1e6
        print(f"{record['scan']:>4}  {record['start'] * 1e6:8.3f}  {record['sensors'][0] * 1e12:10.3f}  "
              f"{record['sensors'][1] * 1e12:10.3f}  {record['how']:<7}  "
              + ("   none" if record["time_us"] is None else f"{record['time_us']:7.3f}") + "  "
              + (" none" if record["code"] is None else f"{record['code']:4d}") + f"  {record['balance']:7.2f}  "
              + ("     none" if record["error"] is None else f"{record['error']:9.2f}"), file=out)
    return records


def mistracks_of(records):
    return sum(record["how"] != "done" or abs(record["error"]) > MISTRACK_LSB for record in records)


def report_track(table, meters, sensors, vdd, vref, out=sys.stdout):
    records = table_of(conversions(table, vdd), meters, sensors, out)
    step_times = [record["time_us"] for previous, record in zip(records, records[1:])
                  if 28 <= abs(record["balance"] - previous["balance"]) <= 36 and record["how"] == "done"]
    errors = [abs(record["error"]) for record in records if record["error"] is not None]
    opens = plates_at_open(table, vdd)
    if not opens:
        raise BenchError("the reset switches never opened")
    print(f"conversions = {len(records)}", file=out)
    print(f"mistracks = {mistracks_of(records)}", file=out)
    print(f"code_error_max_lsb = {max(errors, default=0.0):.4f}", file=out)
    print(f"plates_high_at_open = {sum(volts > PLATE_LOW_SHARE * vref for volts in opens)}", file=out)
    print(f"plate_sum_at_open_mv = {max(opens) * 1000:.4f}", file=out)
    if not step_times:
        raise BenchError("no finished conversion moved the balance by one coarse LSB")
    print(f"coarse_time_us = {max(step_times):.4f}", file=out)


def report_step(table, meters, sensors, vdd, vref, out=sys.stdout):
    records = table_of(conversions(table, vdd), meters, sensors, out)
    moves = [k for k in range(1, len(records)) if records[k]["sensors"] != records[k - 1]["sensors"]]
    if len(moves) != 1:
        raise BenchError(f"the step bench needs exactly one change of the sensors, and has {len(moves)}")
    before, after = records[moves[0] - 1], records[moves[0]]
    if before["code"] is None or after["code"] is None:
        raise BenchError("a conversion around the step left no code")
    (cs1, cs2), (ds1, ds2) = before["sensors"], after["sensors"]
    if abs((cs1 + cs2) - (ds1 + ds2)) > 1e-15:
        raise BenchError("the step changes the pad sum")
    step = (ds1 - ds2) - (cs1 - cs2)
    size = lsb(ds1, ds2, meters)
    side = capacitances(meters)
    print(f"mistracks = {mistracks_of(records)}", file=out)
    print(f"step_pf = {step * 1e12:.4f}", file=out)
    print(f"lsb_ff = {size * 1e15:.4f}", file=out)
    print(f"coarse_to_fine = {side.coarse / side.fine:.4f}", file=out)
    print(f"code_change = {after['code'] - before['code']}", file=out)
    print(f"code_error_lsb = {after['code'] - before['code'] - step / size:.4f}", file=out)


def report_interferer(table, meters, sensors, vdd, vref, quiet_scans, out=sys.stdout):
    records = table_of(conversions(table, vdd), meters, sensors, out)
    reference = [record["code"] for record in records[1:quiet_scans] if record["how"] == "done"]
    disturbed = [record for record in records[quiet_scans:]]
    if len(reference) < 2 or not disturbed:
        raise BenchError("the interferer bench needs two finished quiet conversions after the first, and disturbed ones")
    middle = sum(reference) / len(reference)
    shifts = [abs(record["code"] - middle) if record["how"] == "done" else float("inf") for record in disturbed]
    print(f"mistracks = {mistracks_of(records)}", file=out)
    print(f"quiet_code = {middle:.4f}", file=out)
    print(f"code_shift_lsb = {max(shifts):.4f}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["track", "step", "interferer"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder with conversions.dat and run.log")
    parser.add_argument("--deck", help="the bench's deck (default benches/BENCH.sp)")
    parser.add_argument("--quiet-scans", type=int, default=3, help="interferer: scans before the interferer starts")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--vref", type=float, default=float(os.environ.get("SIGNOFF_VREF", "nan")))
    args = parser.parse_args(argv)
    try:
        if not (args.vdd > 0 and args.vref > 0):
            raise BenchError("vdd and vref are unknown: give --vdd and --vref, or run under signoff")
        folder = Path(args.dir)
        log = folder / "run.log"
        if not log.is_file():
            raise BenchError(f"{log} is missing")
        text = log.read_text(errors="replace")
        if stopped := re.search(r"simulation\(s\) aborted|Timestep too small", text):
            raise BenchError(f"the simulation did not run to its end ({stopped[0]})")
        inputs = (read_table(folder / "conversions.dat"), read_meters(text),
                  read_sensors(args.deck or f"benches/{args.bench}.sp"), args.vdd, args.vref)
        if args.bench == "track":
            report_track(*inputs)
        elif args.bench == "step":
            report_step(*inputs)
        else:
            report_interferer(*inputs, args.quiet_scans)
    except BenchError as problem:
        print(f"conversion_report: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
