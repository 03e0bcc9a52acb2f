phase-weight macro, the superposed transfer against the full count in one sample
.include $ROOT/build/sizing/sizing.param

vsupply vdd 0 {vdd}
vground vss 0 0

* code inputs: the codes of the mc bench (0, 1, 2, 4, then 8 to 56 in steps
* of 8) up to {start}, then the count of the dc bench, 0 to 63. Each bit is
* the sum of the two sequences, which are never high together.
.param hold=1u edge=2n start=11u
vm5 d5 c5 pwl(0 0 {7*hold} 0 {7*hold + edge} {vdd} {start} {vdd} {start + edge} 0)
vm4 d4 c4 pwl(0 0 {5*hold} 0 {5*hold + edge} {vdd} {7*hold} {vdd} {7*hold + edge} 0
+ {9*hold} 0 {9*hold + edge} {vdd} {start} {vdd} {start + edge} 0)
vm3 d3 c3 pwl(0 0 {4*hold} 0 {4*hold + edge} {vdd} {5*hold} {vdd} {5*hold + edge} 0
+ {6*hold} 0 {6*hold + edge} {vdd} {7*hold} {vdd} {7*hold + edge} 0
+ {8*hold} 0 {8*hold + edge} {vdd} {9*hold} {vdd} {9*hold + edge} 0
+ {10*hold} 0 {10*hold + edge} {vdd} {start} {vdd} {start + edge} 0)
vm2 d2 c2 pwl(0 0 {3*hold} 0 {3*hold + edge} {vdd} {4*hold} {vdd} {4*hold + edge} 0)
vm1 d1 c1 pwl(0 0 {2*hold} 0 {2*hold + edge} {vdd} {3*hold} {vdd} {3*hold + edge} 0)
vm0 d0 c0 pwl(0 0 {1*hold} 0 {1*hold + edge} {vdd} {2*hold} {vdd} {2*hold + edge} 0)
vc0 c0 0 pulse(0 {vdd} {start + hold} {edge} {edge} {hold - edge} {2 * hold})
vc1 c1 0 pulse(0 {vdd} {start + 2 * hold} {edge} {edge} {2 * hold - edge} {4 * hold})
vc2 c2 0 pulse(0 {vdd} {start + 4 * hold} {edge} {edge} {4 * hold - edge} {8 * hold})
vc3 c3 0 pulse(0 {vdd} {start + 8 * hold} {edge} {edge} {8 * hold - edge} {16 * hold})
vc4 c4 0 pulse(0 {vdd} {start + 16 * hold} {edge} {edge} {16 * hold - edge} {32 * hold})
vc5 c5 0 pulse(0 {vdd} {start + 32 * hold} {edge} {edge} {32 * hold - edge} {64 * hold})

* time step pacing before every code edge, as in the dc bench
vpace pace 0 pwl(0 0 {hold - 5n} 1 {hold} 0) r=0
rpace pace 0 1k

* reference sink and nodeset, as in the dc bench
biref iref vss i = {iref} * tanh(v(iref) / 0.1)
.nodeset v(iref)={vdd - 1.5} v(xdut.vg)={vdd - 1.1}

xdut vdd vss iref d5 d4 d3 d2 d1 d0 out rtn phase_weight
cout out vss 1p
vrtn rtn vss 0

* only settled points are read, as in the dc bench
.option method=gear trtol=1e4
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
option noopiter
tran 10n 75u 0 200n
wrdata superposition_tran.txt v(vdd) v(iref) v(out) i(vrtn) i(vsupply)
+ v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
