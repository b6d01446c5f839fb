#!/usr/bin/env python3
"""Picture of the routed controller for the datasheet, rendered by KLayout.

    $PYTHON_EXE flow/plot.py [--gds build/flow/.../6_final.gds] [--out docs/flow_layout.png]

reads the GDS that flow/run.sh leaves in build/flow (a run by hand) and writes a PNG with the
kit's layer colours: diffusion, poly, li and the routing metals.
"""
import argparse
import os

import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
GDS = os.path.join(ROOT, "build/flow/results/sky130hd/sram_ctrl/base/6_final.gds")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# diffusion, poly, li, met1 to met5 and their contacts and vias
SHOWN = {(65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20),
         (69, 44), (70, 20), (70, 44), (71, 20), (71, 44), (72, 20)}


def render(gds, png, size):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, size, size)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", default=GDS)
    ap.add_argument("--out", default=os.path.join(ROOT, "docs/flow_layout.png"))
    ap.add_argument("--size", type=int, default=600)
    args = ap.parse_args()
    if not os.path.isfile(args.gds):
        raise SystemExit(f"no routed GDS at {args.gds}: run flow/run.sh first")
    render(args.gds, args.out, args.size)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
