* macro, the superposed transfer against the full count in one sample
.include superposition.inc

vsupply vdd 0 {vdd}
vground vss 0 0

* the codes of the mc bench, then the count of the dc bench from 0 to full
* scale, one hold each. Sources, macro and sink are in the include.
.param hold=1u edge=2n

* time step pacing before and through every code edge, as in the mc bench
vpace pace 0 pwl(0 0 0.5n 1 1n 0 1.5n 1 {edge} 0 {hold - 5n} 1 {hold} 0) r=0
rpace pace 0 1k

* nodesets as in the dc bench
.nodeset v(iref)={vdd - 1.5} v(xdut.vg)={vdd - 1.1}

cout out vss 1p
vrtn rtn vss 0

* only settled points are read, as in the dc bench
.option method=gear trtol=1e4

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
option noopiter
tran 10n $&superposition_stop 0 200n
let unit_current = 0 * v(vdd) + $bench_unit_current
let unary_msbs = 0 * v(vdd) + $bench_unary_msbs
wrdata superposition_tran.txt v(vdd) v(iref) v(out) i(vrtn) i(vsupply) $code_vectors
+ unit_current unary_msbs
.endc
.end
