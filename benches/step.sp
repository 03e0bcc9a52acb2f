phase-weight macro, full-scale steps and the major carries
.include $ROOT/build/sizing/sizing.param

vsupply vdd 0 {vdd}
vground vss 0 0

* code inputs, ideal CMOS drivers. The first transient holds 0, 7, 8, 31, 32
* and 63 for one hold each and gives the DC value of every final code; 63
* comes last, after the smallest step that reaches it, so that its bias tail
* is settled at the end of the hold. The waveforms are then replaced for the
* steps: 0, then 63 at 20 ns held 300 ns, then 0, 7, 8, 31 and 32, each held
* 150 ns, with 0.5 ns edges.
.param hold=3u edge=2n
vd5 d5 0 pwl(0 0 {4*hold} 0 {4*hold + edge} {vdd})
vd4 d4 0 pwl(0 0 {3*hold} 0 {3*hold + edge} {vdd} {4*hold} {vdd} {4*hold + edge} 0
+ {5*hold} 0 {5*hold + edge} {vdd})
vd3 d3 0 pwl(0 0 {2*hold} 0 {2*hold + edge} {vdd} {4*hold} {vdd} {4*hold + edge} 0
+ {5*hold} 0 {5*hold + edge} {vdd})
vd2 d2 0 pwl(0 0 {1*hold} 0 {1*hold + edge} {vdd} {2*hold} {vdd} {2*hold + edge} 0
+ {3*hold} 0 {3*hold + edge} {vdd} {4*hold} {vdd} {4*hold + edge} 0 {5*hold} 0
+ {5*hold + edge} {vdd})
vd1 d1 0 pwl(0 0 {1*hold} 0 {1*hold + edge} {vdd} {2*hold} {vdd} {2*hold + edge} 0
+ {3*hold} 0 {3*hold + edge} {vdd} {4*hold} {vdd} {4*hold + edge} 0 {5*hold} 0
+ {5*hold + edge} {vdd})
vd0 d0 0 pwl(0 0 {1*hold} 0 {1*hold + edge} {vdd} {2*hold} {vdd} {2*hold + edge} 0
+ {3*hold} 0 {3*hold + edge} {vdd} {4*hold} {vdd} {4*hold + edge} 0 {5*hold} 0
+ {5*hold + edge} {vdd})

* time step pacing before every code edge of the first transient, as in the
* dc bench
vpace pace 0 pwl(0 0 {hold - 5n} 1 {hold} 0) r=0
rpace pace 0 1k

* reference sink and nodesets, as in the dc bench
biref iref vss i = {iref} * tanh(v(iref) / 0.1)
.nodeset v(iref)={vdd - 1.5} v(xdut.vg)={vdd - 1.1}

xdut vdd vss iref d5 d4 d3 d2 d1 d0 out rtn phase_weight
cout out vss 1p
vrtn rtn vss 0

* gear: the trapezoidal rule rings on the stiff edges
.option method=gear
.option klu

* reltol 1e-4 in place of the configuration's 1e-5: against 1e-5 the figures
* moved by at most 0.0002 LSB of hold error and 0.19 ns of settling, at 40 %
* less time
.option reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
option noopiter

* DC value of every final code, the reference of settling and glitch.
* Operating points of codes 31 and 32 by gmin and source stepping failed at ss
* and 3.0 V, and ngspice's transient fallback left them 1.5 LSB off. This
* transient keeps the default truncation error check, because with it off
* (trtol=1e4) it stopped with "timestep too small" at IREF at -40 C and
* 3.0 V, at ff_wcs and, after the bias shield, at ff_bcs.
tran 10n 18u 0 500n
wrdata step_dc.txt v(vdd) v(iref) v(out) i(vrtn) i(vsupply)
+ v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)

* the steps
let supply = v(vdd)[0]
alter vd5 pwl = [ 0 0 20e-9 0 20.5e-9 $&supply 320e-9 $&supply 320.5e-9 0 920e-9 0 920.5e-9 $&supply ]
alter vd4 pwl = [ 0 0 20e-9 0 20.5e-9 $&supply 320e-9 $&supply 320.5e-9 0 770e-9 0 770.5e-9 $&supply 920e-9 $&supply 920.5e-9 0 ]
alter vd3 pwl = [ 0 0 20e-9 0 20.5e-9 $&supply 320e-9 $&supply 320.5e-9 0 620e-9 0 620.5e-9 $&supply 920e-9 $&supply 920.5e-9 0 ]
alter vd2 pwl = [ 0 0 20e-9 0 20.5e-9 $&supply 320e-9 $&supply 320.5e-9 0 470e-9 0 470.5e-9 $&supply 620e-9 $&supply 620.5e-9 0 770e-9 0 770.5e-9 $&supply 920e-9 $&supply 920.5e-9 0 ]
alter vd1 pwl = [ 0 0 20e-9 0 20.5e-9 $&supply 320e-9 $&supply 320.5e-9 0 470e-9 0 470.5e-9 $&supply 620e-9 $&supply 620.5e-9 0 770e-9 0 770.5e-9 $&supply 920e-9 $&supply 920.5e-9 0 ]
alter vd0 pwl = [ 0 0 20e-9 0 20.5e-9 $&supply 320e-9 $&supply 320.5e-9 0 470e-9 0 470.5e-9 $&supply 620e-9 $&supply 620.5e-9 0 770e-9 0 770.5e-9 $&supply 920e-9 $&supply 920.5e-9 0 ]
tran 0.1n 1070n 0 1n
wrdata step_tran.txt v(vdd) v(iref) v(out) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.g3)
.endc
.end
