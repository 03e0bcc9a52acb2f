cascode mirror kicked by a full-scale step on 63 unit drains
.include $ROOT/build/sizing/sizing.param

vsupply vdd 0 {vdd}
vground vss 0 0
iref vcas 0 {iref}
.nodeset v(vcas)=1.5

xmirror vdd vss vg vcas phase_weight_cascode_mirror

* the 63 unit drains step together from 1.0 V to 1.6 V in 0.2 ns; the ideal
* source stands in for the switch pairs, and is harsher than the macro's OUT,
* which rises with its own RC
vbase base 0 1.0
vstep drains base pwl(0 0 10n 0 10.2n 0.6)
xu1 vdd vg vcas drains phase_weight_unit_source
xu2 vdd vg vcas drains phase_weight_unit_source
xu3 vdd vg vcas drains phase_weight_unit_source
xu4 vdd vg vcas drains phase_weight_unit_source
xu5 vdd vg vcas drains phase_weight_unit_source
xu6 vdd vg vcas drains phase_weight_unit_source
xu7 vdd vg vcas drains phase_weight_unit_source
xu8 vdd vg vcas drains phase_weight_unit_source
xu9 vdd vg vcas drains phase_weight_unit_source
xu10 vdd vg vcas drains phase_weight_unit_source
xu11 vdd vg vcas drains phase_weight_unit_source
xu12 vdd vg vcas drains phase_weight_unit_source
xu13 vdd vg vcas drains phase_weight_unit_source
xu14 vdd vg vcas drains phase_weight_unit_source
xu15 vdd vg vcas drains phase_weight_unit_source
xu16 vdd vg vcas drains phase_weight_unit_source
xu17 vdd vg vcas drains phase_weight_unit_source
xu18 vdd vg vcas drains phase_weight_unit_source
xu19 vdd vg vcas drains phase_weight_unit_source
xu20 vdd vg vcas drains phase_weight_unit_source
xu21 vdd vg vcas drains phase_weight_unit_source
xu22 vdd vg vcas drains phase_weight_unit_source
xu23 vdd vg vcas drains phase_weight_unit_source
xu24 vdd vg vcas drains phase_weight_unit_source
xu25 vdd vg vcas drains phase_weight_unit_source
xu26 vdd vg vcas drains phase_weight_unit_source
xu27 vdd vg vcas drains phase_weight_unit_source
xu28 vdd vg vcas drains phase_weight_unit_source
xu29 vdd vg vcas drains phase_weight_unit_source
xu30 vdd vg vcas drains phase_weight_unit_source
xu31 vdd vg vcas drains phase_weight_unit_source
xu32 vdd vg vcas drains phase_weight_unit_source
xu33 vdd vg vcas drains phase_weight_unit_source
xu34 vdd vg vcas drains phase_weight_unit_source
xu35 vdd vg vcas drains phase_weight_unit_source
xu36 vdd vg vcas drains phase_weight_unit_source
xu37 vdd vg vcas drains phase_weight_unit_source
xu38 vdd vg vcas drains phase_weight_unit_source
xu39 vdd vg vcas drains phase_weight_unit_source
xu40 vdd vg vcas drains phase_weight_unit_source
xu41 vdd vg vcas drains phase_weight_unit_source
xu42 vdd vg vcas drains phase_weight_unit_source
xu43 vdd vg vcas drains phase_weight_unit_source
xu44 vdd vg vcas drains phase_weight_unit_source
xu45 vdd vg vcas drains phase_weight_unit_source
xu46 vdd vg vcas drains phase_weight_unit_source
xu47 vdd vg vcas drains phase_weight_unit_source
xu48 vdd vg vcas drains phase_weight_unit_source
xu49 vdd vg vcas drains phase_weight_unit_source
xu50 vdd vg vcas drains phase_weight_unit_source
xu51 vdd vg vcas drains phase_weight_unit_source
xu52 vdd vg vcas drains phase_weight_unit_source
xu53 vdd vg vcas drains phase_weight_unit_source
xu54 vdd vg vcas drains phase_weight_unit_source
xu55 vdd vg vcas drains phase_weight_unit_source
xu56 vdd vg vcas drains phase_weight_unit_source
xu57 vdd vg vcas drains phase_weight_unit_source
xu58 vdd vg vcas drains phase_weight_unit_source
xu59 vdd vg vcas drains phase_weight_unit_source
xu60 vdd vg vcas drains phase_weight_unit_source
xu61 vdd vg vcas drains phase_weight_unit_source
xu62 vdd vg vcas drains phase_weight_unit_source
xu63 vdd vg vcas drains phase_weight_unit_source

* gear integration: the trapezoidal rule rings on this stiff step and reads
* the 30 ns error ten times too high at a 1 ns step, 20 % high at 0.1 ns
.option method=gear

.control
alter vbase dc = 1.6
op
let dc_total = i(vbase) * 1e6
set settled = $&dc_total
alter vbase dc = 1.0
tran 1n 310n
let total = i(vbase) * 1e6
let deviation = abs(total - $settled)
meas tran at30 find deviation at=40.1n
meas tran tail max deviation from=110.1n to=310n
echo "settled_ua = $settled"
echo "kick_30ns_ua = $&at30"
echo "tail_ua = $&tail"
.endc
.end
