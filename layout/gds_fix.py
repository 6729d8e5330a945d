# Adds what Magic leaves out of its IHP GDS: EXTBlock (111/0) over each rppd resistor,
# drawn where Magic put its pSD.
#   $PYTHON_EXE layout/gds_fix.py IN.gds OUT.gds
import sys

import klayout.db as db

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
found = 0
for cell in layout.each_cell():
    if "rppd" in cell.name:
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).merged())
        found += 1
if found == 0:
    sys.exit(f"gds_fix.py: no rppd cell in {source}")
layout.write(target)
