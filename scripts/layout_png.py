# Run with KLayout:
#   klayout -zz -r scripts/layout_png.py -rd gds=build/layout/mdac1_core.gds -rd png=docs/mdac1_core.png
import os
import sys

import pya

WIDTH = 2400


# KLayout swallows SystemExit, so a failure leaves through os._exit.
def fail(message):
    print(f"layout_png: {message}", file=sys.stderr)
    sys.stderr.flush()
    os._exit(1)


# INPUTS
source = globals().get("gds")
target = globals().get("png")
if not source or not target:
    fail("give -rd gds=FILE -rd png=FILE")
if not os.path.isfile(source):
    fail(f"no such GDS {source}")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.isfile(layers):
    fail(f"no layer properties at {layers}")

# VIEW
view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# IMAGE
box = view.cellview(0).cell.dbbox()
height = max(200, int(WIDTH * box.height() / box.width()))
view.resize(WIDTH, height)
view.zoom_box(box.enlarged(box.width() * 0.01, box.width() * 0.01))
view.save_image(target, WIDTH, height)
if not os.path.isfile(target):
    fail(f"{target} was not written")
print(f"layout_png: {source} ({box.width():.1f} x {box.height():.1f} um) to {target}, {WIDTH} x {height}")
