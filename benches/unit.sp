unit source cell at the headroom worst point
.include $ROOT/build/sizing/sizing.param

vsupply vdd 0 {vdd}
vcascode vcas 0 {vdd - vcas_drop}
iref ref 0 10u
xref1 vdd ref vcas ref unit_source
xref2 vdd ref vcas ref unit_source

xdut vdd ref vcas drain unit_source
vdrain drain 0 {vout_worst}

* replica of the source device, its drain set to the unit's mid node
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
