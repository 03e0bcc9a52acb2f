.subckt phase_weight_unit_source VDD VG VCAS D
XMS mid VG VDD VDD sg13_hv_pmos w=3.76u l=2u ng=1 m=1
XMC D VCAS mid VDD sg13_hv_pmos w=3.05u l=0.5u ng=1 m=1
.ends
.subckt phase_weight VDD VSS IREF D5 D4 D3 D2 D1 D0 OUT RTN
XD0_0 VDD phase_weight_dummy
XU0_0 VDD VG IREF seg2 phase_weight_unit_source
XU5_1 VDD VG IREF seg3 phase_weight_unit_source
XU0_5 VDD VG IREF seg3 phase_weight_unit_source
XU3_3 VDD VG IREF seg9 phase_weight_unit_source
XSW3 VDD VSS seg3 G3 GB3 OUT phase_weight_switch_pair_8
.ends
