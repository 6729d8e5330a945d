# Riot

Riot is a Tcl sizing tool for the IHP SG13G2 process. It builds gm/ID tables of the 3.3 V
devices (sg13_hv_nmos, sg13_hv_pmos) from ngspice sweeps, solves the design equations of the
negative-resistance LC tuner of a 125 kHz tag, and writes the tuner's SPICE netlist, xschem
schematic and symbol, ngspice benches and CACE datasheet. A Magic script draws the layout from
the same sizes, and `signoff` judges the result.

Two blocks are built so far: `negres`, the cross-coupled pMOS pair with its envelope
detector, V-to-I, switched tail weights and constant-gm bias (doc/negres.md), and
`decision`, the sampler, threshold comparator and peak memory that judge the tank's held
peak (doc/decision.md).

## Commands

    make          # tables, sizes, views and the layouts of negres and decision, on defaults
    make test     # Riot's unit tests and the hand checks against ngspice

`make signoff` runs `signoff run signoff/tuner.toml` on what `make` built. Only a last line
of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on
signoff/pending, which lists what is not built or not met yet.

The schematics are hierarchical: riot write draws each repeated structure (tail weight,
detector half, follower holds, StrongARM latch, set-reset latch) and negres's cross-coupled
pair as a cell of its own under
xschem/, and xschem/xschemrc, the kit's set-up with xschem/ added to the symbol path, lets
xschem and CACE find them (`xschem --rcfile xschem/xschemrc xschem/decision.sch`).

`make` writes Riot's views under build/views, and signoff's rebuilt check compares them with
the committed ones in spice/, xschem/, benches/ and cace/. After a change to Riot or to
specs/tuner.tcl, `make update-views` copies the new views over, to be committed with the
change.

`make cace` runs the CACE datasheets that `riot write` emits, cace/negres.yaml and
cace/decision.yaml, with their templates in cace/templates and one include file a corner (and
tt_mismatch.spice, the kit's mismatch sections at tt, for the Monte Carlo). It installs CACE
2.13 from PyPI into build/cace-venv if it is missing, on Debian's Python (/usr/bin/python3, 3.13
here; set CACE_PYTHON to change it) and never on the first python3 on PATH, because CACE imports
matplotlib's TkAgg backend at start-up and needs that interpreter's tkinter (python3-tk) and
venv (python3-venv), which .ci/run installs when they are missing. It checks both datasheets
against the specification (`riot cace-check`) and lets CACE extract copies of the layouts that
keep only the ports' labels. layout/cace_netlists.py has CACE make its netlists before its runs
and marks each MOS device of the extracted netlist post-layout (pre_layout=0): left at the
kit's default of 1, the models add their own overlap and fringe capacitance to Magic's, which
moved decision's offset by +4.4 mV in CACE's run RUN_2026-12-24_05-01-33 against signoff's run of
the same day (doc/decision.md, Mismatch). CACE then runs every row of negres at
tt, ss_hot and ff_cold that it can judge (not rin_sigma, whose statistic sigma/mean Riot does
not take from CACE's samples, nor powerup, whose bench probes the net NB inside the cell) and,
of decision, the parameters in DECISION_PARAMETERS, by default peakmem alone. A bench with a
control block of its own (decision's) keeps it in its template, and the bench's figures script,
benches/decision_figures.tcl, writes the figures that CACE reads. Rows under mismatch (offset and
mem_offset) run as a Monte Carlo of 30 samples at tt, the seed of each taken from its iteration
as signoff's sample of that number has it; `riot datasheet` takes mean, sigma and mean +- 3
sigma from CACE's per-sample data files, since CACE reports only the least, median and greatest.
It writes build/cace/datasheet.md from each cell's newest run in build/cace/runs/CELL and fails
when CACE cannot complete, when a row that CACE fails (or a statistic outside its limit) is not in
signoff/pending, when a sample is missing or garbled, or when CACE's |Rin| and the negres bench
disagree by more than 2 % on the same netlist.

CI runs `make cace`. decision's rows ripple and threshold (one parameter, 15 thread-minutes at
the three corners) and its Monte Carlo (12 thread-minutes) exceed the 10 thread-minutes that
architecture section 9 gives decision's CACE rows, so they run in `make datasheet`, which runs
every row of both datasheets, compares CACE's mean and sigma of each row under mismatch with
`signoff run`'s (within 2 % or one search step of 1 mV, whichever is larger) and copies the
result to doc/datasheet.md. It needs a `signoff run` on the same layout first (it compares the
layout's SHA-256 with signoff's report); on six cores it took 12 minutes (41 minutes of user
time) on 2026-12-24.

`make predict` compares Riot's |Rin| and supply current of negres, and the threshold and
supply current of decision, with ngspice on Riot's netlists at tt and fails outside 20 %; CI
runs it. `make mc-long` runs decision's offset bench over 300 fixed seeds on the extracted
cell and writes doc/decision_mc_long.md. Five longer runs stay outside CI and are recorded in
doc/negres.md: `make study` (|Rin| over the swing at tt, ss_hot and ff_cold, plotted),
`make crossings` (negres's benches and decision's peak-memory bench at the corner crossings of
signoff/crossing_corners.toml),
`make mismatch-study` (the spread of |Rin| with mismatch in one device group at a time),
`make powerup-settle` (tank cycles until |Rin| settles after a VDD ramp, on the extracted
cell) and `make rc-point` (one point extracted with "c" and with "rc"). `make pictures` draws every
committed schematic, the two cells and their sub-blocks, under doc/schematics/ and decision's GDS as doc/decision_layout.png
and doc/decision_devices.png, and `make coupling` prints every net's wiring capacitance into
decision's four holds from its extracted netlist.

The controller is only partly built (step 1, doc/controller.md). `make controller` sizes its
sequence logic and writes its netlist and four sequence decks under build/controller, and
`make sequence` runs those decks at tt, one ngspice thread a deck, and prints each deck's
errors and tank cycles. Neither runs in CI, because the decks take about 113 thread-minutes
at one corner.

Riot's own commands, from the project's root:

    tclsh riot/riot tables [--device D] [--corner C] [--temp T] [--jobs N]   # build/tables/
    tclsh riot/riot size specs/tuner.tcl [--tables DIR]                      # build/riot/sizes.tcl (runs ngspice)
    tclsh riot/riot write build/riot/sizes.tcl [--root DIR]                  # spice/, xschem/, benches/, cace/
    tclsh riot/riot controller build/riot/sizes.tcl [--root DIR]             # build/controller/
    tclsh riot/riot predict build/riot/sizes.tcl [--netlist FILE]            # build/predict/report.txt
    tclsh riot/riot curve build/riot/sizes.tcl [--res wcs] [--temp 85]       # the law at a corner, as CSV
    tclsh riot/riot cace-check cace/decision.yaml                            # a datasheet against the specification
    tclsh riot/riot datasheet cace/negres.yaml cace/decision.yaml:peakmem    # build/cace/datasheet.md from each cell's newest
                                                                             # CACE run (:PARAMETER,... the parameters it ran)
                                                                             # [--signoff build/signoff/tuner] compares the
                                                                             # Monte Carlo with signoff's run

## What it needs

| tool | used for |
| --- | --- |
| ngspice 45 | tables and benches |
| IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`) | models, Magic and xschem set-up |
| Tcl 8.6 with tcllib | Riot |
| Magic 8.3 | layout |
| KLayout's Python module (`$PYTHON_EXE`) | the GDS post-processing step |
| xschem | netlisting the schematics in the tests, and `make pictures` |
| netgen (with the kit's ihp-sg13g2_setup.tcl) | comparing each schematic's netlist with the SPICE netlist in the tests |
| signoff | DRC, LVS, extraction and the specification's rows |
| CACE 2.13 (PyPI, installed into build/cace-venv by `make cace` on /usr/bin/python3 with python3-tk and python3-venv) | the datasheet |
| matplotlib (PyPI, installed into build/plotenv by `make study`) | the plot of the amplitude study |

`signoff` is the project's sign-off tool and is not part of this repository.

## Layout of the repository

| path | contents |
| --- | --- |
| riot/ | Riot's Tcl sources |
| specs/tuner.tcl | Riot's targets and topology constants |
| spice/, xschem/, benches/, cace/ | views written by `riot write` (do not edit) |
| layout/ | Magic generators (cells.tcl draws negres's rows, rows.tcl decision's bands and routes) and GDS post-processing and pictures |
| signoff/ | configuration, the locked specification and the pending list |
| tests/ | tcltest files, the table slice in tests/cases/, planted faults in tests/faults/ |
| doc/ | design notes, the design review and CI's cost by bench (doc/ci.md) |
