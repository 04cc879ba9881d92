"""Render a drawn cell's GDS to a small PNG with KLayout's own view.

usage: $PYTHON_EXE bench/plot_layout.py CELL.gds OUT.png [WIDTH]
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def read_cell(path):
    if not os.path.isfile(path):
        raise SystemExit(f"plot_layout: no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise SystemExit(f"plot_layout: {path} is not a readable GDS ({err})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"plot_layout: {path} has {len(tops)} top cells, not one")
    if tops[0].bbox().empty():
        raise SystemExit(f"plot_layout: {path} holds no shapes")
    return layout, tops[0]


def plot(path, out, width=900):
    layout, top = read_cell(path)
    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view = lay.LayoutView()
    view.load_layout(path, True)
    props = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(props):
        view.load_layer_props(props)
    else:
        view.add_missing_layers()
    view.max_hier()
    view.zoom_box(box)
    view.save_image(out, width, height)
    if not os.path.isfile(out) or os.path.getsize(out) == 0:
        raise SystemExit(f"plot_layout: no image written to {out}")
    print(f"{out}: {top.name}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    plot(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else 900)
