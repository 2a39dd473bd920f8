import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def render(gds, png, width):
    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox()
    height = round(width * box.height() / box.width())
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.resize(width, height)
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py CELL.gds CELL.png")
    if not os.path.exists(LAYERS):
        sys.exit(f"{LAYERS}: no layer properties")
    render(sys.argv[1], sys.argv[2], 420)
