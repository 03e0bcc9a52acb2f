unit source cell at the headroom worst point
.include $ROOT/build/sizing/sizing.param

vsupply vdd 0 {vdd}
iref ref 0 10u

* ideal cascode bias, standing in for the mirror's bias branch until it is drawn
vcascode vcas 0 {vdd - vcas_drop}

* reference branch, two units
xref1 vdd ref vcas ref unit_source
xref2 vdd ref vcas ref unit_source

* unit under test, drain at OUT for code 63 plus the switch drop
xdut vdd ref vcas drain unit_source
vdrain drain 0 {vout_worst}

* replica of the source device for its saturation voltage, because the
* extracted devices are renumbered and can't be probed by name
xreplica rdrain ref vdd vdd sg13_hv_pmos w={source_w} l={source_l} ng={source_ng}
vreplica rdrain 0 0

.control
op
let vmid = v(xdut.mid)
let iunit = i(vdrain) * 1e6
echo "unit_ua = $&iunit"
alter vreplica dc = $&vmid
op
let vsd = v(vdd) - v(rdrain)
let vdsat = @n.xreplica.nsg13_hv_pmos[vdss]
let margin = vsd - vdsat
echo "source_vsd_v = $&vsd"
echo "source_vdsat_v = $&vdsat"
echo "source_margin_v = $&margin"
.endc
.end
