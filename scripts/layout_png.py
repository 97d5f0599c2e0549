# ebb-anchor: a PNG of the drawn block's layout, from the GDS that `make layout` writes.
#
#   $PYTHON_EXE scripts/layout_png.py build/layout/ebb_vco.gds docs/plots/layout_ebb_vco.png
#
# KLayout's Python module (klayout.lay) draws the top cell with the kit's layer colours
# ($PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp), every level of the hierarchy, the port
# labels shown, and a title line naming this script and the layout script. The PNG is a generated
# file; docs/plots/layout_ebb_vco.png is committed, the GDS is not.
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, width=1200, height=900):
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no layout {gds} (run make layout)")
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                       "tech", "sky130A.lyp")
    if not os.path.isfile(lyp):
        sys.exit(f"layout_png: no layer properties {lyp}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "1")
    idx = view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    layout = view.cellview(idx).layout()
    top = view.cellview(idx).cell
    if top is None or top.bbox().empty():
        sys.exit(f"layout_png: {gds} has no drawn top cell")
    box = top.dbbox()
    # the title, as a text in a layer of its own above the block (in the view only: the GDS is not written)
    title = layout.layer(255, 0)
    text = db.DText(f"{top.name}  {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2"
                    f"  (layout/ebb_vco.tcl, make layout; scripts/layout_png.py)",
                    box.center().x, box.top + 0.04 * box.height())
    text.size = 0.014 * box.width()
    text.halign = db.HAlign.HAlignCenter
    top.shapes(title).insert(text)
    view.add_missing_layers()
    view.zoom_box(db.DBox(box.left - 0.03 * box.width(), box.bottom - 0.03 * box.height(),
                          box.right + 0.03 * box.width(), box.top + 0.12 * box.height()))
    view.save_image(png, width, height)
    print(f"layout_png: {png} from {gds} ({box.width():.2f} x {box.height():.2f} um)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
