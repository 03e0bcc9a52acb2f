* a 2-bit macro without unary bits, written as the extractor writes one
.subckt tiny VDD VSS IREF D1 D0 OUT RTN
X0 OUT g0 seg0 VDD sg13_hv_pmos ad=0.69p pd=4.76u as=0.38p ps=2.42u w=2.04u l=0.4u pre_layout=0
X1 VDD vg net_1_0 VDD sg13_hv_pmos ad=1.27p pd=8.2u as=1.27p ps=8.2u w=3.76u l=2u pre_layout=0
X2 seg0 IREF net_1_0 VDD sg13_hv_pmos ad=1.05p pd=6.86u as=1.05p ps=6.86u w=3.09u l=0.5u pre_layout=0
X3 net_2_0 vg VDD VDD sg13_hv_pmos ad=1.27p pd=8.2u as=1.27p ps=8.2u w=3.76u l=2u
+ pre_layout=0
X4 net_2_0 IREF seg0 VDD sg13_hv_pmos ad=1.05p pd=6.86u as=1.05p ps=6.86u w=3.09u l=0.5u pre_layout=0
X5 VDD vg xu1_0_mid VDD sg13_hv_pmos ad=1.27p pd=8.2u as=1.27p ps=8.2u w=3.76u l=2u pre_layout=0
X6 seg1 IREF xu1_0_mid VDD sg13_hv_pmos ad=1.05p pd=6.86u as=1.05p ps=6.86u w=3.09u l=0.5u pre_layout=0
X7 VDD vg net_4_0 VDD sg13_hv_pmos ad=1.27p pd=8.2u as=1.27p ps=8.2u w=3.76u l=2u pre_layout=0
X8 VSS IREF net_4_0 VDD sg13_hv_pmos ad=1.05p pd=6.86u as=1.05p ps=6.86u w=3.09u l=0.5u pre_layout=0
X9 VDD vg net_n9_0 VDD sg13_hv_pmos ad=1.27p pd=8.2u as=1.27p ps=8.2u w=3.76u l=2u pre_layout=0
X10 vg IREF net_n9_0 VDD sg13_hv_pmos ad=1.05p pd=6.86u as=1.05p ps=6.86u w=3.09u l=0.5u pre_layout=0
X11 VDD vg VDD VDD sg13_hv_pmos ad=6.12p pd=36.68u as=0 ps=0 w=18u l=8.5u pre_layout=0
X12 VDD IREF VDD VDD sg13_hv_pmos ad=6.12p pd=36.68u as=0 ps=0 w=18u l=8.5u pre_layout=0
X13 VDD VDD VDD VDD sg13_hv_pmos ad=1.27p pd=8.2u as=0 ps=0 w=3.76u l=2u pre_layout=0
X14 vg IREF VSS rppd l=26.68u w=1u b=0
C0 vg VDD 12.1f
.ends
