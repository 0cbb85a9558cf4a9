#!/usr/bin/env python3
"""Draws cdac_fine, the fine CDAC pair, as one common-centroid array of cap_cmim units."""

import argparse
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# KIT LAYERS (sg13g2.lyp)
METAL3, VIA3, METAL4, VIA4, METAL5 = (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
MIM, VMIM, TOPVIA1, TOPMETAL1 = (36, 0), (129, 0), (125, 0), (126, 0)
TOPVIA2, TOPMETAL2 = (133, 0), (134, 0)
PIN, TEXT = 2, 25

# SITES (nm)
# The pitch is set by the TopMetal1 pads (2.52 um, TM1.b 1.64 um) across and by the Via4 under
# each unit down, which stays 0.81 um clear of the MIM (Magic's MIM.i), so the plate reaches
# 1.05 um below it.
UNIT = 2570
PITCH_X, PITCH_Y = 4160, 4500
COLUMNS, ROWS = 18, 10
MIM_X, MIM_Y = (PITCH_X - UNIT) // 2, 1190
PLATE = (MIM_X - 600, MIM_Y - 1050, MIM_X + UNIT + 600, MIM_Y + UNIT + 600)
PAD = (MIM_X + 25, MIM_Y + 25, MIM_X + UNIT - 25, MIM_Y + UNIT - 25)
VMIM_AT = (445, 1705)  # as the kit's cmim PCell places them for 2.57 um
CENTRE_X, CENTRE_Y = PITCH_X // 2, MIM_Y + UNIT // 2
STUB_Y = 185  # Metal4 stub from each unit's Via4 across its column's tracks
END = 145  # a wire's end past the centre of its Via3 or Via4 (Vn.c1)
CHANNEL = 1000  # first bus from the array's edge
STRAP = 2000  # TopMetal2 width (TM2.a)

# PLACEMENT
# Side 1's bits by core row, top row first. Side 2 is the same map upside down. A unit and its
# mirror through the array centre hold the same bit, except bit 0, whose mirror is a spare
# dummy (D). The spares sit on the core's edge, so they join the ring.
SIDE1 = """
5 2 5 0 5 1 5 2
4 5 4 5 4 5 4 5
5 3 5 3 5 3 5 3
4 5 4 5 4 5 4 5
5 4 5 4 5 4 5 4
3 5 3 5 3 5 3 5
5 4 5 4 5 4 5 4
2 5 1 5 D 5 2 5
"""
CORE_COLUMNS = {1: (0, 3, 4, 7, 8, 11, 12, 15), 2: (1, 2, 5, 6, 9, 10, 13, 14)}
TRACKS = (5, 4, 3, 2, 1, 0)  # bottom-plate tracks of a column, left to right
TRACK_PITCH = 440


def placement():
    """{(row, column): (side, bit)} over the whole array; a dummy has side 0 and bit None."""
    rows = [line.split() for line in SIDE1.strip().splitlines()][::-1]
    sites = {(row, column): (0, None) for row in range(ROWS) for column in range(COLUMNS)}
    for side, columns in CORE_COLUMNS.items():
        for core_row in range(8):
            for index, core_column in enumerate(columns):
                mark = rows[core_row if side == 1 else 7 - core_row][index]
                sites[core_row + 1, core_column + 1] = (0, None) if mark == "D" else (side, int(mark))
    for side in (1, 2):
        for bit in range(6):
            count = sum(1 for value in sites.values() if value == (side, bit))
            assert count == 2 ** bit, f"side {side} bit {bit} has {count} units"
    return sites


def is_ring(row, column):
    return row in (0, ROWS - 1) or column in (0, COLUMNS - 1)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))


def port(cell, layer, name, x0, y0, x1, y1):
    box(cell, (layer[0], PIN), x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2000, (y0 + y1) / 2000), layer=layer[0], texttype=TEXT))


def track_x(column, bit):
    return column * PITCH_X + CENTRE_X + (TRACKS.index(bit) * 2 - 5) * TRACK_PITCH // 2


def draw(cell):
    sites = placement()
    width, height = COLUMNS * PITCH_X, ROWS * PITCH_Y

    # UNITS
    for (row, column), (side, bit) in sites.items():
        x, y = column * PITCH_X, row * PITCH_Y
        box(cell, MIM, x + MIM_X, y + MIM_Y, x + MIM_X + UNIT, y + MIM_Y + UNIT)
        for via_x in VMIM_AT:
            for via_y in VMIM_AT:
                box(cell, VMIM, x + MIM_X + via_x, y + MIM_Y + via_y, x + MIM_X + via_x + 420, y + MIM_Y + via_y + 420)
        box(cell, TOPMETAL1, x + PAD[0], y + PAD[1], x + PAD[2], y + PAD[3])
        if is_ring(row, column):
            continue
        box(cell, METAL5, x + PLATE[0], y + PLATE[1], x + PLATE[2], y + PLATE[3])
        if not side:
            # A spare joins the ring next to it on Metal5 and TopMetal1.
            for layer, (x0, y0, x1, y1) in ((METAL5, PLATE), (TOPMETAL1, PAD)):
                gap = PITCH_Y - (y1 - y0)
                box(cell, layer, x + x0, y + y0 - gap if row == 1 else y + y1, x + x1, y + y0 if row == 1 else y + y1 + gap)
            continue
        box(cell, TOPVIA2, x + CENTRE_X - 450, y + CENTRE_Y - 450, x + CENTRE_X + 450, y + CENTRE_Y + 450)
        box(cell, VIA4, x + CENTRE_X - 95, y + STUB_Y + 5, x + CENTRE_X + 95, y + STUB_Y + 195)
        box(cell, METAL4, track_x(column, 5) - END, y + STUB_Y, track_x(column, 0) + END, y + STUB_Y + 200)
        via = track_x(column, bit)
        box(cell, VIA3, via - 95, y + STUB_Y + 5, via + 95, y + STUB_Y + 195)

    # DUMMY RING
    # One Metal5 band under the ring and one TopMetal1 band over it, tied by TopVia1 between the MIMs.
    last_x, last_y = (COLUMNS - 1) * PITCH_X, (ROWS - 1) * PITCH_Y
    for layer, (x0, y0, x1, y1) in ((METAL5, PLATE), (TOPMETAL1, PAD)):
        box(cell, layer, x0, y0, last_x + x1, y1)
        box(cell, layer, x0, last_y + y0, last_x + x1, last_y + y1)
        box(cell, layer, x0, y0, x1, last_y + y1)
        box(cell, layer, last_x + x0, y0, last_x + x1, last_y + y1)
    for column in range(1, COLUMNS):
        for y in (CENTRE_Y, last_y + CENTRE_Y):
            box(cell, TOPVIA1, column * PITCH_X - 210, y - 210, column * PITCH_X + 210, y + 210)
    for row in range(ROWS - 1):
        y = row * PITCH_Y + (MIM_Y + UNIT + PITCH_Y + MIM_Y) // 2
        for x in (CENTRE_X, last_x + CENTRE_X):
            box(cell, TOPVIA1, x - 210, y - 210, x + 210, y + 210)

    # BOTTOM-PLATE TRACKS AND BUSES
    # Every column carries all six tracks of its side over the same length, every stub crosses all
    # six, and every track crosses all six buses of its side, so each bit sees the same wiring.
    # Side 1 collects under the bottom ring and side 2 under the top one.
    bus_y = {1: [CHANNEL + index * TRACK_PITCH for index in range(6)],
             2: [height - CHANNEL - index * TRACK_PITCH for index in range(6)]}
    length = (height - CHANNEL + END) - (PITCH_Y + STUB_Y + 100 - END)  # side 2's, from its first stub
    spans = {1: (CHANNEL - END, CHANNEL - END + length), 2: (height - CHANNEL + END - length, height - CHANNEL + END)}
    for side, columns in CORE_COLUMNS.items():
        for index, bit in enumerate(TRACKS):
            for core_column in columns:
                x = track_x(core_column + 1, bit)
                box(cell, METAL3, x - 100, spans[side][0], x + 100, spans[side][1])
                box(cell, VIA3, x - 95, bus_y[side][index] - 95, x + 95, bus_y[side][index] + 95)
            box(cell, METAL4, 0, bus_y[side][index] - 100, width, bus_y[side][index] + 100)
            port(cell, METAL4, f"f{side}_{bit}", 0, bus_y[side][index] - 100, 400, bus_y[side][index] + 100)

    # TOP PLATES
    # A TopMetal2 strap over each column, joined by a bus over the ring: side 1 at the top, side 2
    # at the bottom. Each strap ends 1 um past its last TopVia2.
    first, last = PITCH_Y + CENTRE_Y - STRAP // 2, last_y - PITCH_Y + CENTRE_Y + STRAP // 2
    buses = {1: (height - 1050 - STRAP, height - 1050), 2: (1500, 1500 + STRAP)}
    for side, columns in CORE_COLUMNS.items():
        low, high = (first, buses[1][1]) if side == 1 else (buses[2][0], last)
        for core_column in columns:
            x = (core_column + 1) * PITCH_X + CENTRE_X
            box(cell, TOPMETAL2, x - STRAP // 2, low, x + STRAP // 2, high)
        box(cell, TOPMETAL2, 0, buses[side][0], width, buses[side][1])
        port(cell, TOPMETAL2, f"top{side}", 0, buses[side][0], STRAP, buses[side][1])

    port(cell, METAL5, "vss", PLATE[0], PLATE[1], PLATE[0] + 600, PLATE[3])
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=ROOT / "build/gds/cdac_fine.gds", type=Path)
    args = parser.parse_args(argv)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("cdac_fine")
    width, height = draw(cell)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    print(f"cdac_fine: {width / 1000:.2f} um x {height / 1000:.2f} um, {args.out}")


if __name__ == "__main__":
    main()
