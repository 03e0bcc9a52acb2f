* macro DC transfer over every code
.include dc.inc

vsupply vdd 0 {vdd}
vground vss 0 0

* the code counts up from 0 to full scale and holds each value for one hold;
* the code sources, the macro and its reference sink are in the include
.param hold=1u edge=2n

* time step pacing: a breakpoint 5 ns before every code edge shortens the
* steps ahead of it. A 100 ns step followed by a 0.05 ns step at the edge
* ended runs with "timestep too small" at VCAS.
vpace pace 0 pwl(0 0 {hold - 5n} 1 {hold} 0) r=0
rpace pace 0 1k

* the reference sink pulls IREF down to about 0.2 V, as a transistor sink
* would. An ideal sink lets gmin stepping settle with VCAS near -3e15 V, and
* the nodeset starts the solver near the true point.
.nodeset v(iref)={vdd - 1.5} v(xdut.vg)={vdd - 1.1}

cout out vss 1p
vrtn rtn vss 0

* A DC sweep of the code falls back to gmin stepping at every code, so the
* codes are stepped in a transient and the last point of each hold is read.
* The truncation error check is off (trtol) because only settled points are
* read, each solved to reltol. The linear solver is the configuration's.
.option method=gear trtol=1e4

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
option noopiter
tran 10n $&dc_stop 0 200n
let unit_current = 0 * v(vdd) + $bench_unit_current
let unary_msbs = 0 * v(vdd) + $bench_unary_msbs
wrdata dc_tran.txt v(vdd) v(iref) v(out) i(vrtn) i(vsupply) $code_vectors
+ unit_current unary_msbs
.endc
.end
