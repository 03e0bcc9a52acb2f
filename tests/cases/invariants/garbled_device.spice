* gain_weight with an unreadable width on the source device
.subckt gain_weight_unit_source VDD VG VCAS D
XMS mid VG VDD VDD sg13_hv_pmos w=4x l=2u ng=1 m=1
XMC D VCAS mid VDD sg13_hv_pmos w=8u l=0.5u ng=2 m=1
.ends
.subckt gain_weight VDD VSS IREF D2 D1 D0 OUT RTN
Xunit_1_1 VDD VG IREF seg0 gain_weight_unit_source
.ends
