"""Finishes the core's GDS from Magic (rppd's EXTBlock), and draws doc/layout.png from it."""

import sys

import klayout.db as db
import klayout.lay as lay

PSD, POLYRES, EXTBLOCK = (14, 0), (128, 0), (111, 0)


def extblock(path):
    """Magic writes rppd without EXTBlock: cover each resistor's pSD, as the kit's PCell does."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    implants = db.Region(top.begin_shapes_rec(layout.layer(*PSD))).merged()
    blocks = implants.interacting(bodies)
    if blocks.count() != bodies.merged().count():
        sys.exit(f"core_gds: {bodies.merged().count()} rppd bodies but {blocks.count()} pSD regions over them")
    top.shapes(layout.layer(*EXTBLOCK)).insert(blocks)
    layout.write(path)
    print(f"core_gds: EXTBlock over {blocks.count()} rppd in {path}")


def picture(path, png, width=900):
    view = lay.LayoutView()
    view.load_layout(path, True)
    view.load_layer_props(sys.argv[4]) if len(sys.argv) > 4 else None
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    view.save_image(png, width, round(width * box.height() / box.width()))
    print(f"core_gds: {png} written (generated from {path} by layout/core_gds.py)")


if __name__ == "__main__":
    if len(sys.argv) >= 3 and sys.argv[1] == "extblock":
        extblock(sys.argv[2])
    elif len(sys.argv) >= 4 and sys.argv[1] == "png":
        picture(sys.argv[2], sys.argv[3])
    else:
        sys.exit("usage: core_gds.py extblock GDS | png GDS PNG [LYP]")
