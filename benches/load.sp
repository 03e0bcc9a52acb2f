rppd load resistance between OUT and RTN
* ideal sources stand in for the DAC output at full scale (315 uA into
* 5 kOhm) and for the 0 V return that the macro benches put on RTN
vout out 0 1.575
vrtn rtn 0 0
xload out rtn 0 phase_weight_rppd_load

.control
op
let load_ohm = (v(out) - v(rtn)) / i(vrtn)
echo "load_ohm = $&load_ohm"
.endc
.end
