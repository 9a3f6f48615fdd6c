#!/usr/bin/env python3
"""Generates doc/pixel_layout.png from build/gds/pix_mirror.gds, pulser.gds and pix_select.gds (run layout/pixel.py first)."""

import pathlib
import sys

import klayout.db as kdb
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import pixel  # noqa: E402
from plot_dac_array import layout_view  # noqa: E402

GDS = ROOT / "build" / "gds"
PNG = ROOT / "doc" / "pixel_layout.png"

# drawn layers worth seeing at this scale
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}
PIXELS_PER_UM = 14


def render(name):
    """The block's layout as an image, and its extent in um."""
    view, layout = layout_view(GDS / f"{name}.gds", SHOWN)
    box = layout.cell(name).dbbox()
    view.zoom_box(kdb.DBox(box.left, box.bottom, box.right, box.top))
    image = GDS / f"{name}_view.png"
    view.save_image(str(image), int(box.width() * PIXELS_PER_UM), int(box.height() * PIXELS_PER_UM))
    return mpimg.imread(str(image)), box


def finger_map(axis, grid, title, names):
    colours = {"A": "tab:blue", "B": "tab:orange", "d": "lightgray"}
    rows = len(grid)
    for row, line in enumerate(grid):
        cells = ["d"] + line + ["d"]
        for column, drain in enumerate(cells):
            axis.add_patch(plt.Rectangle((column, row), 0.92, 0.92, color=colours[drain]))
            axis.text(column + 0.46, row + 0.46, drain, ha="center", va="center", fontsize=7)
    axis.set_xlim(-0.2, len(grid[0]) + 2.2)
    axis.set_ylim(-0.2, rows + 0.2)
    axis.set_aspect("equal")
    axis.axis("off")
    axis.set_title(f"{title}\n{names}", fontsize=8)


def main():
    images = {name: render(name) for name in ("pix_mirror", "pulser", "pix_select")}
    figure = plt.figure(figsize=(9.0, 6.0), dpi=110)
    grid = figure.add_gridspec(2, 3, width_ratios=[1, 1, 1.1], height_ratios=[1, 1])

    # the select stage is a single row, so it goes under the pulser
    pulser_height = images["pulser"][1].height()
    select_height = images["pix_select"][1].height()
    middle = grid[:, 1].subgridspec(2, 1, height_ratios=[pulser_height, select_height + 8.0], hspace=0.6)
    places = {"pix_mirror": grid[:, 0], "pulser": middle[0], "pix_select": middle[1]}
    for name, (image, box) in images.items():
        axis = figure.add_subplot(places[name])
        axis.imshow(image, extent=(box.left, box.right, box.bottom, box.top))
        axis.set_title(f"{name}: {box.width():.1f} x {box.height():.1f} um", fontsize=9)
        axis.set_xlabel("um", fontsize=8)
        axis.tick_params(labelsize=7)
    finger_map(figure.add_subplot(grid[0, 2]), pixel.mirror_map(), "pix_mirror units, finger pairs",
               "A inputs, B output, d dummy")
    finger_map(figure.add_subplot(grid[1, 2]), pixel.pair_map(), "pulser pair, finger pairs",
               "A XP1, B XP3, d dummy")
    figure.suptitle("Pixel leaves as drawn by layout/pixel.py (drawn layout, not extracted)", fontsize=10)
    figure.tight_layout()
    figure.savefig(PNG)

    # a palette of 64 colours keeps the file small enough for the repository
    with Image.open(PNG) as image:
        image.convert("RGB").quantize(64).save(PNG, optimize=True)
    print(f"wrote {PNG.relative_to(ROOT)} ({PNG.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
