unit source cell biased by the cascode mirror, drain at the headroom worst point
.include $ROOT/build/sizing/sizing.param

vsupply vdd 0 {vdd}
vground vss 0 0

* external reference sink; the nodeset keeps gmin stepping off the false
* operating point of the self-biased mirror
vsense vcas sink 0
iref sink 0 {iref}
.nodeset v(vcas)=1.5

xmirror vdd vss vg vcas phase_weight_cascode_mirror

* unit under test, drain at OUT for code 63 plus the switch drop
xdut vdd vg vcas drain phase_weight_unit_source
vdrain drain 0 {vout_worst}

* replicas of the source and cascode devices for their saturation voltages,
* because the extracted devices are renumbered and can't be probed by name;
* they run from sources of their own, so that neither the unit current nor
* the bias current sees them
vreplica_supply rvdd 0 {vdd}
xsource_replica rsdrain vg rvdd rvdd sg13_hv_pmos w={source_w} l={source_l} ng={source_ng}
vsource_replica rsdrain 0 0
xcascode_replica rcdrain vcas rcsource rvdd sg13_hv_pmos w={cascode_w} l={cascode_l} ng={cascode_ng}
vcascode_replica rcsource 0 0
vcascode_drain rcdrain 0 {vout_worst}

.control
op
let vmid = v(xdut.mid)
let iunit = i(vdrain) * 1e6
let extra = (-i(vsupply) - i(vsense) - i(vdrain)) * 1e6
echo "unit_ua = $&iunit"
echo "bias_extra_ua = $&extra"
echo "vcas_v = $&v(vcas)"
echo "vg_v = $&v(vg)"
alter vsource_replica dc = $&vmid
alter vcascode_replica dc = $&vmid
op
let source_vsd = v(vdd) - v(rsdrain)
let source_margin = source_vsd - @n.xsource_replica.nsg13_hv_pmos[vdss]
let cascode_vsd = v(rcsource) - v(rcdrain)
let cascode_margin = cascode_vsd - @n.xcascode_replica.nsg13_hv_pmos[vdss]
echo "source_margin_v = $&source_margin"
echo "cascode_margin_v = $&cascode_margin"
.endc
.end
