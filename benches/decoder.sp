decoder and switch drivers, 64 codes and the carries
.include $ROOT/build/sizing/sizing.param

vsupply vdd 0 {vdd}
vground vss 0 0

* code inputs, ideal CMOS drivers standing in for the macro's input pins.
* Each bit is the sum of the swept code of the DC analysis (vcode) and a
* 0/1 PWL that is 0 at t = 0, so the DC sweep sees the code alone and the
* transient sees the PWL alone. The transient holds each code for 4 ns with
* 0.2 ns edges: 0, 63, 0, 7, 8, 7, 31, 32, 31.
vcode code 0 0
vu5 u5 0 pwl(0n 0 4n 0 4.2n 1 8n 1 8.2n 0 28n 0 28.2n 1 32n 1 32.2n 0)
vu4 u4 0 pwl(0n 0 4n 0 4.2n 1 8n 1 8.2n 0 24n 0 24.2n 1 28n 1 28.2n 0 32n 0 32.2n 1)
vu3 u3 0 pwl(0n 0 4n 0 4.2n 1 8n 1 8.2n 0 16n 0 16.2n 1 20n 1 20.2n 0 24n 0 24.2n 1
+ 28n 1 28.2n 0 32n 0 32.2n 1)
vu2 u2 0 pwl(0n 0 4n 0 4.2n 1 8n 1 8.2n 0 12n 0 12.2n 1 16n 1 16.2n 0 20n 0 20.2n 1
+ 28n 1 28.2n 0 32n 0 32.2n 1)
vu1 u1 0 pwl(0n 0 4n 0 4.2n 1 8n 1 8.2n 0 12n 0 12.2n 1 16n 1 16.2n 0 20n 0 20.2n 1
+ 28n 1 28.2n 0 32n 0 32.2n 1)
vu0 u0 0 pwl(0n 0 4n 0 4.2n 1 8n 1 8.2n 0 12n 0 12.2n 1 16n 1 16.2n 0 20n 0 20.2n 1
+ 28n 1 28.2n 0 32n 0 32.2n 1)
bd5 d5 0 v = {vdd} * (floor(v(code) / 32 + 0.01) - 2 * floor(v(code) / 64 + 0.01) + v(u5))
bd4 d4 0 v = {vdd} * (floor(v(code) / 16 + 0.01) - 2 * floor(v(code) / 32 + 0.01) + v(u4))
bd3 d3 0 v = {vdd} * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01) + v(u3))
bd2 d2 0 v = {vdd} * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01) + v(u2))
bd1 d1 0 v = {vdd} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01) + v(u1))
bd0 d0 0 v = {vdd} * (floor(v(code) + 0.01) - 2 * floor(v(code) / 2 + 0.01) + v(u0))

xdut vdd vss d5 d4 d3 d2 d1 d0 g0 gb0 g1 gb1 g2 gb2 g3 gb3 g4 gb4 g5 gb5 g6 gb6
+ g7 gb7 g8 gb8 g9 gb9 phase_weight_decoder

* switch gates: these devices stand in for the switch pairs of the ten
* segments, one per gate line at the switch size, source and drain at the
* conducting switch's operating point (OUT at full scale plus the switch drop)
vswsource sws 0 {vout_worst}
vswdrain swd 0 {vout_full_scale}
xg0 swd g0 sws vdd sg13_hv_pmos w={switch_w8} l={switch_l} ng=1
xgb0 swd gb0 sws vdd sg13_hv_pmos w={switch_w8} l={switch_l} ng=1
xg1 swd g1 sws vdd sg13_hv_pmos w={switch_w8} l={switch_l} ng=1
xgb1 swd gb1 sws vdd sg13_hv_pmos w={switch_w8} l={switch_l} ng=1
xg2 swd g2 sws vdd sg13_hv_pmos w={switch_w8} l={switch_l} ng=1
xgb2 swd gb2 sws vdd sg13_hv_pmos w={switch_w8} l={switch_l} ng=1
xg3 swd g3 sws vdd sg13_hv_pmos w={switch_w8} l={switch_l} ng=1
xgb3 swd gb3 sws vdd sg13_hv_pmos w={switch_w8} l={switch_l} ng=1
xg4 swd g4 sws vdd sg13_hv_pmos w={switch_w8} l={switch_l} ng=1
xgb4 swd gb4 sws vdd sg13_hv_pmos w={switch_w8} l={switch_l} ng=1
xg5 swd g5 sws vdd sg13_hv_pmos w={switch_w8} l={switch_l} ng=1
xgb5 swd gb5 sws vdd sg13_hv_pmos w={switch_w8} l={switch_l} ng=1
xg6 swd g6 sws vdd sg13_hv_pmos w={switch_w8} l={switch_l} ng=1
xgb6 swd gb6 sws vdd sg13_hv_pmos w={switch_w8} l={switch_l} ng=1
xg7 swd g7 sws vdd sg13_hv_pmos w={switch_w4} l={switch_l} ng=1
xgb7 swd gb7 sws vdd sg13_hv_pmos w={switch_w4} l={switch_l} ng=1
xg8 swd g8 sws vdd sg13_hv_pmos w={switch_w2} l={switch_l} ng=1
xgb8 swd gb8 sws vdd sg13_hv_pmos w={switch_w2} l={switch_l} ng=1
xg9 swd g9 sws vdd sg13_hv_pmos w={switch_w1} l={switch_l} ng=1
xgb9 swd gb9 sws vdd sg13_hv_pmos w={switch_w1} l={switch_l} ng=1

* the default solver whatever the configuration selects: with KLU the
* operating point at tt failed in gmin and source stepping
.option sparse

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vcode 0 63 1
wrdata decoder_dc.txt v(vdd) v(g0) v(gb0) v(g1) v(gb1) v(g2) v(gb2) v(g3) v(gb3)
+ v(g4) v(gb4) v(g5) v(gb5) v(g6) v(gb6) v(g7) v(gb7) v(g8) v(gb8) v(g9) v(gb9)
tran 10p 36n 0 200p
wrdata decoder_tran.txt v(vdd) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(g0) v(gb0) v(g1) v(gb1) v(g2) v(gb2) v(g3) v(gb3) v(g4) v(gb4) v(g5) v(gb5)
+ v(g6) v(gb6) v(g7) v(gb7) v(g8) v(gb8) v(g9) v(gb9)
.endc
.end
