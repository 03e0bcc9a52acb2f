* primitives only, the gain_weight subcircuit is missing
.subckt gain_weight_unit_source VDD VG VCAS D
XMS mid VG VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMC D VCAS mid VDD sg13_hv_pmos w=8u l=0.5u ng=2 m=1
.ends
.subckt gain_weight_dummy VDD
XMS VDD VDD VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMC VDD VDD VDD VDD sg13_hv_pmos w=8u l=0.5u ng=2 m=1
.ends
