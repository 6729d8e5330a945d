# Riot: tables, sizing, views and layout of the 125 kHz tuner (negres so far)

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
RIOT = tclsh riot/riot
JOBS ?= $(shell nproc)
comma = ,
TABLES = build/tables/sg13_hv_pmos_tt_27.csv
SIZES = build/riot/sizes.tcl
# the sub-blocks that riot write draws as cells of their own
SUBBLOCKS = negres_pair negres_weight negres_detector decision_hold_s decision_hold_r decision_hold_m decision_strongarm decision_srlatch
COMMITTED = spice/negres.spice xschem/negres.sch xschem/negres.sym benches/negres.sp benches/still.sp benches/powerup.sp \
	spice/decision.spice xschem/decision.sch xschem/decision.sym benches/ripple.sp benches/offset.sp benches/peakmem.sp \
	$(foreach cell,$(SUBBLOCKS),xschem/$(cell).sch xschem/$(cell).sym) \
	cace/negres.yaml cace/templates/negres_rin.sch cace/templates/negres_still.sch \
	cace/decision.yaml cace/templates/decision_ripple.sch cace/templates/decision_offset.sch \
	cace/templates/decision_peakmem.sch \
	$(addprefix cace/templates/corners/,tt.spice ss_hot.spice ff_cold.spice tt_mismatch.spice)
VIEWS = $(addprefix build/views/,$(COMMITTED))

.PHONY: all tables sizes views update-views pictures predict cace datasheet study mismatch-study crossings powerup-settle layout signoff rc-point mc-long coupling controller sequence test clean

all: views layout

tables: $(TABLES)
$(TABLES): riot/tables.tcl riot/util.tcl
	$(RIOT) tables

sizes: $(SIZES)
$(SIZES): $(TABLES) specs/tuner.tcl riot/*.tcl
	$(RIOT) size specs/tuner.tcl

views: $(VIEWS)
$(VIEWS) &: $(SIZES) riot/*.tcl signoff/tuner.limits.toml signoff/tuner.toml
	$(RIOT) write $(SIZES) --root build/views

# signoff's rebuilt check compares the committed views with build/views; copy them over
# after a change to Riot or the specification
update-views: $(VIEWS)
	for view in $(COMMITTED); do mkdir -p $$(dirname $$view); cp build/views/$$view $$view; done

# every committed schematic, the two cells and their sub-blocks, drawn as SVG for doc/negres.md
# and doc/decision.md
XSCHEM = HOME=$(CURDIR)/build/xschem-home PDK=ihp-sg13g2 xschem -q -x \
	--rcfile $(CURDIR)/xschem/xschemrc --tcl 'set undo_type memory; set dark_colorscheme 0'
SCHEMATICS = $(addprefix doc/schematics/,$(addsuffix .svg,negres decision $(SUBBLOCKS)))
pictures: $(SCHEMATICS) doc/decision_layout.png doc/decision_devices.png
doc/schematics/%.svg: xschem/%.sch xschem/xschemrc $(foreach cell,$(SUBBLOCKS),xschem/$(cell).sym)
	mkdir -p build/xschem-home/.xschem build/schematics doc/schematics
	$(XSCHEM) --svg --plotfile $(CURDIR)/build/schematics/$*.svg xschem/$*.sch
	sed '1s|^<svg |<!-- drawn by make pictures, the svg export of xschem, from xschem/$*.sch -->\n<svg viewBox="0 0 1000 700" |' \
		build/schematics/$*.svg > $@

# the decision layout drawn in KLayout with the kit's layer colours for doc/decision.md, whole
# and under Metal5; a PNG has no room for a comment, so the document names this target as its
# source
doc/decision_layout.png: build/gds/decision.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py build/gds/decision.gds $@ 600
doc/decision_devices.png: build/gds/decision.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py build/gds/decision.gds $@ 900 --under-metal5

# Riot's |Rin| and supply current against ngspice on the netlist it wrote, at tt
predict: $(SIZES) $(VIEWS)
	$(RIOT) predict $(SIZES) --netlist build/views/spice/negres.spice

# The CACE datasheets of negres and decision on CACE's own extraction of the layouts. CACE 2.13
# goes into a virtual environment under build/ and its runs into build/cace/runs/CELL.
# CACE runs on Debian's Python (python3-venv and python3-tk, which .ci/run installs), never on
# whichever python3 comes first on PATH: CACE imports matplotlib's TkAgg backend at start-up.
CACE_PYTHON ?= /usr/bin/python3
CACE_VENV = build/cace-venv
$(CACE_VENV)/bin/cace:
	$(CACE_PYTHON) -c 'import tkinter, venv' || { echo "make cace: $(CACE_PYTHON) lacks tkinter or venv (python3-tk, python3-venv)"; exit 1; }
	$(CACE_PYTHON) -m venv $(CACE_VENV)
	$(CACE_VENV)/bin/pip install -q cace==2.13.0

# make cace runs every row of negres and, of decision, the parameters in DECISION_PARAMETERS
# (comma-separated; empty runs them all). CI runs peakmem alone: ripple with threshold and the
# Monte Carlo of offset with mem_offset cost 27 thread-minutes, against the 10 that
# architecture section 9 gives decision's CACE rows, so they run in make datasheet
# (signoff/pending, cace:tuner).
DECISION_PARAMETERS ?= peakmem
# make datasheet compares the Monte Carlo's statistics with signoff's last run on the same layout
SIGNOFF_RUN ?= none
CACE_RUN = PDK_ROOT=$(PDK_ROOT) $(CACE_VENV)/bin/cace
cace: layout $(VIEWS) $(CACE_VENV)/bin/cace
	$(RIOT) cace-check cace/negres.yaml
	$(RIOT) cace-check cace/decision.yaml
	rm -rf build/cace
	# CACE extracts every text of the top cell as a port, so it reads copies that keep only the ports' labels
	mkdir -p build/cace/gds
	$(PYTHON_EXE) layout/gds_ports.py build/gds/negres.gds build/cace/gds/negres.gds LA LB IT0 IT1 IT2 VDD VSS
	$(PYTHON_EXE) layout/gds_ports.py build/gds/decision.gds build/cace/gds/decision.gds LA VTGT TRACK RESET DECIDE CLEAR TRIP LOAD VDD VSS
	# CACE's netlists, its extraction with the MOS devices marked post-layout (layout/cace_netlists.py)
	$(CACE_VENV)/bin/python layout/cace_netlists.py cace/negres.yaml > build/cace/netlists.out 2>&1 || { tail -20 build/cace/netlists.out; exit 1; }
	$(CACE_VENV)/bin/python layout/cace_netlists.py cace/decision.yaml >> build/cace/netlists.out 2>&1 || { tail -20 build/cace/netlists.out; exit 1; }
	grep "marked pre_layout=0" build/cace/netlists.out
	# CACE exits with 2 when a row misses its limits, which riot datasheet then judges
	$(CACE_RUN) cace/negres.yaml -s pex --no-plot -j $(JOBS) > build/cace/negres.out 2>&1; \
		status=$$?; [ $$status -eq 0 ] || [ $$status -eq 2 ] || { tail -30 build/cace/negres.out; echo "make cace: CACE exited with $$status on negres"; exit 1; }
	$(CACE_RUN) cace/decision.yaml -s pex --no-plot -j $(JOBS) $(if $(DECISION_PARAMETERS),-p $(subst $(comma), ,$(DECISION_PARAMETERS))) \
		> build/cace/decision.out 2>&1; \
		status=$$?; [ $$status -eq 0 ] || [ $$status -eq 2 ] || { tail -30 build/cace/decision.out; echo "make cace: CACE exited with $$status on decision"; exit 1; }
	PYTHON_EXE=$(CACE_VENV)/bin/python $(RIOT) datasheet cace/negres.yaml \
		cace/decision.yaml$(if $(DECISION_PARAMETERS),:$(DECISION_PARAMETERS)) --signoff $(SIGNOFF_RUN) --out build/cace/datasheet.md

# Every row of both datasheets, the Monte Carlo compared with signoff's last run, which must have
# been on the same layout (run signoff first), into doc/datasheet.md
datasheet: $(CACE_VENV)/bin/cace
	$(MAKE) cace DECISION_PARAMETERS= SIGNOFF_RUN=build/signoff/tuner
	cp build/cace/datasheet.md doc/datasheet.md

layout: build/gds/negres.gds build/gds/decision.gds
build/gds/negres.gds: $(SIZES) layout/negres.tcl layout/cells.tcl layout/common.tcl layout/gds_fix.py
	rm -rf build/layout/negres
	RIOT_LAYOUT=build/layout/negres $(MAGIC) layout/negres.tcl > build/magic-negres.out 2>&1 || { tail -20 build/magic-negres.out; exit 1; }
	grep -q "magic drc count 0" build/magic-negres.out || { grep "drc count" build/magic-negres.out; exit 1; }
	mkdir -p build/gds
	$(PYTHON_EXE) layout/gds_fix.py build/layout/negres/negres.gds $@

# decision has no rppd, so Magic's GDS needs no fix
build/gds/decision.gds: $(SIZES) layout/decision.tcl layout/rows.tcl layout/common.tcl
	rm -rf build/layout/decision
	RIOT_LAYOUT=build/layout/decision $(MAGIC) layout/decision.tcl > build/magic-decision.out 2>&1 || { tail -20 build/magic-decision.out; exit 1; }
	grep -q "magic drc count 0" build/magic-decision.out || { grep "drc count" build/magic-decision.out; exit 1; }
	mkdir -p build/gds
	cp build/layout/decision/decision.gds $@

signoff: layout
	signoff run signoff/tuner.toml

# |Rin| over the swing at tt, ss_hot and ff_cold, Riot beside ngspice, outside CI
build/plotenv/bin/python:
	$(CACE_PYTHON) -m venv build/plotenv
	build/plotenv/bin/pip install -q matplotlib

study: $(SIZES) build/plotenv/bin/python
	build/plotenv/bin/python benches/rin_study.py $(SIZES) doc/negres_rin

# sigma/mean of |Rin| with mismatch in one device group at a time, outside CI
mismatch-study: $(VIEWS)
	tclsh benches/mismatch_study.tcl --samples 60 --out doc/negres_mismatch.csv

# negres's benches and decision's peak-memory bench at the corner crossings of
# signoff/crossing_corners.toml, outside CI
crossings: layout
	bash benches/crossings.sh

# tank cycles until negres's |Rin| settles after a VDD ramp of 1 us and of 1 ms, on the
# extracted cell at every corner, outside CI
powerup-settle: layout
	signoff sim signoff/powerup_settle.toml settle --samples 0 --at ramp=1e-6,1e-3 > build/powerup_settle.out 2>&1 || { tail -20 build/powerup_settle.out; exit 1; }
	grep '^settle ' build/powerup_settle.out

# the offset bench over 300 fixed seeds on the extracted decision cell, outside CI; the report
# goes to doc/decision_mc_long.md
mc-long: layout
	signoff sim signoff/tuner.toml offset --samples 300 > build/mc_long.out 2>&1 || { grep '^row' build/mc_long.out; true; }
	grep -q '^row offset' build/mc_long.out || { tail -20 build/mc_long.out; exit 1; }
	tclsh benches/mc_long.tcl build/signoff/tuner.sim.offset/spec/offset doc/decision_mc_long.md "the extracted cell"

# wiring capacitance from every net into decision's four holds, HA against HB, on the cell
# extracted with "c", outside CI
coupling: layout
	signoff extract signoff/tuner.toml decision
	tclsh benches/hold_coupling.tcl build/extracted/decision.spice > build/coupling.md || { rm -f build/coupling.md; exit 1; }
	cat build/coupling.md

# the controller's sequence logic, step 1: sizes, netlist and sequence decks under
# build/controller, outside CI until its views and layout are in the sign-off
controller: $(SIZES)
	$(RIOT) controller $(SIZES)

# the sequence decks at tt on the controller's netlist, outside CI
sequence: controller
	bash benches/sequence.sh

# negres at one point extracted with "c" and "rc", outside CI
rc-point: layout
	bash benches/rc_point.sh

test:
	tclsh tests/all.tcl

clean:
	rm -rf build
