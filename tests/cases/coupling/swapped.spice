* a flat netlist in the form Magic extracts, made for the coupling tests: decb into A, mop into B
.subckt decision CLEAR VDD VSS
X0 ha VSS cap_cmim l=26.6u w=25u
X1 hb VSS cap_cmim l=26.6u w=25u
X2 hs VSS cap_cmim l=10u w=10u
X3 hr VSS cap_cmim l=10u w=10u
C0 decb ha 2.6f
C1 mop hb 2.1f
C2 hb MOP 0.4f
C3 mop ha 0.5f
C4 VSS hb 4f
C5 ha VSS 4f
C6 CLEAR hs 0.3f
C7 gs hs 0.2f
C8 hr VSS 1f
C9 lx gs 5f
.ends decision
