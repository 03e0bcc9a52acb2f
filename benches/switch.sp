switch pairs, conducting drop and off-side current with OUT at full scale
.include $ROOT/build/sizing/sizing.param

vsupply vdd 0 {vdd}
vout out 0 {vout_full_scale}

* each segment current is an ideal source of 5 uA times the weight, standing
* in for the mirror-biased unit sources of that segment; a 0 V source in
* every branch measures its current

* copies a: G = 0, GB = VDD, the OUT side conducts
i8a vdd n8a {8 * unit_i}
vs8a n8a s8a 0
x8a vdd d8a s8a 0 vdd o8a phase_weight_switch_pair_8
vo8a o8a out 0
vd8a d8a 0 0

i4a vdd n4a {4 * unit_i}
vs4a n4a s4a 0
x4a vdd d4a s4a 0 vdd o4a phase_weight_switch_pair_4
vo4a o4a out 0
vd4a d4a 0 0

i2a vdd n2a {2 * unit_i}
vs2a n2a s2a 0
x2a vdd d2a s2a 0 vdd o2a phase_weight_switch_pair_2
vo2a o2a out 0
vd2a d2a 0 0

i1a vdd n1a {unit_i}
vs1a n1a s1a 0
x1a vdd d1a s1a 0 vdd o1a phase_weight_switch_pair_1
vo1a o1a out 0
vd1a d1a 0 0

* copies b: G = VDD, GB = 0, the dump side conducts
i8b vdd n8b {8 * unit_i}
vs8b n8b s8b 0
x8b vdd d8b s8b vdd 0 o8b phase_weight_switch_pair_8
vo8b o8b out 0
vd8b d8b 0 0

i4b vdd n4b {4 * unit_i}
vs4b n4b s4b 0
x4b vdd d4b s4b vdd 0 o4b phase_weight_switch_pair_4
vo4b o4b out 0
vd4b d4b 0 0

i2b vdd n2b {2 * unit_i}
vs2b n2b s2b 0
x2b vdd d2b s2b vdd 0 o2b phase_weight_switch_pair_2
vo2b o2b out 0
vd2b d2b 0 0

i1b vdd n1b {unit_i}
vs1b n1b s1b 0
x1b vdd d1b s1b vdd 0 o1b phase_weight_switch_pair_1
vo1b o1b out 0
vd1b d1b 0 0

.control
set wr_singlescale
set wr_vecnames
op
wrdata switch.txt v(s8a) v(o8a) i(vs8a) i(vo8a) i(vd8a) i(vs8b) i(vo8b) i(vd8b) v(s4a) v(o4a) i(vs4a) i(vo4a) i(vd4a) i(vs4b) i(vo4b) i(vd4b) v(s2a) v(o2a) i(vs2a) i(vo2a) i(vd2a) i(vs2b) i(vo2b) i(vd2b) v(s1a) v(o1a) i(vs1a) i(vo1a) i(vd1a) i(vs1b) i(vo1b) i(vd1b)
.endc
.end
