#!/usr/bin/env python3
"""Draw a GDS cell to a small PNG with the kit's layer colours (KLayout, no display needed).

    $PYTHON_EXE tools/layout_png.py GDS CELL OUT.png [WIDTH_PX]

Used for the layout picture of the datasheet and the layout record (doc/); the GDS is the one signoff
writes from the .mag (build/extracted/CELL.gds after `signoff extract`). The picture shows every layer
of the kit's layer properties, the whole cell, no grid; it states nothing the GDS doesn't hold.
"""

import os
import sys

import klayout.db as kdb
import klayout.lay as klay


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    gds, cell, out = argv[:3]
    width = int(argv[3]) if len(argv) == 4 else 900
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(gds):
        print(f"layout_png: no GDS {gds}", file=sys.stderr)
        return 1
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    idx = view.load_layout(gds, True)
    layout = view.cellview(idx).layout()
    top = layout.cell(cell)
    if top is None:
        print(f"layout_png: no cell {cell} in {gds}", file=sys.stderr)
        return 1
    view.select_cell(top.cell_index(), idx)
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(out, width, height)
    print(f"{out}: {cell} {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
