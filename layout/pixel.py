#!/usr/bin/env python3
"""Draws the pixel's leaf blocks pix_mirror, pulser and pix_select into build/gds/{cell}.gds."""

import argparse
import collections
import os
import pathlib

import klayout.db as kdb

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_CELLS = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")

# Device sizes as in spice/pix_mirror.spice and spice/pulser.spice, the one place to change them.
# name: kind, total W, L, finger W, drain, gate, source
MIRROR_DEVICES = {
    "XIB": ("nfet", 48.0, 0.45, 12.0, "A", "IN", "VSSL"),
    "XOB": ("nfet", 48.0, 0.45, 12.0, "B", "IN", "VSSL"),
    "XSEL": ("nfet", 40.0, 0.15, 8.0, "IN", "SEL", "COL"),
    "XOFF": ("nfet", 0.42, 0.15, 0.42, "IN", "SELB", "VSSL"),
    "XIT": ("nfet_lvt", 40.0, 0.5, 4.0, "IN", "VC", "A"),
    "XOT": ("nfet_lvt", 4.0, 0.5, 4.0, "OUT", "VC", "B"),
    "XBN": ("nfet", 9.6, 0.45, 3.2, "P", "IN", "VSSL"),
    "XC": ("nfet", 0.42, 0.5, 0.42, "VC", "VC", "VSSL"),
    "XOFFC": ("nfet", 0.42, 0.15, 0.42, "VC", "SELB", "VSSL"),
    "XBP1": ("pfet", 2.0, 1.0, 2.0, "P", "P", "VDDP"),
    "XBP2": ("pfet", 2.0, 1.0, 2.0, "VC", "P", "VDDP"),
}
MIRROR_INPUTS = 10
MIRROR_ROWS = 2
PULSER_DEVICES = {
    "XP1": ("pfet", 160.0, 0.5, 8.0, "A", "IN", "VDDP"),
    "XP3": ("pfet", 160.0, 0.5, 8.0, "B", "IN", "VDDP"),
    "XP2": ("pfet_lvt", 8.0, 0.5, 4.0, "IN", "IN", "A"),
    "XSF": ("pfet_lvt", 8.0, 0.5, 4.0, "FE", "GF", "B"),
    "XSD": ("pfet_lvt", 8.0, 0.5, 4.0, "DUMPP", "GD", "B"),
    "XUF": ("pfet_hvt", 0.42, 0.35, 0.42, "GF", "PARKF", "A"),
    "XUD": ("pfet_hvt", 0.42, 0.35, 0.42, "GD", "OND", "A"),
    "XHF": ("pfet_hvt", 0.42, 0.15, 0.42, "GH", "SEL", "VDDP"),
    "XHFS": ("pfet_hvt", 0.42, 0.15, 0.42, "GF", "ONF", "GH"),
    "XNF": ("nfet_lvt", 1.0, 0.15, 1.0, "GF", "ONF", "IN"),
    "XND": ("nfet_lvt", 1.0, 0.15, 1.0, "GD", "OND", "IN"),
}
PAIR_ROWS = 2

# the select inverter of spice/pixel.spice, an inv_1 placed at the pixel's level (1.38 x 2.72 um)
SELECT_INVERTER_UM2 = 3.75
PIXEL_BUDGET_UM2 = 750.0

# Rows of small devices from the bottom up, under the matched array and at its width. A name
# is a device cut into its fingers, a pair of names two single fingers on a shared source, and
# "n" or "p" a tap, and a number the least x (um) of the next device. A list holds shorter rows
# stacked beside the row, so the mirror's select fingers (8 um wide, to stay out of the kit's
# narrow-width bins) share their band with the cascode and bias rows. Devices on one gate net
# sit side by side and share their bar. The pulser's switches gated from the drive start past
# the kit row's last strap, so that their gates' trunks can run down to it. Their n devices
# take their substrate tie from the kit row's tap cells, a few um away.
MIRROR_BANDS = [["p", ("XOFF", "XOFFC"), "XSEL", [["XBN", "n", ("XBP1", "XBP2")], ["p", "XC", "XIT", "XOT"]]],
                "array"]
MIRROR_PORTS = ["COL", "SEL", "SELB", "VDDP", "VSSL", "OUT"]
MIRROR_PROBES = ["IN", "A", "B", "VC", "P"]
PULSER_BANDS = ["drive", ["n", "XP2", "XSF", "XSD", 12.0, "XHF", "XUF", "XHFS", "XNF", "XND", "XUD"],
                "array"]
PULSER_PORTS = ["VDDP", "VSSL", "IN", "FE", "DUMPP", "INJ", "SEL"]
PULSER_PROBES = ["IN", "A", "B", "GF", "GD", "OFFF", "OFFD"]

# pulser drive, left to right: kit cell and its pins' nets
DRIVE = [
    ("nand2_1", {"A": "INJ", "B": "SEL", "Y": "INJB"}),
    ("a21oi_1", {"A1": "INJ", "A2": "SEL", "B1": "OFFD_LATE", "Y": "OFFF"}),
    ("nor2_1", {"A": "INJB", "B": "OFFF_LATE", "Y": "OFFD"}),
    ("inv_1", {"A": "OFFF", "Y": "ONF"}),
    ("inv_1", {"A": "ONF", "Y": "OFFF_LATE"}),
    ("inv_1", {"A": "OFFD", "Y": "OND"}),
    ("inv_1", {"A": "OND", "Y": "OFFD_LATE"}),
    ("nand2_1", {"A": "OFFF", "B": "SEL", "Y": "PARKF"}),
]

# select stage, left to right: kit cell and its pins' nets
# One tap cell between the two keeps every device within 7.4 um of a well tie.
SELECT = [
    ("dfxtp_1", {"CLK": "SCLK", "D": "SDI", "Q": "SDO"}),
    ("tapvpwrvgnd_1", {}),
    ("dlrtp_1", {"D": "SDO", "GATE": "SUPD", "RESET_B": "RST_N", "Q": "SEL"}),
]
# Each net runs on a met2 track over the row to its pin at one end: edge and height (um). The
# chain's pins sit at opposite ends, where the stages of the pixels below and above meet them.
# The heights keep every contact's met1 pad clear of the rails and of the cells' own met1
# straps, which hold both D contacts below 1.1 um, and tracks that reach one end 0.4 um apart.
SELECT_TRACKS = {
    "SCLK": ("left", 1.5),
    "SDI": ("left", 1.07),
    "SDO": ("right", 1.07),
    "SUPD": ("right", 1.5),
    "RST_N": ("right", 0.6),
    "SEL": ("right", 1.95),
}

# GDS layer and datatype
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NPC = (95, 20)
PSDM = (94, 20)
NSDM = (93, 44)
LVTN = (125, 44)
HVTP = (78, 44)
LICON = (66, 44)
LI = (67, 20)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET2_LABEL = (69, 5)
MET3_LABEL = (70, 5)

# implant, threshold layer and whether it sits in the well, for each device kind
KINDS = {
    "nfet": (NSDM, None, False),
    "nfet_lvt": (NSDM, LVTN, False),
    "pfet": (PSDM, None, True),
    "pfet_lvt": (PSDM, LVTN, True),
    "pfet_hvt": (PSDM, HVTP, True),
}

# device geometry
SD = 0.34
ENDCAP = 0.15
BAR_GAP = 0.15
BAR_H = 0.34
STRIPE = 0.26
ITEM_GAP = 0.3
FLAVOUR_GAP = 0.8
TAP_W = 0.34
WELL_SPACE = 1.27
WELL_WIDTH = 0.84
CELL_HEIGHT = 2.72
# bar of the row below, poly spacing and the endcap of the row above
ROW_GAP = 0.85

# wiring: met2 (or met1) tracks in the channels between bands, met3 trunks across them
TRACK_W = 0.28
TRACK_PITCH = 0.42
RAIL_W = 0.48
ZONE_MARGIN = 0.35
TRUNK_W = 0.4
TRUNK_PITCH = 0.8


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def dbox(x1, y1, x2, y2):
    return kdb.Box(int(round(snap(x1) * 1000)), int(round(snap(y1) * 1000)),
                   int(round(snap(x2) * 1000)), int(round(snap(y2) * 1000)))


class Painter:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(dbox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.box(layer, x, y, x + size, y + size)

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*layer)).insert(region)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(kdb.DText(text, snap(x), snap(y)))


def gate_contact(paint, x, y):
    """Poly to met1 contact centred on x, y of a gate bar."""
    paint.box(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.195)
    paint.square(LICON, x - 0.085, y - 0.085, 0.17)
    paint.box(LI, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    paint.square(MCON, x - 0.085, y - 0.085, 0.17)


def spread(low, high, size, pitch):
    """Bottom edges of as many cuts of size as fit between low and high at pitch or more."""
    count = max(1, int((high - low - size) / pitch + 1e-9) + 1)
    if count == 1:
        return [snap((low + high - size) / 2)]
    step = int((high - low - size) / (count - 1) / 0.005 + 1e-6) * 0.005
    return [snap(low + step * index) for index in range(count)]


Strip = collections.namedtuple("Strip", "kind w l gate nets dummies")
Tap = collections.namedtuple("Tap", "net kind")
# an end of a stripe or strap waiting for its track: x, y where it starts, net, its metal
End = collections.namedtuple("End", "x y net metal")


def fingers(spec):
    count = spec[1] / spec[3]
    assert abs(count - round(count)) < 1e-6, f"W={spec[1]} does not cut into fingers of {spec[3]}"
    return round(count)


def device_strip(spec, count):
    kind, _, l, finger_w, drain, gate, source = spec
    nets = [source if index % 2 == 0 else drain for index in range(count + 1)]
    return Strip(kind, finger_w, l, gate, nets, False)


def row_items(devices, names):
    """Taps and strips of one row of small devices."""
    items = []
    for name in names:
        if isinstance(name, float):
            items.append(name)
        elif name in ("n", "p"):
            items.append(Tap("VDDP", "n") if name == "n" else Tap("VSSL", "p"))
        elif isinstance(name, list):
            items.append([row_items(devices, row) for row in name])
        elif isinstance(name, tuple):
            specs = [devices[single] for single in name]
            assert all(spec[:3] == specs[0][:3] and spec[5:] == specs[0][5:] and fingers(spec) == 1
                       for spec in specs), f"{' and '.join(name)} cannot share their source"
            kind, _, l, w, _, gate, source = specs[0]
            items.append(Strip(kind, w, l, gate, [specs[0][4], source, specs[1][4]], False))
        else:
            items.append(device_strip(devices[name], fingers(devices[name])))
    return items


def array_width(strip):
    return 2 * (TAP_W + ITEM_GAP) + strip_width(strip)


def matched_pairs(devices, names):
    """Finger pairs of each of the matched devices, which must be cut alike."""
    specs = [devices[name] for name in names]
    assert all(spec[:4] == specs[0][:4] for spec in specs), f"{' and '.join(names)} must be cut alike"
    pairs = fingers(specs[0]) / 2
    assert pairs == int(pairs), "a matched device must cut into whole finger pairs"
    return int(pairs), specs[0]


def pair_strip(kind, w, l, gate, source, drains):
    """Finger pairs around shared drains, sources between them, a dummy gate at each end."""
    nets = [source, source]
    for drain in drains:
        nets += [drain, source]
    nets.append(source)
    return Strip(kind, w, l, gate, nets, True)


def strip_width(strip):
    return (len(strip.nets) - 1) * (strip.l + SD) + SD


class Band:
    """One row of devices or kit cells in its own cell, bottom edge of the diffusion at 0."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.paint = Painter(layout, self.cell)
        self.down = []
        self.up = []
        self.tracks = []        # (net, y, metal, width, x_min, x_max) drawn by the block
        self.straps = []        # x of the kit pins' met2 straps
        self.wells = []         # boxes of n-well
        self.pins = []          # (net, x_low, x_high, y) of gates contacted straight from their trunk
        self.bars = []          # (net, left, right, y) of those gates' bars
        self.bottom = 0.0
        self.top = 0.0
        self.width = 0.0

    def strip(self, strip, x0, top, direct=False, base=0.0):
        """Diffusion at the top of its row; its stripes run down to the row's base."""
        paint = self.paint
        implant, vt, pmos = KINDS[strip.kind]
        pitch = strip.l + SD
        width = strip_width(strip)
        foot = top - strip.w
        paint.box(DIFF, x0, foot, x0 + width, top)
        if vt:
            paint.box(vt, x0 - 0.18, base - 0.18, x0 + width + 0.18, top + 0.18)

        # gates and the bar that joins them
        gates = [x0 + SD + index * pitch for index in range(len(strip.nets) - 1)]
        if strip.dummies:
            for left, stripe_x in ((gates[0], x0 + SD / 2), (gates[-1], x0 + width - SD / 2)):
                self.dummy_gate(left, strip.l, top, stripe_x)
            gates = gates[1:-1]
        for left in gates:
            paint.box(POLY, left, foot - ENDCAP, left + strip.l, top + BAR_GAP)
        middle = snap((gates[0] + gates[-1] + strip.l) / 2)
        bar = top + BAR_GAP
        bar_left = min(gates[0], middle - 0.165)
        bar_right = max(gates[-1] + strip.l, middle + 0.165)
        if direct and not strip.dummies:
            bar_left, bar_right = x0, x0 + width
        paint.box(POLY, bar_left, bar, bar_right, bar + BAR_H)

        # Gate contact. A direct gate is contacted where its trunk crosses the bar, which the
        # block decides, so the band only records the stretch of bar that can take it.
        if direct:
            low, high = bar_left + 0.25, bar_right - 0.25
            self.pins.append((strip.gate, low, high, bar + 0.175))
            self.bars.append((strip.gate, bar_left, bar_right, bar))
        else:
            gate_contact(paint, middle, bar + 0.175)
            paint.box(MET1, middle - STRIPE / 2, bar + 0.03, middle + STRIPE / 2, bar + 0.32)
            self.up.append(End(middle, bar + 0.03, strip.gate, MET1))

        for index, net in enumerate(strip.nets):
            self.stripe(x0 + SD / 2 + index * pitch, top, net, foot, base)
        return width

    def dummy_gate(self, left, length, top, stripe_x):
        """A dummy finger contacted below the diffusion and tied by li1 to its outer source."""
        paint = self.paint
        centre = left + length / 2
        paint.box(POLY, left, -0.17, left + length, top + ENDCAP)
        paint.box(POLY, min(left, centre - 0.165), -0.5, max(left + length, centre + 0.165), -0.17)
        paint.box(NPC, centre - 0.185, -0.52, centre + 0.185, -0.15)
        paint.square(LICON, centre - 0.085, -0.42, 0.17)
        paint.box(LI, min(stripe_x, centre) - 0.165, -0.5, max(stripe_x, centre) + 0.165, -0.17)
        paint.box(LI, stripe_x - 0.085, -0.5, stripe_x + 0.085, 0.2)

    def stripe(self, centre, top, net, foot=0.0, base=0.0):
        paint = self.paint
        paint.box(LI, centre - 0.085, base + 0.04, centre + 0.085, top - 0.04)
        for y in spread(max(foot, base) + 0.12, top - 0.12, 0.17, 0.34):
            paint.square(LICON, centre - 0.085, y, 0.17)
        for y in spread(base + 0.12, top - 0.12, 0.17, 0.36):
            paint.square(MCON, centre - 0.085, y, 0.17)
        paint.box(MET1, centre - STRIPE / 2, base + 0.04, centre + STRIPE / 2, top - 0.04)
        self.down.append(End(centre, base + 0.04, net, MET1))

    def devices(self, items, over=False):
        """Strips and taps left to right. A list among them holds rows stacked bottom first
        beside what comes before, the top row level with the band's top. With over, the S/D
        tracks run over the diffusion and the rows grow as tall as their tracks need."""
        main = [item for item in items if not isinstance(item, list)]
        stack = [row for item in items if isinstance(item, list) for row in item]

        # the main row and the stack's bottom row share their tracks' slots
        levels = [main + (stack[0] if stack else [])] + stack[1:]
        nets = [list(dict.fromkeys(net for item in level if not isinstance(item, float)
                                   for net in (item.nets if isinstance(item, Strip) else [item.net])))
                for level in levels]

        def tall(row, level):
            height = max(item.w for item in row if isinstance(item, Strip))
            if over:
                height = max(height, snap(0.3 + TRACK_PITCH * (len(nets[level]) - 1) + TRACK_W + 0.12))
            return height

        heights = [tall(row, index) for index, row in enumerate(stack)]
        height = max(tall(main, 0), sum(heights) + ROW_GAP * (len(stack) - 1))
        bases = [0.0]
        for lower in heights[:-1]:
            bases.append(bases[-1] + lower + ROW_GAP)
        if stack:
            bases[-1] = height - heights[-1]

        x = self.row(main, 0.0, 0.0, height, over)
        ends = [self.down]
        self.down = []
        left = x + FLAVOUR_GAP
        for index, row in enumerate(stack):
            x = max(x, self.row(row, left, bases[index], bases[index] + heights[index], over))
            if index == 0:
                ends[0] += self.down
            else:
                ends.append(self.down)
            self.down = []

        # neighbours on one gate net share their bar and its contact
        merged = []
        for gate, low, high, bar in self.bars:
            if merged and merged[-1][0] == gate and merged[-1][3] == bar:
                self.paint.box(POLY, merged[-1][2], bar, low, bar + BAR_H)
                merged[-1][2] = high
            else:
                merged.append([gate, low, high, bar])
        pins = []
        for pin in self.pins:
            if pins and pins[-1][0] == pin[0] and pins[-1][3] == pin[3]:
                pins[-1] = (pin[0], pins[-1][1], pin[2], pin[3])
            else:
                pins.append(pin)
        self.pins = pins

        if over:
            floors = [0.0] + bases[1:]
            roofs = [min([height] + heights[:1])] + [base + size for base, size in zip(bases[1:], heights[1:])]
            for level, level_ends in enumerate(ends):
                for slot, net in enumerate(dict.fromkeys(end.net for end in level_ends)):
                    y = floors[level] + 0.3 + TRACK_PITCH * slot + TRACK_W / 2
                    assert y + TRACK_W / 2 < roofs[level] - 0.1, "fingers too short for their tracks"
                    xs = [end.x for end in level_ends if end.net == net]
                    for stripe_x in xs:
                        self.paint.box(VIA, stripe_x - 0.075, y - 0.075, stripe_x + 0.075, y + 0.075)
                    self.tracks.append((net, y, MET2, TRACK_W, min(xs), max(xs)))
        else:
            self.down = [end for level_ends in ends for end in level_ends]
        dummies = any(isinstance(item, Strip) and item.dummies for item in main)
        self.bottom = -0.55 if dummies else -ENDCAP
        self.top = height + BAR_GAP + BAR_H
        self.width = x

    def row(self, items, x, base, top, over):
        """One row of strips and taps from x, its diffusion up to top; returns its right end."""
        previous = None
        placed = []
        for item in items:
            if isinstance(item, float):
                x = max(x, item - FLAVOUR_GAP)
                continue
            if isinstance(item, Tap):
                flavour = "tap"
                implant, pmos = (NSDM, True) if item.kind == "n" else (PSDM, False)
                width = TAP_W
            else:
                implant, flavour, pmos = KINDS[item.kind]
                flavour = flavour or "standard"
                width = strip_width(item)
            if previous is not None:
                same = (flavour == previous[0] or "tap" in (flavour, previous[0])) and pmos == previous[1]
                x += ITEM_GAP if same else FLAVOUR_GAP
            if isinstance(item, Tap):
                self.paint.box(TAP, x, base, x + TAP_W, top)
                self.stripe(x + TAP_W / 2, top, item.net, base, base)
            else:
                self.strip(item, x, top, direct=over, base=base)
            placed.append((implant, x, x + width, pmos))
            previous = (flavour, pmos)
            x += width

        # implants meet halfway between neighbours, the well covers the p devices and n taps
        for index, (implant, left, right, pmos) in enumerate(placed):
            low = left - 0.15 if index == 0 else (placed[index - 1][2] + left) / 2
            high = right + 0.15 if index == len(placed) - 1 else (right + placed[index + 1][1]) / 2
            self.paint.box(implant, low, base - 0.15, high, top + 0.15)
            if pmos:
                self.wells.append((left - 0.18, base - 0.18, right + 0.18, top + 0.18))
        return x

    def kit_cells(self, cells):
        """Kit cells in one row between tap cells; each pin leaves on a met2 strap."""
        layout = self.layout
        x = 0.0
        row = [("tapvpwrvgnd_1", {})] + cells + [("tapvpwrvgnd_1", {})]
        contacts = []
        for name, pins in row:
            kit = layout.cell(f"sky130_fd_sc_hd__{name}")
            self.cell.insert(kdb.DCellInstArray(kit.cell_index(), kdb.DTrans(x, 0)))
            for pin, (px, py, forced) in pin_spots(layout, kit, pins).items():
                contacts.append((x + px, py, pins[pin], forced))
            x += round(kit.dbbox().width() - 0.38, 3)

        # Each net leaves on one side, the side that a stacked pin forces or else the side with
        # fewer nets so far, so the channels above and below share the drive's nets.
        sides = {}
        for _, _, net, forced in contacts:
            if forced:
                sides.setdefault(net, forced)
        for _, _, net, _ in contacts:
            if net not in sides:
                ups = sum(side == "up" for side in sides.values())
                sides[net] = "up" if ups <= len(sides) - ups else "down"
        for px, py, net, forced in contacts:
            self.paint.square(MCON, px - 0.085, py - 0.085, 0.17)
            self.paint.box(MET1, px - 0.13, py - 0.17, px + 0.13, py + 0.17)
            self.paint.box(VIA, px - 0.075, py - 0.075, px + 0.075, py + 0.075)
            self.paint.box(MET2, px - 0.13, py - 0.16, px + 0.13, py + 0.16)
            (self.up if (forced or sides[net]) == "up" else self.down).append(End(px, py, net, MET2))
            self.straps.append(px)
        self.tracks.append(("VSSL", 0.0, MET1, RAIL_W, 0.0, x))
        self.tracks.append(("VDDP", CELL_HEIGHT, MET1, RAIL_W, 0.0, x))
        self.bottom = -0.24
        self.top = CELL_HEIGHT + 0.24
        self.width = x
        self.cell_well = 1.305


def pin_spots(layout, kit, pins):
    """A contact point inside each pin's li1 shape, and whether its strap leaves upwards."""
    shapes = kdb.Region(kit.begin_shapes_rec(layout.layer(*LI))).merged()
    metal = kdb.Region(kit.begin_shapes_rec(layout.layer(*MET1))).merged()
    points = collections.defaultdict(list)
    for shape in kit.shapes(layout.layer(*LI_LABEL)).each():
        if shape.is_text():
            points[shape.text.string].append((shape.dtext.x, shape.dtext.y))
    spots = {}
    for pin in pins:
        best = None
        for x, y in points[pin]:
            for step in range(40):
                for sign in (1, -1):
                    cy = snap(y + sign * 0.02 * step)
                    cut = kdb.Region(dbox(x - 0.085, cy - 0.085, x + 0.085, cy + 0.085))
                    # met1 pads clear of both rails, of the cell's own met1 and of the pads already placed
                    crowded = any(abs(x - other_x) < 0.4 and abs(cy - other_y) < 0.5
                                  for other_x, other_y in spots.values())
                    pad = kdb.Region(dbox(x - 0.13, cy - 0.17, x + 0.13, cy + 0.17)).sized(139)
                    if (0.55 <= cy <= 2.1 and not crowded and (cut - shapes).is_empty()
                            and (pad & metal).is_empty()):
                        if best is None or abs(cy - 1.19) < best[2]:
                            best = (snap(x), cy, abs(cy - 1.19))
        assert best, f"no contact point on pin {pin}"
        spots[pin] = best[:2]

    # of two pins one above the other, the lower one must leave downwards and the upper upwards
    result = {}
    for pin, (x, y) in spots.items():
        forced = None
        for other, (other_x, other_y) in spots.items():
            if other != pin and abs(x - other_x) < 0.4:
                forced = "down" if other_y > y else "up"
        result[pin] = (x, y, forced)
    return result


def pin_contact(layout, kit, pin, y):
    """x of a contact on the pin's li1 at height y whose met1 pad clears the cell's own met1."""
    shapes = kdb.Region(kit.begin_shapes_rec(layout.layer(*LI))).merged()
    metal = kdb.Region(kit.begin_shapes_rec(layout.layer(*MET1))).merged()
    labels = [kdb.Point(shape.text.x, shape.text.y) for shape in kit.shapes(layout.layer(*LI_LABEL)).each()
              if shape.is_text() and shape.text.string == pin]
    pin_shape = kdb.Region([polygon for polygon in shapes.each()
                            if any(polygon.inside(point) for point in labels)])
    box = pin_shape.bbox()
    fits = []
    for step in range(box.width() // 5 + 1):
        x = snap(box.left / 1000 + 0.005 * step)
        cut = kdb.Region(dbox(x - 0.085, y - 0.085, x + 0.085, y + 0.085))
        pad = kdb.Region(dbox(x - 0.13, y - 0.17, x + 0.13, y + 0.17)).sized(139)
        if (cut - pin_shape).is_empty() and (pad & metal).is_empty():
            fits.append(x)
    assert fits, f"no contact on pin {pin} at {y} um"
    return fits[len(fits) // 2]


class Block:
    """Bands stacked upwards with a channel of tracks below, between and above them, and one
    met3 trunk for each net that has more than one track or is labelled."""

    def __init__(self, layout, name, ports, probes):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.paint = Painter(layout, self.cell)
        self.ports = ports
        self.probes = probes
        self.tracks = collections.defaultdict(list)
        self.straps = []
        self.y = 0.0
        self.pending = []
        self.last_top = None
        self.wells = []
        self.pins = collections.defaultdict(list)

    def channel(self, below, above):
        """Draws the tracks for the ends below (leaving upwards), then for the ends above."""
        y = self.y + ZONE_MARGIN
        for ends in (below, above):
            nets = list(dict.fromkeys(end.net for end in ends))
            for net in nets:
                centre = y + TRACK_W / 2
                metal = ends[0].metal
                xs = [end.x for end in ends if end.net == net]
                self.tracks[net].append([centre, MET2 if metal == MET1 else MET1, TRACK_W, min(xs), max(xs)])
                for end in ends:
                    if end.net != net:
                        continue
                    low, high = sorted((end.y, centre))
                    self.paint.box(metal, end.x - 0.13, low - (0.16 if end.y > centre else 0),
                                   end.x + 0.13, high + (0.16 if end.y < centre else 0))
                    if metal == MET2:
                        self.straps.append((end.x, low - 0.2, high + 0.2))
                    self.paint.box(VIA, end.x - 0.075, centre - 0.075, end.x + 0.075, centre + 0.075)
                y += TRACK_PITCH
            if nets:
                y += ZONE_MARGIN
        return y + (0.0 if below or above else 0.0)

    def place(self, band):
        """Puts a band above the last one, leaving room for the channel between them."""
        down_nets = len(set(end.net for end in band.down))
        up_nets = len(set(end.net for end in self.pending))
        room = ZONE_MARGIN
        for count in (up_nets, down_nets):
            if count:
                room += count * TRACK_PITCH + ZONE_MARGIN
        base = self.y if self.last_top is None else self.last_top
        channel_bottom = base
        origin = channel_bottom + room - band.bottom
        self.cell.insert(kdb.DCellInstArray(band.cell.cell_index(), kdb.DTrans(0, snap(origin))))

        # channel below the band, in top coordinates
        self.y = channel_bottom
        below = list(self.pending)
        above = [End(end.x, end.y + origin, end.net, end.metal) for end in band.down]
        self.channel(below, above)

        for net, y, metal, width, low, high in band.tracks:
            self.tracks[net].append([y + origin, metal, width, low, high])
        self.straps += [(x, origin + band.bottom, origin + band.top) for x in band.straps]
        for net, low, high, y in band.pins:
            self.pins[net].append((low, high, y + origin))
        wells = [(left, bottom + origin, right, top + origin) for left, bottom, right, top in band.wells]
        if hasattr(band, "cell_well"):
            wells.append((-0.19, origin + band.cell_well, band.width + 0.19, origin + CELL_HEIGHT + 0.19))
        self.wells.append(wells)
        self.pending = [End(end.x, end.y + origin, end.net, end.metal) for end in band.up]
        self.last_top = origin + band.top
        return origin

    def finish(self, width):
        self.y = self.last_top
        self.top = self.channel(self.pending, [])
        self.width = width
        self.join_wells()
        self.draw_trunks()

    def join_wells(self):
        """Each band's wells joined where they come closer than the well spacing, and each
        joined well bridged to the wells of the next band up that it overlaps."""
        groups = []
        for wells in self.wells:
            joined = []
            for box in sorted(wells):
                if joined and box[0] - joined[-1][2] < WELL_SPACE:
                    last = joined[-1]
                    joined[-1] = (last[0], min(last[1], box[1]), max(last[2], box[2]), max(last[3], box[3]))
                else:
                    joined.append(box)
            groups.append(joined)
        groups = [group for group in groups if group]
        for group in groups:
            for box in group:
                self.paint.box(NWELL, *box)
        for lower, upper in zip(groups, groups[1:]):
            for low in lower:
                for high in upper:
                    left, right = max(low[0], high[0]), min(low[2], high[2])
                    if right - left >= WELL_WIDTH:
                        self.paint.box(NWELL, left, low[3] - 0.1, right, high[1] + 0.1)

    def draw_trunks(self):
        """Trunks go as near the middle of their tracks as the trunks already placed allow."""
        nets = [net for net in self.tracks
                if len(self.tracks[net]) > 1 or net in self.ports or net in self.probes
                or net in self.pins]
        nets += [net for net in self.pins if net not in nets]
        order = sorted(nets, key=lambda net: (net not in self.pins, -len(self.tracks[net])))
        slots = []
        for net in order:
            ys = [track[0] for track in self.tracks[net]] + [y for _, _, y in self.pins[net]]
            span = (min(ys) - 0.8, max(ys) + 0.8)
            if self.pins[net]:
                low = max(pin[0] for pin in self.pins[net]) - TRUNK_W / 2
                high = min(pin[1] for pin in self.pins[net]) - TRUNK_W / 2
                middle = (low + high) / 2
                steps = int((high - low) / 0.1) + 1
                candidates = [middle + sign * 0.05 * step for step in range(steps) for sign in (1, -1)]
            else:
                middle = sum((track[3] + track[4]) / 2 for track in self.tracks[net]) / len(self.tracks[net])
                middle = min(max(middle - TRUNK_W / 2, 0.2), self.width - TRUNK_W - 0.2)
                candidates = [middle + sign * 0.05 * step for step in range(2000) for sign in (1, -1)]
            for left in candidates:
                left = snap(left)
                crowded = any(abs(left - other) < TRUNK_PITCH and span[0] < high and low < span[1]
                              for _, other, (low, high) in slots)
                strapped = any(abs(left + TRUNK_W / 2 - x) < 0.65 and span[0] < high and low < span[1]
                               for x, low, high in self.straps)
                if not crowded and not strapped:
                    break
            else:
                raise AssertionError(f"no place for the trunk of {net}")
            slots.append((net, left, span))
        for net, left, _ in slots:
            centre = left + TRUNK_W / 2
            ys = []
            for _, _, y in self.pins[net]:
                gate_contact(self.paint, centre, y)
                self.paint.box(MET1, centre - 0.16, y - 0.16, centre + 0.16, y + 0.16)
                self.paint.box(VIA, centre - 0.075, y - 0.075, centre + 0.075, y + 0.075)
                self.paint.box(MET2, centre - 0.185, y - 0.185, centre + 0.185, y + 0.185)
                self.paint.box(VIA2, centre - 0.1, y - 0.1, centre + 0.1, y + 0.1)
                ys.append(y)
            for track in self.tracks[net]:
                y, metal = track[0], track[1]
                if metal == MET1:
                    self.paint.box(VIA, centre - 0.075, y - 0.075, centre + 0.075, y + 0.075)
                    self.paint.box(MET2, centre - 0.185, y - 0.185, centre + 0.185, y + 0.185)
                track[3], track[4] = min(track[3], left), max(track[4], left + TRUNK_W)
                self.paint.box(VIA2, centre - 0.1, y - 0.1, centre + 0.1, y + 0.1)
                ys.append(y)
            self.paint.box(MET3, left, min(ys) - 0.4, left + TRUNK_W, max(ys) + 0.4)
            if net in self.ports or net in self.probes:
                self.paint.label(MET3_LABEL, net, centre, (min(ys) + max(ys)) / 2)
        for net, tracks in self.tracks.items():
            for y, metal, width, low, high in tracks:
                self.paint.box(metal, low - 0.2, y - width / 2, high + 0.2, y + width / 2)


def mirror_map():
    """Drain of every finger pair as map[row][column]: A an input unit, B the output unit."""
    pairs, _ = matched_pairs(MIRROR_DEVICES, ["XIB", "XOB"])
    total = pairs * (MIRROR_INPUTS + 1)
    assert total % MIRROR_ROWS == 0, "the pairs must fill the rows"
    columns = total // MIRROR_ROWS
    grid = [["A"] * columns for _ in range(MIRROR_ROWS)]

    # The output's pairs go in couples mirrored through the array's centre, walking down the
    # rows and out from the middle column, so its centroid is the inputs' on both axes.
    half = (MIRROR_ROWS + 1) // 2
    couple = 0
    placed = 0
    if pairs % 2:
        assert MIRROR_ROWS % 2 and columns % 2, "an odd output pair needs a centre place"
        grid[MIRROR_ROWS // 2][columns // 2] = "B"
        placed = 1
    while placed < pairs:
        row = couple % half
        column = (columns - 1) // 2 - couple
        twin = (MIRROR_ROWS - 1 - row, columns - 1 - column)
        if twin == (row, column):
            assert pairs - placed == 1, "a lone output pair must sit at the centre"
            grid[row][column] = "B"
            placed += 1
            break
        assert pairs - placed >= 2, "an odd output pair needs a centre place"
        grid[row][column] = "B"
        grid[twin[0]][twin[1]] = "B"
        placed += 2
        couple += 1
    return grid


def pair_map():
    """Drain of every finger pair of the pulser pair: A for XP1, B for XP3, A B B A along a row."""
    pairs, _ = matched_pairs(PULSER_DEVICES, ["XP1", "XP3"])
    columns = 2 * pairs // PAIR_ROWS
    assert columns * PAIR_ROWS == 2 * pairs, "the pairs must fill the rows"
    grid = []
    for row in range(PAIR_ROWS):
        if row < (PAIR_ROWS + 1) // 2:
            grid.append(["AB"[((column + 1) // 2 + row) % 2] for column in range(columns)])
        else:
            # a palindromic row is complemented in its twin, which keeps the centroid and
            # puts an A over every B
            twin = grid[PAIR_ROWS - 1 - row]
            if twin == twin[::-1]:
                grid.append(["B" if value == "A" else "A" for value in twin])
            else:
                grid.append(twin[::-1])
    return grid


def centroid(grid, drain):
    places = [(column, row) for row, line in enumerate(grid) for column, value in enumerate(line)
              if value == drain]
    return (sum(column for column, _ in places) / len(places) - (len(grid[0]) - 1) / 2,
            sum(row for _, row in places) / len(places) - (len(grid) - 1) / 2)


def build_block(layout, name, bands, ports, probes):
    block = Block(layout, name, ports, probes)
    width = 0.0
    for index, band in enumerate(bands):
        drawn = Band(layout, f"{name}_band{index}")
        kind = band[0]
        if kind == "cells":
            drawn.kit_cells(band[1])
        else:
            drawn.devices(band[1], over=band[2])
        block.place(drawn)
        width = max(width, drawn.width)
    block.finish(width)
    return block


def mirror_bands(grid):
    kind, _, length, width, _, gate, source = matched_pairs(MIRROR_DEVICES, ["XIB", "XOB"])[1]
    rows = [pair_strip(kind, width, length, gate, source, line) for line in grid]
    bands = []
    for names in MIRROR_BANDS:
        if names == "array":
            for strip in rows:
                bands.append(("devices", [Tap("VSSL", "p"), strip, Tap("VSSL", "p")], True))
        else:
            bands.append(("devices", row_items(MIRROR_DEVICES, names), True))
    return bands


def pulser_bands(grid):
    kind, _, length, width, _, gate, source = matched_pairs(PULSER_DEVICES, ["XP1", "XP3"])[1]
    rows = [pair_strip(kind, width, length, gate, source, line) for line in grid]
    bands = []
    for names in PULSER_BANDS:
        if names == "array":
            for strip in rows:
                bands.append(("devices", [Tap("VDDP", "n"), strip, Tap("VDDP", "n")], True))
        elif names == "drive":
            bands.append(("cells", DRIVE))
        else:
            bands.append(("devices", row_items(PULSER_DEVICES, names), True))
    return bands


def select_block(layout):
    """The select stage's kit cells in one row with their nets on met2 over the row."""
    cell = layout.create_cell("pix_select")
    paint = Painter(layout, cell)
    contacts = collections.defaultdict(list)
    x = 0.0
    for name, pins in SELECT:
        kit = layout.cell(f"sky130_fd_sc_hd__{name}")
        cell.insert(kdb.DCellInstArray(kit.cell_index(), kdb.DTrans(x, 0)))
        for pin, net in pins.items():
            contacts[net].append(x + pin_contact(layout, kit, pin, SELECT_TRACKS[net][1]))
        x += round(kit.dbbox().width() - 0.38, 3)

    # Tracks end at the ends of the kit cells' n-well, which bound the block.
    left, right = -0.19, x + 0.19
    for net, (edge, y) in SELECT_TRACKS.items():
        xs = contacts[net]
        for contact_x in xs:
            paint.square(MCON, contact_x - 0.085, y - 0.085, 0.17)
            paint.box(MET1, contact_x - 0.13, y - 0.17, contact_x + 0.13, y + 0.17)
            paint.square(VIA, contact_x - 0.075, y - 0.075, 0.15)
        low, high = (left, max(xs) + 0.2) if edge == "left" else (min(xs) - 0.2, right)
        paint.box(MET2, low, y - 0.13, high, y + 0.13)
        paint.label(MET2_LABEL, net, low + 0.1 if edge == "left" else high - 0.1, y)

    # supplies on the cells' rails
    paint.label(MET1_LABEL, "VSSL", x / 2, 0.0)
    paint.label(MET1_LABEL, "VDDP", x / 2, CELL_HEIGHT)
    return cell


def print_map(title, grid):
    print(title)
    for line in reversed(grid):
        print("d " + " ".join(line) + " d")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", type=pathlib.Path, default=ROOT / "build" / "gds")
    args = parser.parse_args()
    args.output.mkdir(parents=True, exist_ok=True)

    areas = {}
    for name in ("pix_mirror", "pulser", "pix_select"):
        layout = kdb.Layout()
        layout.dbu = 0.001
        grid = None
        if name == "pulser":
            layout.read(str(KIT_CELLS))
            grid = pair_map()
            top = build_block(layout, name, pulser_bands(grid), PULSER_PORTS, PULSER_PROBES).cell
            print_map("pulser pair, finger pairs by drain, top row first (A: XP1, B: XP3, d: dummy)", grid)
        elif name == "pix_mirror":
            grid = mirror_map()
            top = build_block(layout, name, mirror_bands(grid), MIRROR_PORTS, MIRROR_PROBES).cell
            print_map("pix_mirror units, finger pairs by drain, top row first (A: inputs, B: output, d: dummy)", grid)
        else:
            layout.read(str(KIT_CELLS))
            top = select_block(layout)
        if grid:
            for drain in ("A", "B"):
                dx, dy = centroid(grid, drain)
                print(f"  {drain} centroid offset from the centre: {dx:+.3f} {dy:+.3f} pairs")

        # drop the kit cells that are not placed
        for index in list(layout.each_top_cell()):
            if index != top.cell_index():
                layout.cell(index).prune_cell()
        box = top.dbbox()
        areas[name] = (box.width(), box.height())
        layout.write(str(args.output / f"{name}.gds"))

    for name, (width, height) in areas.items():
        print(f"{name} drawn: {width * height:.1f} um2, bounding box {width:.2f} x {height:.2f} um")
    total = sum(width * height for width, height in areas.values()) + SELECT_INVERTER_UM2
    print(f"pixel drawn: {total:.1f} um2 with {SELECT_INVERTER_UM2:.2f} um2 for the select inverter, "
          f"against {PIXEL_BUDGET_UM2:.0f} um2")


if __name__ == "__main__":
    main()
