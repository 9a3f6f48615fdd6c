#!/usr/bin/env python3
"""Generates doc/dac_array_layout.png from build/gds/dac_array.gds (run layout/dac_array.py first)."""

import os
import pathlib

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "dac_array.gds"
PNG = ROOT / "doc" / "dac_array_layout.png"
LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# drawn layers worth seeing at this scale; implants, wells and cuts only add noise
SHOWN = {(65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}


def layout_view(gds, shown):
    """A KLayout view of GDS with only the layers in SHOWN visible, on white, without grid or text."""
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    layout = view.active_cellview().layout()
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        props.visible = info is not None and (info.layer, info.datatype) in shown
        node.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    return view, layout


def main():
    view, _ = layout_view(GDS, SHOWN)
    view.zoom_fit()
    view.save_image(str(PNG), 560, 1360)
    print(f"wrote {PNG.relative_to(ROOT)} ({PNG.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
