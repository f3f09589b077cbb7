#!/usr/bin/env python3
import argparse
import importlib
import os
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

LEAVES = ["torva_buffer", "torva_bias", "torva_ota", "torva_pass", "torva_sink", "torva_trim", "torva_clamp"]


def build(name):
    """A fresh layout holding the cell, and the macro's drawing for its LEF."""
    layout = db.Layout()
    layout.dbu = 0.001
    if name == "torva_core":
        core = importlib.import_module(name)
        leaves = {leaf: importlib.import_module(leaf).draw(layout) for leaf in LEAVES}
        return layout, core.draw(layout, leaves)[1]
    importlib.import_module(name).draw(layout)
    return layout, None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    # doc/layout_*.png come from here, with --png doc
    parser.add_argument("--png", help="also write a picture of each cell into this folder")
    parser.add_argument("cells", nargs="*", default=LEAVES + ["torva_core"])
    arguments = parser.parse_args()

    pathlib.Path(arguments.out).mkdir(parents=True, exist_ok=True)
    for name in arguments.cells:
        layout, macro = build(name)
        if macro:
            importlib.import_module("torva_core").write_lef(macro, os.path.join(arguments.out, name + ".lef"))
        gds = os.path.join(arguments.out, name + ".gds")
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        layout.write(gds, options)
        if arguments.png:
            picture(gds, os.path.join(arguments.png, "layout_" + name + ".png"))


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 700)


if __name__ == "__main__":
    main()
