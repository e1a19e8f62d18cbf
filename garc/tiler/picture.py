# ============================================================================
# picture.py : drawing of a built counter row for the datasheet
# ============================================================================

import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

from garc import tech

SHOWN = ("prBoundary", "Metal1", "Metal2", "Via2", "Metal3", "Metal3_lbl")
LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
GAP = 2000      # space between the stacked pieces of the row (nm)


def draw(gds, cell, out, pieces=2, width=2400):
    """The row cut into equal pieces stacked from the top, slice outlines and row wiring only."""
    layout = db.Layout()
    layout.read(str(gds))
    row = layout.cell(cell)
    if row is None:
        raise SystemExit(f"picture: error: {gds} has no cell {cell}")
    length = row.bbox().width()
    piece = -(-length // pieces // tech.SITE_W) * tech.SITE_W
    sheet = layout.create_cell(f"{cell}_sheet")
    for k in range(pieces):
        sheet.insert(db.CellInstArray(row.cell_index(), db.Trans(db.Vector(-k * piece, -k * (tech.HEIGHT + GAP)))))
    path = pathlib.Path(os.environ.get("PDK_ROOT", "")) / LAYERS
    if not path.is_file():
        raise SystemExit(f"picture: error: no layer properties at {path} (PDK_ROOT)")

    view = lay.LayoutView()
    index = view.create_layout(True)
    view.active_cellview().layout().assign(layout)
    view.select_cell(layout.cell(f"{cell}_sheet").cell_index(), index)
    view.load_layer_props(str(path))
    wanted = {tech.LAYERS[name] for name in SHOWN}
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in wanted
    view.max_hier()
    top = tech.HEIGHT + 500
    bottom = -(pieces - 1) * (tech.HEIGHT + GAP) - 500
    view.zoom_box(db.DBox(-0.5, bottom / 1000, (piece + 500) / 1000, top / 1000))
    height = int(width * (top - bottom) / (piece + 1000))
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, height)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m garc.tiler.picture", description="Draw a built counter row.")
    parser.add_argument("cell")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--pieces", type=int, default=2)
    args = parser.parse_args(argv)
    print(f"picture: {draw(args.gds, args.cell, args.out, args.pieces)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
