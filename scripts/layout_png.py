#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# layout_png.py    Drawn leaf cells side by side in one picture
# -----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS      = ["weimod_tcap", "weimod_steer", "weimod_mirror", "weimod_comp"]
LAYERS     = "sky130A/libs.tech/klayout/tech/sky130A.lyp"     # under PDK_ROOT
LABEL      = db.LayerInfo(255, 0)
GAP        = 8.0      # between blocks, um
NAME_SIZE  = 4.0      # height of a block's name, um
NOTE_SIZE  = 2.5      # height of the run note, um
WIDTH      = 1200
HEIGHT     = 500


def text(layout, cell, string, size, x, y):
    generator = db.TextGenerator.default_generator()
    region = generator.text(string, layout.dbu, size).moved(db.Point(round(x / layout.dbu),
                                                                      round(y / layout.dbu)))
    cell.shapes(layout.layer(LABEL)).insert(region)
    return region.bbox().width() * layout.dbu


def assemble(gds_dir, note):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("weimod_layouts")

    # blocks on a common baseline, names under them
    x = 0.0
    bottom = 0.0
    for name in CELLS:
        path = gds_dir / f"{name}.gds"
        if not path.is_file():
            sys.exit(f"{path}: missing, run make layout")
        source = db.Layout()
        source.read(str(path))
        if source.cell(name) is None:
            sys.exit(f"{path}: no cell {name}")
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        box = cell.dbbox()
        shift = db.DCplxTrans(1.0, 0, False, x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        width = text(layout, top, name, NAME_SIZE, x, -2 * NAME_SIZE)
        x += max(box.width(), width) + GAP
        bottom = -2 * NAME_SIZE

    text(layout, top, note, NOTE_SIZE, 0.0, bottom - 2.5 * NOTE_SIZE)
    return layout


def render(layout, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "true")
    view.set_config("grid-style0", "invisible")
    view.set_config("grid-style1", "invisible")
    view.set_config("grid-style2", "invisible")
    view.set_config("grid-show-ruler", "true")
    view.set_config("bitmap-oversampling", "1")
    view.show_layout(layout, False)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / LAYERS))
    label = lay.LayerPropertiesNode()
    label.source = f"{LABEL.layer}/{LABEL.datatype}@1"
    label.fill_color = 0xffffff
    label.frame_color = 0xffffff
    label.dither_pattern = 0
    view.insert_layer(view.end_layers(), label)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)


def main():
    parser = argparse.ArgumentParser(description="Render the drawn leaf cells into one PNG.")
    parser.add_argument("png")
    parser.add_argument("--gds", default="build/layout", help="folder of the built GDS files")
    parser.add_argument("--run", required=True, help="the run that built the layouts")
    args = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")

    layout = assemble(Path(args.gds), args.run)
    render(layout, Path(args.png))
    print(f"{args.png}: {', '.join(CELLS)}; {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
