#!/usr/bin/env python3
"""Gate area and drawn area of the injection circuit in one pixel, from the netlists and the drawn leaves."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd"

# source and drain beside each gate of our own devices, shared with the next gate in a row
DIFFUSION_UM = 0.29

# device groups by instance name, first match wins
GROUPS = (
    ("mirror", r"^XI[B]\d|^XOB$", "mirror units, matched"),
    ("mirror", r"^XI[T]\d|^XOT$", "mirror upper devices"),
    ("mirror", r"^XSEL$|^XOFF$", "select device and its clamp"),
    ("mirror", r"^XBN$|^XBP\d$|^XC$|^XOFFC$", "cascode bias branch"),
    ("pulser", r"^XP[13]$", "pulser pair, matched"),
    ("pulser", r"^X", "pulser series device and switches"),
)

NUMBER = {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3}


class AreaError(ValueError):
    pass


def value(text: str) -> float:
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise AreaError(f"cannot read the size {text!r}")
    suffix = match.group(2).lower()
    if suffix not in NUMBER:
        raise AreaError(f"unknown suffix in {text!r}")
    return float(match.group(1)) * NUMBER[suffix]


def subcircuits(text: str) -> dict:
    """Every .subckt in TEXT as {name: [instance lines]}, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "Xx":
            found[current].append(words)
    return found


def device_size(words, scale):
    """(W, L) in um of a MOS instance line, or None for a subcircuit call."""
    sizes = dict(word.split("=", 1) for word in words if "=" in word)
    if "w" not in sizes or "l" not in sizes:
        return None
    return value(sizes["w"]) * scale, value(sizes["l"]) * scale


def cell_footprints(lef: Path, names) -> dict:
    text = lef.read_text()
    footprints = {}
    for name in names:
        match = re.search(rf"MACRO {name}\n.*?SIZE ([0-9.]+) BY ([0-9.]+)", text, re.S)
        if not match:
            raise AreaError(f"no SIZE of {name} in {lef}")
        footprints[name] = float(match.group(1)) * float(match.group(2))
    return footprints


# netlists and the group of each one's devices
BLOCKS = {"pix_mirror": "mirror", "pulser": "pulser", "pix_select": "select", "pixel": "mirror"}
KIT_PART = {"mirror": "select inverter", "pulser": "drive logic, kit cells",
            "select": "shift stage and shadow latch, kit cells"}


def measure(pdk_root: Path) -> list:
    """Rows of (group, part, gate area um2, drawn estimate um2)."""
    ours = {}
    for name in BLOCKS:
        ours.update(subcircuits((ROOT / "spice" / f"{name}.spice").read_text()))
    kit = subcircuits((pdk_root / CELLS / "spice" / "sky130_fd_sc_hd.spice").read_text())
    for name in BLOCKS:
        if name not in ours:
            raise AreaError(f"spice/{name}.spice holds no subcircuit {name}")

    rows = {}

    def add(group, part, gate, drawn):
        key = (group, part)
        old = rows.get(key, (0.0, 0.0))
        rows[key] = (old[0] + gate, old[1] + drawn)

    cells_used = []
    for block, group in BLOCKS.items():
        for words in ours[block]:
            size = device_size(words, 1.0)
            if size is not None:
                width, length = size
                for name, pattern, part in GROUPS:
                    if name == group and re.search(pattern, words[0]):
                        add(group, part, width * length, width * (length + DIFFUSION_UM))
                        break
                else:
                    raise AreaError(f"{block}: {words[0]} falls in no group")
                continue
            cell = words[-1]
            if cell in ours:
                continue
            if cell not in kit:
                raise AreaError(f"{block}: {words[0]} calls {cell}, which is neither ours nor a kit cell")
            gate = 0.0
            for device in kit[cell]:
                size = device_size(device, 1.0)
                if size is None:
                    raise AreaError(f"{cell}: {device[0]} has no size")
                gate += size[0] * size[1]
            cells_used.append((group, cell, gate))

    lef = pdk_root / CELLS / "lef" / "sky130_fd_sc_hd.lef"
    footprints = cell_footprints(lef, {cell for _, cell, _ in cells_used})
    for group, cell, gate in cells_used:
        add(group, KIT_PART[group], gate, footprints[cell])
    return [(group, part, gate, drawn) for (group, part), (gate, drawn) in rows.items()]


# drawn leaves (layout/pixel.py) and the groups whose devices they hold
LEAVES = {"pix_mirror": ("mirror", "pix_mirror"), "pulser": ("pulser", "pulser"),
          "pix_select": ("select", "pix_select")}


def leaf_parts(block: str) -> set:
    """Parts of the table whose devices sit in BLOCK's netlist."""
    parts = set()
    for words in subcircuits((ROOT / "spice" / f"{block}.spice").read_text())[block]:
        if device_size(words, 1.0) is None:
            parts.add(KIT_PART[LEAVES[block][0]])
            continue
        for group, pattern, part in GROUPS:
            if group == LEAVES[block][0] and re.search(pattern, words[0]):
                parts.add(part)
                break
    return parts


def drawn_leaves(gds: Path) -> dict:
    """Bounding box (width, height) in um of every leaf whose GDS exists."""
    found = {}
    for block in LEAVES:
        path = gds / f"{block}.gds"
        if not path.exists():
            continue
        import klayout.db as kdb
        layout = kdb.Layout()
        layout.read(str(path))
        box = layout.cell(block).dbbox()
        found[block] = (box.width(), box.height())
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--budget", type=float, default=750.0, help="drawn budget in um2")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds", help="folder of the drawn leaves")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("pixel_area: PDK_ROOT is not set", file=sys.stderr)
        return 2
    try:
        rows = measure(Path(pdk_root))
    except (AreaError, OSError) as error:
        print(f"pixel_area: {error}", file=sys.stderr)
        return 1

    print("| group | part | gate area (um2) | drawn estimate (um2) |")
    print("|---|---|---|---|")
    for group, part, gate, drawn in rows:
        print(f"| {group} | {part} | {gate:.0f} | {drawn:.0f} |")
    gate = sum(row[2] for row in rows)
    drawn = sum(row[3] for row in rows)
    print(f"| total | | {gate:.0f} | {drawn:.0f} |")
    print()
    print(f"gate_area_um2 = {gate:.1f}")
    print(f"drawn_estimate_um2 = {drawn:.1f}")

    # a drawn leaf replaces the estimates of the parts it holds
    try:
        leaves = drawn_leaves(args.gds)
        covered = set()
        for block in leaves:
            covered |= {(LEAVES[block][0], part) for part in leaf_parts(block)}
    except (AreaError, OSError, KeyError) as error:
        print(f"pixel_area: {error}", file=sys.stderr)
        return 1
    if leaves:
        print()
        print("| leaf | drawn (um2) | bounding box (um) |")
        print("|---|---|---|")
        for block, (width, height) in leaves.items():
            print(f"| {block} | {width * height:.0f} | {width:.2f} x {height:.2f} |")
        rest = sum(row[3] for row in rows if (row[0], row[1]) not in covered)
        total = sum(width * height for width, height in leaves.values()) + rest
        print()
        print(f"drawn_um2 = {total:.1f}")
        print(f"drawn_leaves = {' '.join(leaves)}")
    print(f"drawn_budget_um2 = {args.budget:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
