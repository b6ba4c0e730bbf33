# Detector layout picture
# Generates doc/gl_detector.png from build/gds/gl_detector.gds; run it after make layout.

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "gl_detector.gds")
PNG = os.path.join(ROOT, "doc", "gl_detector.png")
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(GDS, False)
if os.path.exists(LAYERS):
    view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
print("gl_detector_png: loaded %s" % os.path.relpath(GDS, ROOT))

# Write a small picture
view.set_config("background-color", "#ffffff")
view.save_image_with_options(PNG, 1200, 420, 0, 0, 0, pya.DBox(), False)
print("gl_detector_png: wrote %s" % os.path.relpath(PNG, ROOT))
