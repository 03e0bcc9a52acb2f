* stand-in for the extracted netlist of the gradient runs
.subckt phase_weight VDD VSS IREF D5 D4 D3 D2 D1 D0 OUT RTN
R1 OUT RTN 5k
.ends
