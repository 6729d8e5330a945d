* a flat netlist in the form Magic extracts, made for the coupling tests: no B hold
.subckt decision CLEAR VDD VSS
X0 ha VSS cap_cmim l=26.6u w=25u
X2 hs VSS cap_cmim l=10u w=10u
X3 hr VSS cap_cmim l=10u w=10u
C1 mop ha 2.1f
C2 ha MOP 0.4f
C4 VSS ha 4f
C6 CLEAR hs 0.3f
C7 gs hs 0.2f
C8 hr VSS 1f
C9 lx gs 5f
.ends decision
