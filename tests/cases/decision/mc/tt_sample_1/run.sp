* made by tests/cases/make_decision.tcl
.option seed=3
.end
