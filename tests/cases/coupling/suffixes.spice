* a flat netlist in the form Magic extracts, made for the coupling tests: one value in each notation
.subckt decision VDD VSS
C0 x ha 1.5f
C1 x hb 0.0015p
C2 x hs 1500a
C3 x hr 1.5e-15
.ends decision
