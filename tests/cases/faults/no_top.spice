.subckt phase_weight_unit_source VDD VG VCAS D
XMS mid VG VDD VDD sg13_hv_pmos w=3.76u l=2u ng=1 m=1
XMC D VCAS mid VDD sg13_hv_pmos w=3.05u l=0.5u ng=1 m=1
.ends
