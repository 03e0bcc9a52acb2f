phase-weight macro, full-scale steps and the major carries
.include $ROOT/build/sizing/sizing.param

vsupply vdd 0 {vdd}
vground vss 0 0

* code inputs, ideal CMOS drivers with 0.5 ns edges: 0, then 63 at 20 ns held
* 300 ns, then 0, 7, 8, 31 and 32, each held 150 ns. Each bit is a waveform in
* series with a dc source that sets the code of an operating point, so that
* ngspice's last-resort transient op, which ramps every source to its value
* at time zero, still solves that code.
vd5 d5 p5 dc 0
vp5 p5 0 pwl(0n 0 20n 0 20.5n {vdd} 320n {vdd} 320.5n 0 920n 0 920.5n {vdd})
vd4 d4 p4 dc 0
vp4 p4 0 pwl(0n 0 20n 0 20.5n {vdd} 320n {vdd} 320.5n 0 770n 0 770.5n {vdd}
+ 920n {vdd} 920.5n 0)
vd3 d3 p3 dc 0
vp3 p3 0 pwl(0n 0 20n 0 20.5n {vdd} 320n {vdd} 320.5n 0 620n 0 620.5n {vdd}
+ 920n {vdd} 920.5n 0)
vd2 d2 p2 dc 0
vp2 p2 0 pwl(0n 0 20n 0 20.5n {vdd} 320n {vdd} 320.5n 0 470n 0 470.5n {vdd}
+ 620n {vdd} 620.5n 0 770n 0 770.5n {vdd} 920n {vdd} 920.5n 0)
vd1 d1 p1 dc 0
vp1 p1 0 pwl(0n 0 20n 0 20.5n {vdd} 320n {vdd} 320.5n 0 470n 0 470.5n {vdd}
+ 620n {vdd} 620.5n 0 770n 0 770.5n {vdd} 920n {vdd} 920.5n 0)
vd0 d0 p0 dc 0
vp0 p0 0 pwl(0n 0 20n 0 20.5n {vdd} 320n {vdd} 320.5n 0 470n 0 470.5n {vdd}
+ 620n {vdd} 620.5n 0 770n 0 770.5n {vdd} 920n {vdd} 920.5n 0)

* reference sink: 10 uA down to about 0.2 V, as a transistor sink would give.
* An ideal sink lets gmin stepping settle with VCAS near -3e15 V, and the
* nodeset starts the solver near the true point.
biref iref vss i = {iref} * tanh(v(iref) / 0.1)
.nodeset v(iref)={vdd - 1.5} v(xdut.vg)={vdd - 1.1}

xdut vdd vss iref d5 d4 d3 d2 d1 d0 out rtn phase_weight
cout out vss 1p
vrtn rtn vss 0

* ac probe of OUT for the settling estimate, no current at DC
iprobe vss out dc 0 ac 1

* gear: the trapezoidal rule rings on the stiff edges
.option method=gear

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
option noopiter

* operating point of every final code, the reference of settling and glitch
op
wrdata step_op_0.txt v(vdd) v(iref) v(out) i(vrtn) i(vsupply)
+ v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
set supply = "$&v(vdd)"
set txt = ".txt"
foreach code 7 8 31 32 63
  let level = $supply * ($code - 2 * floor($code / 2))
  alter vd0 dc = $&level
  let level = $supply * (floor($code / 2) - 2 * floor($code / 4))
  alter vd1 dc = $&level
  let level = $supply * (floor($code / 4) - 2 * floor($code / 8))
  alter vd2 dc = $&level
  let level = $supply * (floor($code / 8) - 2 * floor($code / 16))
  alter vd3 dc = $&level
  let level = $supply * (floor($code / 16) - 2 * floor($code / 32))
  alter vd4 dc = $&level
  let level = $supply * (floor($code / 32) - 2 * floor($code / 64))
  alter vd5 dc = $&level
  op
  wrdata step_op_$code$txt v(vdd) v(iref) v(out) i(vrtn) i(vsupply) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
end

* admittance of OUT at full scale, above the slow mode of the bias lines
ac lin 1 10meg 10meg
let admittance = 1 / v(out)
let g = real(admittance)
let b = imag(admittance)
wrdata step_ac.txt g b
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vd5 dc = 0

tran 0.1n 1070n 0 1n
wrdata step_tran.txt v(vdd) v(iref) v(out) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.g3)
.endc
.end
