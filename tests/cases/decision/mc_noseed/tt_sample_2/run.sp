* made by tests/cases/make_decision.tcl
.end
