#!/usr/bin/env python3
"""Pictures of the drawn column for the datasheet, rendered by KLayout.

    $PYTHON_EXE layout/plot.py [--gds build/gds] [--out docs]

reads build/gds/bitcell.gds and build/gds/column.gds (written by layout/column.py) and writes
docs/layout_bitcell.png and docs/layout_column.png with the kit's layer colours.
"""
import argparse
import os

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# layers shown: wells, diffusion, poly, contacts, li and the three metals
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20),
         (68, 44), (69, 20), (69, 44), (70, 20), (125, 44)}


def render(gds, png, width=None, height=None):
    """One of width and height is given; the other follows the layout's aspect."""
    view = lay.LayoutView()
    view.load_layout(gds, True)
    box = view.active_cellview().layout().top_cell().dbbox()
    if width is None:
        width = max(120, round(height * box.width() / box.height() * 1.1))
    else:
        height = round(width * box.height() / box.width() * 1.1)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", default="build/gds")
    ap.add_argument("--out", default="docs")
    args = ap.parse_args()
    render(os.path.join(args.gds, "bitcell.gds"), os.path.join(args.out, "layout_bitcell.png"),
           width=900)
    render(os.path.join(args.gds, "column.gds"), os.path.join(args.out, "layout_column.png"),
           height=1000)


if __name__ == "__main__":
    main()
