# Copies a GDS keeping, in the top cell, only the texts that name the given ports. CACE
# extracts every text of the top cell as a port, so its copy leaves out the probe label NB.
#   $PYTHON_EXE layout/gds_ports.py IN.gds OUT.gds PORT...
import sys

import klayout.db as db

if len(sys.argv) < 4:
    sys.exit("usage: gds_ports.py IN.gds OUT.gds PORT...")
source, target, ports = sys.argv[1], sys.argv[2], set(sys.argv[3:])
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
found = set()
for index in layout.layer_indexes():
    shapes = top.shapes(index)
    texts = [shape for shape in shapes.each() if shape.is_text()]
    for shape in texts:
        name = shape.text.string
        if name in ports:
            found.add(name)
        else:
            shapes.erase(shape)
missing = sorted(ports - found)
if missing:
    sys.exit(f"gds_ports.py: no text for {', '.join(missing)} in {source}")
layout.write(target)
