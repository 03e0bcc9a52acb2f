* macro full-scale steps and the major carries
.include step.inc

vsupply vdd 0 {vdd}
vground vss 0 0

* The first transient holds code 0, the two codes of each major carry and
* full scale for one hold each, and gives the DC value of every final code.
* The code sources are then altered for the steps: 0, full scale at 20 ns
* held 300 ns, then 0 and each carry's codes, each held 150 ns, with 0.5 ns
* edges. Sources, macro, sink and the steps are in the includes.
.param hold=3u edge=2n

* time step pacing before every code edge of the first transient, as in the
* dc bench
vpace pace 0 pwl(0 0 {hold - 5n} 1 {hold} 0) r=0
rpace pace 0 1k

* nodesets as in the dc bench
.nodeset v(iref)={vdd - 1.5} v(xdut.vg)={vdd - 1.1}

cout out vss 1p
vrtn rtn vss 0

* gear: the trapezoidal rule rings on the stiff edges
.option method=gear

* reltol 1e-4 in place of the configuration's 1e-5: against 1e-5 the figures
* moved by at most 0.0002 LSB of hold error and 0.19 ns of settling, at 40 %
* less time
.option reltol=1e-4

* DC value of every final code, the reference of settling and glitch.
* Operating points of codes 31 and 32 by gmin and source stepping failed at ss
* and 3.0 V, and ngspice's transient fallback left them 1.5 LSB off. This
* transient keeps the default truncation error check, because with it off
* (trtol=1e4) it stopped with "timestep too small" at IREF at -40 C and
* 3.0 V, at ff_wcs and, after the bias shield, at ff_bcs.
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
option noopiter
tran 10n $&step_dc_stop 0 500n
let unit_current = 0 * v(vdd) + $bench_unit_current
let unary_msbs = 0 * v(vdd) + $bench_unary_msbs
wrdata step_dc.txt v(vdd) v(iref) v(out) i(vrtn) i(vsupply) $code_vectors
+ unit_current unary_msbs
let supply = v(vdd)[0]
.endc

* the steps
.include step_edges.inc

.control
tran 0.1n $step_stop 0 1n
let unit_current = 0 * v(vdd) + $bench_unit_current
let unary_msbs = 0 * v(vdd) + $bench_unary_msbs
wrdata step_tran.txt v(vdd) v(iref) v(out) $code_vectors $step_probe
+ unit_current unary_msbs
.endc
.end
