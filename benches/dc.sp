phase-weight macro, DC transfer over the 64 codes
.include $ROOT/build/sizing/sizing.param

vsupply vdd 0 {vdd}
vground vss 0 0

* code inputs, ideal CMOS drivers: the code counts up from 0 to 63 and holds
* each value for one hold
.param hold=1u edge=2n
vd0 d0 0 pulse(0 {vdd} {hold} {edge} {edge} {hold - edge} {2 * hold})
vd1 d1 0 pulse(0 {vdd} {2 * hold} {edge} {edge} {2 * hold - edge} {4 * hold})
vd2 d2 0 pulse(0 {vdd} {4 * hold} {edge} {edge} {4 * hold - edge} {8 * hold})
vd3 d3 0 pulse(0 {vdd} {8 * hold} {edge} {edge} {8 * hold - edge} {16 * hold})
vd4 d4 0 pulse(0 {vdd} {16 * hold} {edge} {edge} {16 * hold - edge} {32 * hold})
vd5 d5 0 pulse(0 {vdd} {32 * hold} {edge} {edge} {32 * hold - edge} {64 * hold})

* time step pacing: a breakpoint 5 ns before every code edge shortens the
* steps ahead of it. A 100 ns step followed by a 0.05 ns step at the edge
* ended runs with "timestep too small" at VCAS.
vpace pace 0 pwl(0 0 {hold - 5n} 1 {hold} 0) r=0
rpace pace 0 1k

* reference sink: 10 uA down to about 0.2 V, as a transistor sink would give.
* An ideal sink lets gmin stepping settle with VCAS near -3e15 V, and the
* nodeset starts the solver near the true point.
biref iref vss i = {iref} * tanh(v(iref) / 0.1)
.nodeset v(iref)={vdd - 1.5} v(xdut.vg)={vdd - 1.1}

xdut vdd vss iref d5 d4 d3 d2 d1 d0 out rtn phase_weight
cout out vss 1p
vrtn rtn vss 0

* A DC sweep of the code falls back to gmin stepping at every code, so the
* codes are stepped in a transient and the last point of each hold is read.
* The truncation error check is off (trtol) because only settled points are
* read, each solved to reltol.
.option method=gear trtol=1e4
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
option noopiter
tran 10n 64u 0 200n
wrdata dc_tran.txt v(vdd) v(iref) v(out) i(vrtn) i(vsupply)
+ v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
