# Layout pictures
# Generates doc/CELL.png from build/gds/CELL.gds for each cell in -rd cells=A,B (default gl_detector).
# Run it after make layout.

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
LAYERS = os.path.join(KIT, "libs.tech", "klayout", "tech", "sg13g2.lyp")
CELLS = globals().get("cells", "gl_detector").split(",")
SCALE = 16
MAX_WIDTH = 1200

for cell in CELLS:
    gds = os.path.join(ROOT, "build", "gds", cell + ".gds")
    png = os.path.join(ROOT, "doc", cell + ".png")

    # Load the layout with the kit's colours
    view = pya.LayoutView()
    view.load_layout(gds, False)
    if os.path.exists(LAYERS):
        view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    print("picture: loaded %s, %.1f by %.1f um" % (os.path.relpath(gds, ROOT), box.width(), box.height()))

    # Write a small picture, at a fixed scale unless the cell is wide
    scale = min(SCALE, MAX_WIDTH / box.width())
    width, height = int(box.width() * scale) + 40, int(box.height() * scale) + 40
    view.set_config("background-color", "#ffffff")
    view.save_image_with_options(png, width, height, 0, 0, 0, pya.DBox(), False)
    print("picture: wrote %s, %d by %d pixels" % (os.path.relpath(png, ROOT), width, height))
