# Draws a GDS as a PNG with the kit's layer colours, every level of the hierarchy shown.
#   $PYTHON_EXE layout/picture.py IN.gds OUT.png [WIDTH] [--under-metal5]
# --under-metal5 leaves out Via4 and everything above it, so that the devices under a cell's
# MIM capacitors show.
import os
import sys

import klayout.db as db
import klayout.lay as lay

arguments = sys.argv[1:]
under = "--under-metal5" in arguments
arguments = [a for a in arguments if a != "--under-metal5"]
if len(arguments) not in (2, 3):
    sys.exit("usage: picture.py IN.gds OUT.png [WIDTH] [--under-metal5]")
source, target = arguments[0], arguments[1]
width = arguments[2] if len(arguments) == 3 else "1200"
if not width.isdigit() or int(width) < 16:
    sys.exit(f"picture.py: width must be a whole number of pixels, 16 or more: '{width}'")
width = int(width)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
for path in (source, properties):
    if not os.path.isfile(path):
        sys.exit(f"picture.py: no file {path}")

# Layout and its top cell
layout = db.Layout()
layout.read(source)
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit(f"picture.py: {len(tops)} top cells in {source}, expected one")
box = tops[0].dbbox()
if box.empty() or box.width() == 0 or box.height() == 0:
    sys.exit(f"picture.py: top cell {tops[0].name} of {source} is empty")

# View
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(source, False)
view.load_layer_props(properties)
view.max_hier()
if under:
    # Via4, Metal5, MIM, TopVia1, TopMetal1 and the MIM's vias, by GDS layer
    hidden = {66, 67, 36, 125, 126, 129}
    entry = view.begin_layers()
    while not entry.at_end():
        node = entry.current()
        if node.source_layer in hidden:
            node.visible = False
            view.set_layer_properties(entry, node)
        entry.next()

# A margin of 2 % on every side, and the height that keeps the cell's aspect
frame = box.enlarged(0.02 * max(box.width(), box.height()))
height = max(1, round(width * frame.height() / frame.width()))
view.save_image_with_options(target, width, height, 0, 2, 0, frame, False)
