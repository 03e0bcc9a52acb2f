* macro, one mismatch sample: code 0 and each segment alone
.include mc.inc

vsupply vdd 0 {vdd}
vground vss 0 0

* the code holds 0, each binary bit alone and each count of thermometer
* lines alone, one hold each; the post script builds every code from these by
* superposition. Sources, macro and sink are in the include.
.param hold=1u edge=2n

* time step pacing: a breakpoint 5 ns before every code edge, as in the dc
* bench, and one every 0.5 ns through the edge. With the truncation error
* check off only breakpoints limit the step into an edge. Without these,
* one mismatch sample in 1000 stopped with "timestep too small" at OUT
* 0.6 ns into the 16 to 24 edge.
vpace pace 0 pwl(0 0 0.5n 1 1n 0 1.5n 1 {edge} 0 {hold - 5n} 1 {hold} 0) r=0
rpace pace 0 1k

* the nodesets keep gmin stepping off the false point of the mirror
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
tran 10n $&mc_stop 0 200n
let unit_current = 0 * v(vdd) + $bench_unit_current
let unary_msbs = 0 * v(vdd) + $bench_unary_msbs
wrdata mc_tran.txt v(vdd) v(iref) v(out) i(vrtn) i(vsupply) $code_vectors
+ unit_current unary_msbs
.endc
.end
