phase-weight macro, one mismatch sample: code 0 and each segment alone
.include $ROOT/build/sizing/sizing.param

vsupply vdd 0 {vdd}
vground vss 0 0

* code inputs, ideal CMOS drivers: 0, 1, 2, 4, then 8 to 56 in steps of 8,
* each held for one hold. The post script builds the 64 codes from these by
* superposition.
.param hold=1u edge=2n
vd5 d5 0 pwl(0 0 {7*hold} 0 {7*hold + edge} {vdd})
vd4 d4 0 pwl(0 0 {5*hold} 0 {5*hold + edge} {vdd} {7*hold} {vdd} {7*hold + edge} 0
+ {9*hold} 0 {9*hold + edge} {vdd})
vd3 d3 0 pwl(0 0 {4*hold} 0 {4*hold + edge} {vdd} {5*hold} {vdd} {5*hold + edge} 0
+ {6*hold} 0 {6*hold + edge} {vdd} {7*hold} {vdd} {7*hold + edge} 0
+ {8*hold} 0 {8*hold + edge} {vdd} {9*hold} {vdd} {9*hold + edge} 0
+ {10*hold} 0 {10*hold + edge} {vdd})
vd2 d2 0 pwl(0 0 {3*hold} 0 {3*hold + edge} {vdd} {4*hold} {vdd} {4*hold + edge} 0)
vd1 d1 0 pwl(0 0 {2*hold} 0 {2*hold + edge} {vdd} {3*hold} {vdd} {3*hold + edge} 0)
vd0 d0 0 pwl(0 0 {1*hold} 0 {1*hold + edge} {vdd} {2*hold} {vdd} {2*hold + edge} 0)


* time step pacing before every code edge, as in the dc bench
vpace pace 0 pwl(0 0 {hold - 5n} 1 {hold} 0) r=0
rpace pace 0 1k

* reference sink: 10 uA down to about 0.2 V, as a transistor sink would give;
* the nodeset keeps gmin stepping off the false point of the mirror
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
tran 10n 11u 0 200n
wrdata mc_tran.txt v(vdd) v(iref) v(out) i(vrtn) i(vsupply)
+ v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
