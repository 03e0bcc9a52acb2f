* hand-made extracted macro
.subckt phase_weight VDD VSS IREF D5 D4 D3 D2 D1 D0 OUT RTN
X0 OUT g3 seg3 VDD sg13_hv_pmos w=2u l=0.4u
C0 OUT VSS 20f
C1 seg3 VDD 0.05p
C2 VDD seg0 30e-15
C3 OUT seg3 100f
C4 vg VSS 1p
.ends
