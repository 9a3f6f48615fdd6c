#!/usr/bin/env python3
"""Draws the DAC unit array (16 x 16 common-centroid core in a ring of dummy units) into build/gds/dac_array.gds."""

import argparse
import pathlib

import klayout.db as kdb

ROOT = pathlib.Path(__file__).resolve().parent.parent

# GDS layer and datatype
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NPC = (95, 20)
PSDM = (94, 20)
NSDM = (93, 44)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
DIFF_LABEL = (65, 6)
MET3_LABEL = (70, 5)

UNIT_W = 6.7
UNIT_H = 20.3
CORE = 16
RING = CORE + 2

# met2 tracks over the M1 gate of every core row, centre y inside the unit
TRACK_PITCH = 0.6
TRACK_NETS = ([f"D{bit}" for bit in range(8)] + ["VSS", "VBP"]
              + [f"DB{bit}" for bit in range(8)])
TRACK_Y = {net: 7.1 + TRACK_PITCH * slot for slot, net in enumerate(TRACK_NETS)}
VBPC_Y = 5.75

# met3 column lines inside the unit
COLUMN_X = {"X": (0.3, 0.8), "VBP": (1.6, 2.1), "VDD": (2.9, 3.6),
            "VBPC": (4.4, 4.9), "DUMP": (5.9, 6.4)}

# trunks beside the array, outermost last
LEFT_TRUNKS = ["VSS", "VBP", "VBPC"] + [f"D{bit}" for bit in range(8)]
RIGHT_TRUNKS = [f"DB{bit}" for bit in range(8)]
TRUNK_PITCH = 1.2
TRUNK_WIDTH = 0.6
VDD_TRUNK_WIDTH = 2.0

# odd-coloured quads that carry bit 7, one in every quad row and quad column
BIT7_ODD_QUADS = {(3, 0), (0, 1), (1, 2), (2, 3), (5, 4), (6, 5), (7, 6), (4, 7)}

PEDESTAL = "P"

# met1 columns that tie a dummy unit to its rail
DUMMY_MET1 = ((0.38, 0.7), (1.44, 1.73), (4.94, 5.23), (5.53, 6.29))


class Painter:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(kdb.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.box(layer, x, y, x + size, y + size)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(kdb.DText(text, x, y))


def draw_unit(layout, name):
    """One unit: M1 at the top, M2 below it, M3 and M4 side by side at the bottom."""
    cell = layout.create_cell(name)
    paint = Painter(layout, cell)

    # well and implants cover the whole unit, so neighbours merge
    paint.box(NWELL, 0, 0, UNIT_W, UNIT_H)
    paint.box(PSDM, 0, 0, UNIT_W, 19.5)
    paint.box(NSDM, 0, 19.5, UNIT_W, UNIT_H)

    # one diffusion: steering strip, cascode stem, M1
    paint.box(DIFF, 0.3, 0.75, 6.4, 4.75)
    paint.box(DIFF, 1.35, 4.75, 5.35, 6.55)
    paint.box(DIFF, 0.85, 6.55, 5.85, 19.35)
    paint.box(TAP, 0.3, 19.65, 6.4, 20.05)

    # steering gates M3 (D) and M4 (DB), contacted below the strip
    for left in (0.8, 5.55):
        paint.box(POLY, left, 0.245, left + 0.35, 4.88)
        paint.box(NPC, left - 0.01, 0.23, left + 0.36, 0.6)
        paint.square(LICON, left + 0.09, 0.33, 0.17)
    paint.box(LI, 0.81, 0.29, 1.8, 0.54)
    paint.box(LI, 4.94, 0.29, 5.89, 0.54)
    paint.square(MCON, 1.5, 0.33, 0.17)
    paint.square(MCON, 5.0, 0.33, 0.17)

    # cascode gate M2 (VBPC), contacted right of the stem
    paint.box(POLY, 1.22, 5.25, 5.84, 6.25)
    paint.box(NPC, 5.49, 5.565, 5.86, 5.935)
    paint.square(LICON, 5.59, 5.665, 0.17)
    paint.box(LI, 5.55, 5.585, 5.8, 5.915)
    paint.square(MCON, 5.59, 5.665, 0.17)
    paint.box(MET1, 5.53, 5.58, 5.82, 5.92)

    # source gate M1 (VBP), contacted left of the diffusion at the VBP track
    vbp = TRACK_Y["VBP"]
    paint.box(POLY, 0.72, 6.85, 5.98, 18.85)
    paint.box(POLY, 0.36, vbp - 0.165, 0.72, vbp + 0.165)
    paint.box(NPC, 0.34, vbp - 0.185, 0.71, vbp + 0.185)
    paint.square(LICON, 0.44, vbp - 0.085, 0.17)
    paint.box(LI, 0.4, vbp - 0.165, 0.65, vbp + 0.165)
    paint.square(MCON, 0.44, vbp - 0.085, 0.17)
    paint.box(MET1, 0.38, vbp - 0.2, 0.67, vbp + 0.2)

    # X and DUMP contacts at the ends of the strip
    for left in (0.3, 5.9):
        for row in range(8):
            paint.square(LICON, left + 0.17, 0.9 + 0.5 * row, 0.17)
        paint.box(LI, left + 0.13, 0.82, left + 0.38, 4.65)
        for row in range(3):
            paint.square(MCON, left + 0.17, 1.5 + row, 0.17)
        paint.box(MET1, left + 0.11, 0.85, left + 0.4, 4.6)

    # VDD: M1 source and well tap into one met1 and met2 rail
    for column in range(10):
        x = 1.0 + 0.5 * column
        paint.square(LICON, x, 18.97, 0.17)
        paint.square(LICON, x, 19.765, 0.17)
        paint.square(MCON, x, 19.37, 0.17)
    paint.box(LI, 0.92, 18.89, 5.75, 20.015)
    paint.box(MET1, 0, 19.1, UNIT_W, 19.9)
    paint.box(MET2, 0, 19.1, UNIT_W, 19.9)
    for column in range(5):
        paint.square(VIA, 1.2 + column, 19.425, 0.15)
    paint.box(VIA2, 3.15, 19.4, 3.35, 19.6)
    return cell


def centroid_map():
    """Bit of every core unit as map[row][column], row 0 at the bottom."""
    grid = [[None] * CORE for _ in range(CORE)]

    # Bits 7 and 6 fill the quads off the diagonals as a checkerboard, bit 7 on the even
    # quads and bit 6 on the odd ones. Bit 7 needs 32 quads against 24 even ones, so one
    # odd quad in every quad row and column goes to it as well.
    for qy in range(CORE // 2):
        for qx in range(CORE // 2):
            if qx == qy or qx + qy == CORE // 2 - 1:
                continue
            even = (qx + qy) % 2 == 0
            bit = 7 if even or (qx, qy) in BIT7_ODD_QUADS else 6
            for row in (2 * qy, 2 * qy + 1):
                for column in (2 * qx, 2 * qx + 1):
                    grid[row][column] = bit

    # bit 0, the pedestal and bit 1 at the centre
    middle = CORE // 2
    grid[middle - 1][middle - 1] = 0
    grid[middle][middle] = PEDESTAL
    grid[middle][middle - 1] = 1
    grid[middle - 1][middle] = 1

    # The other diagonal units go in mirrored pairs, inside out. Pair n takes its bit from
    # the ruler sequence (bit 5 every second pair, bit 4 every fourth, and so on), so every
    # lower bit spreads over the whole length of the diagonals.
    pairs = []
    for row in range(CORE):
        for column in range(CORE):
            mirror = (CORE - 1 - row, CORE - 1 - column)
            if grid[row][column] is None and (row, column) < mirror:
                radius = (row - 7.5) ** 2 + (column - 7.5) ** 2
                pairs.append((radius, (row, column), mirror))
    pairs.sort()
    order = [index for index in range(1, 32) if index != 16]
    for (_, first, second), index in zip(pairs, order):
        bit = 5 - ((index & -index).bit_length() - 1)
        for row, column in (first, second):
            grid[row][column] = bit
    return grid


def unit_origin(column, row):
    return column * UNIT_W, row * UNIT_H


def route_active(paint, x0, y0, d_net, db_net):
    """Steering gates to their tracks, outputs and bias up to the met3 columns."""
    def stub(left, net):
        if net == "VDD":
            paint.box(MET1, x0 + left, y0 + 0.27, x0 + left + 0.29, y0 + 19.45)
            return
        y = y0 + TRACK_Y[net]
        paint.box(MET1, x0 + left, y0 + 0.27, x0 + left + 0.29, y + 0.16)
        paint.box(VIA, x0 + left + 0.07, y - 0.075, x0 + left + 0.22, y + 0.075)

    stub(1.44, d_net)
    stub(4.94, db_net)

    for left in (0.3, 5.9):
        paint.box(VIA, x0 + left + 0.18, y0 + 1.9, x0 + left + 0.33, y0 + 2.05)
        paint.box(MET2, x0 + left + 0.1, y0 + 1.8, x0 + left + 0.41, y0 + 3.2)
        paint.box(VIA2, x0 + left + 0.155, y0 + 2.7, x0 + left + 0.355, y0 + 2.9)

    vbp = y0 + TRACK_Y["VBP"]
    paint.box(VIA, x0 + 0.45, vbp - 0.075, x0 + 0.6, vbp + 0.075)
    paint.box(VIA2, x0 + 1.75, vbp - 0.1, x0 + 1.95, vbp + 0.1)
    paint.box(VIA, x0 + 5.6, y0 + 5.675, x0 + 5.75, y0 + 5.825)
    paint.box(VIA2, x0 + 4.55, y0 + 5.65, x0 + 4.75, y0 + 5.85)


def route_dummy(paint, x0, y0):
    """Every gate and drain of a dummy unit onto its VDD rail."""
    for left, right in DUMMY_MET1:
        paint.box(MET1, x0 + left, y0 + 0.27, x0 + right, y0 + 19.45)


def draw_array(layout, grid):
    unit = draw_unit(layout, "dac_array_unit")
    top = layout.create_cell("dac_array")
    paint = Painter(layout, top)
    width = RING * UNIT_W
    height = RING * UNIT_H

    # units and their own routing
    for row in range(RING):
        for column in range(RING):
            x0, y0 = unit_origin(column, row)
            top.insert(kdb.DCellInstArray(unit.cell_index(), kdb.DTrans(x0, y0)))
            core = 1 <= row <= CORE and 1 <= column <= CORE
            if not core:
                route_dummy(paint, x0, y0)
                continue
            bit = grid[row - 1][column - 1]
            if bit == PEDESTAL:
                route_active(paint, x0, y0, "VSS", "VDD")
            else:
                route_active(paint, x0, y0, f"D{bit}", f"DB{bit}")

    # The benches probe the inner nets of XU7_0 by their schematic names, so one bit-7
    # unit carries those names as labels.
    row, column = next((row, column) for row in range(CORE) for column in range(CORE)
                       if grid[row][column] == 7)
    x0, y0 = unit_origin(column + 1, row + 1)
    paint.label(DIFF_LABEL, "XU7_0/src", x0 + 3.35, y0 + 6.7)
    paint.label(DIFF_LABEL, "XU7_0/cas", x0 + 3.35, y0 + 2.75)

    # the bottom row's strips are too far from their own taps, so a tap row runs under it
    paint.box(NWELL, 0, -0.8, width, 0)
    paint.box(NSDM, 0, -0.7, width, 0)
    paint.box(TAP, 0.3, -0.55, width - 0.3, -0.15)
    paint.box(LI, 0.3, -0.55, width - 0.3, -0.15)
    paint.box(MET1, 0.3, -0.6, width - 0.3, -0.1)
    for step in range(int((width - 1.0) / 0.5)):
        paint.square(LICON, 0.5 + 0.5 * step, -0.435, 0.17)
        paint.square(MCON, 0.5 + 0.5 * step, -0.435, 0.17)
    for column in range(RING):
        for left, right in DUMMY_MET1:
            paint.box(MET1, column * UNIT_W + left, -0.2, column * UNIT_W + right, 0.4)

    # trunk positions
    trunk_x = {}
    for slot, net in enumerate(LEFT_TRUNKS):
        trunk_x[net] = -1.5 - TRUNK_PITCH * slot - TRUNK_WIDTH
    for slot, net in enumerate(RIGHT_TRUNKS):
        trunk_x[net] = width + 1.5 + TRUNK_PITCH * slot
    vdd_left = trunk_x[LEFT_TRUNKS[-1]] - 1.0 - VDD_TRUNK_WIDTH
    vdd_right = trunk_x[RIGHT_TRUNKS[-1]] + TRUNK_WIDTH + 1.0

    # met2 tracks of the core rows, each out to its trunk
    for row in range(1, CORE + 1):
        y0 = row * UNIT_H
        rows = [(net, y0 + TRACK_Y[net]) for net in TRACK_NETS]
        rows.append(("VBPC", y0 + VBPC_Y))
        for net, y in rows:
            x = trunk_x[net]
            start, end = (x, UNIT_W * (CORE + 1)) if x < 0 else (UNIT_W, x + TRUNK_WIDTH)
            paint.box(MET2, start, y - 0.15, end, y + 0.15)
            paint.box(VIA2, x + 0.2, y - 0.1, x + 0.4, y + 0.1)

    # vertical trunks
    low = UNIT_H + min(VBPC_Y, min(TRACK_Y.values())) - 0.3
    high = CORE * UNIT_H + max(TRACK_Y.values()) + 0.3
    for net, x in trunk_x.items():
        paint.box(MET3, x, low, x + TRUNK_WIDTH, high)
        paint.label(MET3_LABEL, net, x + TRUNK_WIDTH / 2, (low + high) / 2)

    # VDD: every rail out to a trunk on each side
    for row in range(RING):
        y0 = row * UNIT_H
        paint.box(MET2, vdd_left, y0 + 19.1, vdd_right + VDD_TRUNK_WIDTH, y0 + 19.9)
        for x in (vdd_left, vdd_right):
            for step in range(4):
                paint.square(VIA2, x + 0.2 + 0.45 * step, y0 + 19.4, 0.2)
    for x in (vdd_left, vdd_right):
        paint.box(MET3, x, 0, x + VDD_TRUNK_WIDTH, height)
    paint.label(MET3_LABEL, "VDD", vdd_left + VDD_TRUNK_WIDTH / 2, height / 2)

    # met3 column lines: bias and VDD grids, X down to its bus, DUMP up to its own
    bus_left = UNIT_W + COLUMN_X["X"][0]
    bus_right = UNIT_W * CORE + COLUMN_X["DUMP"][1]
    for column in range(RING):
        x0 = column * UNIT_W
        left, right = COLUMN_X["VDD"]
        paint.box(MET3, x0 + left, 0, x0 + right, height)
        if not 1 <= column <= CORE:
            continue
        for net in ("VBP", "VBPC"):
            left, right = COLUMN_X[net]
            paint.box(MET3, x0 + left, UNIT_H, x0 + right, (CORE + 1) * UNIT_H)
        left, right = COLUMN_X["X"]
        paint.box(MET3, x0 + left, -2.0, x0 + right, CORE * UNIT_H + 3.2)
        left, right = COLUMN_X["DUMP"]
        paint.box(MET3, x0 + left, UNIT_H + 1.8, x0 + right, height + 2.0)
    paint.box(MET3, bus_left, -2.0, bus_right, -1.0)
    paint.box(MET3, bus_left, height + 1.0, bus_right, height + 2.0)
    paint.label(MET3_LABEL, "X", width / 2, -1.5)
    paint.label(MET3_LABEL, "DUMP", width / 2, height + 1.5)
    return top


def report(grid):
    print("unit map, top row first (P is the pedestal)")
    for row in reversed(range(CORE)):
        print(" ".join(str(grid[row][column]) for column in range(CORE)))

    centre_x = CORE * UNIT_W / 2
    centre_y = CORE * UNIT_H / 2
    print("centroid offset from the core centre (um)")
    for bit in [PEDESTAL] + list(range(8)):
        places = [(column, row) for row in range(CORE) for column in range(CORE)
                  if grid[row][column] == bit]
        x = round(sum((column + 0.5) * UNIT_W for column, _ in places) / len(places) - centre_x, 6) + 0.0
        y = round(sum((row + 0.5) * UNIT_H for _, row in places) / len(places) - centre_y, 6) + 0.0
        name = "pedestal" if bit == PEDESTAL else f"bit {bit}"
        print(f"{name:9s} units {len(places):3d}  dx {x:+7.3f}  dy {y:+7.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", type=pathlib.Path,
                        default=ROOT / "build" / "gds" / "dac_array.gds")
    args = parser.parse_args()

    layout = kdb.Layout()
    layout.dbu = 0.001
    grid = centroid_map()
    draw_array(layout, grid)
    report(grid)

    args.output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.output))


if __name__ == "__main__":
    main()
