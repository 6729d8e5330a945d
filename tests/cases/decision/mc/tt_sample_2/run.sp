* made by tests/cases/make_decision.tcl
.option seed=1
.end
