#!/usr/bin/env python3
"""Writes the converter benches (track, step, interferer, power) from their scan schedules."""

import argparse
import sys
from pathlib import Path

SCAN_HIGH = 20e-6
SCAN_LOW = 3e-6
FIRST_SCAN = 1e-6
SWITCH_AFTER_FALL = 1.5e-6
BASE = 5e-12

# SCHEDULES
# Sensor capacitance of each pad, one pair a scan, in pF. The finger's 0.5 pF comes on top.
# The track sequence visits the common-mode ends first, while the code sits near mid-scale, then
# holds a difference at coarse 9 over three scans and steps one coarse LSB up to coarse 10, where
# coarse bits 1 and 2 differ, and back.
TRACK = [(9.2, 9.2), (14.6, 14.6), (5.0, 5.0), (9.771, 8.629), (9.771, 8.629), (9.771, 8.629),
         (10.448, 7.952), (9.771, 8.629)]
STEP = [(9.2, 9.2), (10.7, 7.7)]
INTERFERER = [(9.2, 9.384)] * 7
INTERFERER_FROM_SCAN = 4
POWER = [(9.2, 9.2), (9.2, 9.2)]
POWER_SLEEP = 30e-6

TITLES = {
    "track": "Suctrak tracking sequence",
    "step": "Suctrak response to a 3 pF differential step",
    "interferer": "Suctrak under a 50 kHz common-mode interferer",
    "power": "Suctrak conversion energy and sleep current",
}
CODE_PINS = "coarse_3 coarse_2 coarse_1 coarse_0 fine_5 fine_4 fine_3 fine_2 fine_1 fine_0"
PLATES = ["c1_3", "c1_2", "c1_1", "c1_0", "c2_3", "c2_2", "c2_1", "c2_0",
          "f1_5", "f1_4", "f1_3", "f1_2", "f1_1", "f1_0", "f2_5", "f2_4", "f2_3", "f2_2", "f2_1", "f2_0"]


def microseconds(seconds):
    return f"{seconds * 1e6:.4f}u"


def scan_times(count):
    rises = [FIRST_SCAN + k * (SCAN_HIGH + SCAN_LOW) for k in range(count)]
    return rises, [rise + SCAN_HIGH for rise in rises]


def scan_source(count):
    rises, falls = scan_times(count)
    points = ["0 0"]
    for rise, fall in zip(rises, falls):
        points += [f"{microseconds(rise)} 0", f"{microseconds(rise + 1e-9)} {{vdd}}",
                   f"{microseconds(fall)} {{vdd}}", f"{microseconds(fall + 1e-9)} 0"]
    return "Vscan scan_source 0 pwl(" + " ".join(points) + ")"


def sensor_lines(schedule):
    """Each pad as a fixed 5 pF plus thermometer steps that ideal switches connect between scans."""
    lines = ["* SENSORS",
             "* Each sensor is 5 pF plus capacitors that ideal switches connect while the pads are grounded.",
             f"Cbase1 s1 0 {BASE * 1e12:g}p", f"Cbase2 s2 0 {BASE * 1e12:g}p"]
    _, falls = scan_times(len(schedule))
    for pad in (1, 2):
        levels = sorted({round(pair[pad - 1] - BASE * 1e12, 6) for pair in schedule} - {0.0})
        steps = [b - a for a, b in zip([0.0, *levels], levels)]
        for index, (level, size) in enumerate(zip(levels, steps)):
            name = f"p{pad}l{index}"
            on = [round(pair[pad - 1] - BASE * 1e12, 6) >= level for pair in schedule]
            points = [(0.0, on[0])]
            for scan in range(1, len(schedule)):
                if on[scan] != on[scan - 1]:
                    when = falls[scan - 1] + SWITCH_AFTER_FALL
                    points += [(when, on[scan - 1]), (when + 10e-9, on[scan])]
            control = " ".join(f"{microseconds(time)} {int(state)}" for time, state in points)
            source = f"pwl({control})" if len(points) > 1 else f"dc {int(on[0])}"
            lines += [f"S{name} s{pad} n{name} g{name} 0 sensor_switch", f"C{name} n{name} 0 {size:.6g}p",
                      f"V{name} g{name} 0 {source}"]
    return lines


METER_SOURCES = ["cz1", "pad1", "comp", "fine_top1", "fine_f10", "coarse_top1"]


def save_line(power=False):
    """Only what the measures read is kept, because a whole run of every node takes gigabytes."""
    if power:
        return "save i(vsupply) i(vreference) done v(vdd_source) v(vref_source)"
    vectors = ["scan", "done", "overrun", *CODE_PINS.split(), "pad1", "pad2", "xdut.reset", "xdut.pull",
               *(f"xdut.{plate}" for plate in PLATES), "xdut.xfront.zbot1", "xdut.xfront.zbot2",
               *(f"i(vmeter_{source})" for source in METER_SOURCES)]
    return "save " + " ".join(vectors)


def waveform_lines():
    plates = " + ".join(f"v(xdut.{plate})" for plate in PLATES) + " + v(xdut.xfront.zbot1) + v(xdut.xfront.zbot2)"
    return [
        "* The lowest pad voltage is taken after reset, because the logic is unknown at power-up.",
        "meas tran pad1_min min v(pad1) from=0.5u",
        "meas tran pad2_min min v(pad2) from=0.5u",
        "let pad_min_mv = min(pad1_min, pad2_min) * 1000",
        "print pad_min_mv",
        f"let plates = {plates}",
        f"linearize scan done overrun {CODE_PINS} xdut.reset xdut.pull plates",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata conversions.dat scan done overrun {CODE_PINS} xdut.reset xdut.pull plates",
    ]


def meter_lines():
    lines = ["", "* METERS"]
    for name, source in zip(("cz", "pad", "comparator", "fine", "unit", "coarse"), METER_SOURCES):
        lines += [f"meas tran meter_{name}_base integ i(vmeter_{source}) from=100n to=200n",
                  f"meas tran meter_{name}_step integ i(vmeter_{source}) from=200n to=300n",
                  f"let meter_{name}_ff = abs(meter_{name}_step - meter_{name}_base) / 0.05 * 1e15"]
    lines.append("print meter_cz_ff meter_pad_ff meter_comparator_ff meter_fine_ff meter_unit_ff meter_coarse_ff")
    return lines


def deck(name, schedule):
    rises, falls = scan_times(len(schedule))
    stop = falls[-1] + (POWER_SLEEP if name == "power" else 2e-6)
    lines = [TITLES[name], "* Written by scripts/make_benches.py from its scan schedule; change the script, not this deck.", "",
             ".param vdd=1.2 vref=1.0", "", "* CONTROL", scan_source(len(schedule)),
             "Vrst rst_source 0 pwl(0 {vdd} 100n {vdd} 101n 0 300n 0 301n {vdd})", ""]
    lines += sensor_lines(schedule) + [""]
    if name == "interferer":
        start = rises[INTERFERER_FROM_SCAN - 1] - SWITCH_AFTER_FALL
        lines += ["* INTERFERER",
                  "* 200 mV peak to peak at 50 kHz on both fingers, from the start of scan "
                  f"{INTERFERER_FROM_SCAN} on, so that the scans land at spread phases.",
                  f"Binterferer finger_cm 0 V = (time > {start:.4g}) * 0.1 * sin(2 * pi * 50k * (time - {start:.4g}))", ""]
    else:
        lines += ["Vquiet finger_cm 0 0", ""]
    lines += [".include fixture.sp", "", ".control"]
    if name == "power":
        window_start, window_stop = rises[1] - 0.5e-6, falls[1] + 2.5e-6
        sleep_start, sleep_stop = falls[1] + 10e-6, stop - 1e-6
        lines += [
            save_line(power=True),
            f"tran 10n {microseconds(stop)} 0 100n",
            f"meas tran charge_vdd integ i(vsupply) from={microseconds(window_start)} to={microseconds(window_stop)}",
            f"meas tran charge_vref integ i(vreference) from={microseconds(window_start)} to={microseconds(window_stop)}",
            f"meas tran idle_vdd avg i(vsupply) from={microseconds(sleep_start)} to={microseconds(sleep_stop)}",
            f"meas tran idle_vref avg i(vreference) from={microseconds(sleep_start)} to={microseconds(sleep_stop)}",
            f"meas tran conversion2_done when v(done)=0.5 rise=1 from={microseconds(rises[1])}",
            "let conversion2_us = (conversion2_done - " + f"{rises[1]:.6g}" + ") * 1e6",
            f"let window = {window_stop - window_start:.6g}",
            "let vdd_volts = mean(v(vdd_source))",
            "let vref_volts = mean(v(vref_source))",
            "let sleep_vdd_na = -idle_vdd * 1e9",
            "let sleep_vref_na = -idle_vref * 1e9",
            "let conversion_energy_pj = -((charge_vdd - idle_vdd * window) * vdd_volts + (charge_vref - idle_vref * window) * vref_volts) * 1e12",
            "* Sleep is counted at 1.2 V for both rails, as the average-power figure is defined.",
            "let sleep_nw = (sleep_vdd_na + sleep_vref_na) * 1.2",
            "let analog_average_nw = conversion_energy_pj * 1e-12 * 38 * 1e9 + sleep_nw",
            "print conversion2_us conversion_energy_pj sleep_vdd_na sleep_vref_na sleep_nw analog_average_nw",
            ".endc", "", ".end"]
        return "\n".join(lines) + "\n"
    # The step ceiling is set, because ngspice would otherwise hold every step under the 10 ns print step.
    # The meters are read before linearize, which leaves a new current plot without their currents.
    lines += [save_line(), f"tran 10n {microseconds(stop)} 0 100n", *meter_lines(), "", *waveform_lines(), ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="benches", help="folder for the decks")
    args = parser.parse_args(argv)
    folder = Path(args.out)
    if not (folder / "fixture.sp").is_file():
        print(f"make_benches: {folder}/fixture.sp is missing", file=sys.stderr)
        return 1
    for name, schedule in (("track", TRACK), ("step", STEP), ("interferer", INTERFERER), ("power", POWER)):
        (folder / f"{name}.sp").write_text(deck(name, schedule))
    return 0


if __name__ == "__main__":
    sys.exit(main())
