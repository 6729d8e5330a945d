# Makes CACE's netlists of one datasheet before its run, by CACE 2.13's own regeneration (the
# schematic netlist, the LVS netlist and the extracted netlist with capacitance, "pex"), then
# marks each MOS device of the extracted netlist post-layout (pre_layout=0), as the kit's
# models expect of an extracted netlist: left at the default pre_layout=1, the models add their
# own estimate of overlap and fringe capacitance to the capacitance that Magic extracted.
# CACE's run that follows reuses the netlist, since it is newer than the layout.
#   build/cace-venv/bin/python layout/cace_netlists.py cace/CELL.yaml
import os
import re
import sys

from cace.common.cace_regenerate import regenerate_netlists
from cace.parameter.parameter_manager import ParameterManager

if len(sys.argv) != 2:
    sys.exit("usage: cace_netlists.py DATASHEET.yaml")
manager = ParameterManager()
manager.load_datasheet(sys.argv[1], init_run_dir=False)
for key, value in (("force", True), ("noplot", True), ("nosim", False), ("sequential", False),
                   ("netlist_source", "pex")):
    manager.set_runtime_options(key, value)
if not regenerate_netlists(manager.datasheet, manager.runtime_options):
    sys.exit(f"cace_netlists.py: CACE made no extracted netlist of {sys.argv[1]}")

paths = manager.datasheet["paths"]
path = os.path.join(paths["root"], paths["netlist"], "pex", manager.datasheet["name"] + ".spice")
device = re.compile(r"^X\S*(\s+\S+){4}\s+sg13_(hv|lv)_(nmos|pmos)\s")
lines = []
marked = 0
with open(path) as netlist:
    for line in netlist.read().split("\n"):
        if device.match(line):
            if "pre_layout=" in line:
                sys.exit(f"cace_netlists.py: {path} already sets pre_layout: {line}")
            line += " pre_layout=0"
            marked += 1
        lines.append(line)
if marked == 0:
    sys.exit(f"cace_netlists.py: no MOS device in {path}")
with open(path, "w") as netlist:
    netlist.write("\n".join(lines))
print(f"cace_netlists.py: {marked} MOS devices of {path} marked pre_layout=0")
