Cascode mirror
==============

The cascode mirror biases every unit of the array from the 10 µA reference
current. Its reference branch is two instances of the unit source cell itself,
so that the reference devices match the array and 10 µA gives 5 µA a unit.
The bias is a self-biased cascode. The drains of the two reference cascodes
form VG, the gate line of every source device, and an rppd level-shift string
runs from VG down to VCAS, the gate line of every cascode device. IREF is
drawn out of VCAS by the external sink, so the whole reference current flows
through the string and VCAS sits IREF · R below VG. The mirror draws no
current beyond IREF.

VG and VCAS are high-impedance lines. A full-scale step moves every cascode
drain by about 0.6 V and couples charge into VCAS through the cascode overlap
capacitance, and into VG through the source devices. Each line therefore
carries about 5 pF of decoupling to VDD, drawn as sg13_hv_pmos devices in
inversion with source, drain and well on VDD.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 15 73

   * - Pin
     - Layer
     - Description
   * - VDD
     - Metal2
     - supply, wells of the reference pair and of the decoupling devices
   * - VSS
     - Metal1
     - substrate tie of the level-shift string (its rppd bulk)
   * - VG
     - Metal1
     - source gate line, the reference cascode drains and the top of the
       level-shift string
   * - VCAS
     - Metal1
     - cascode gate line and the bottom of the string, where IREF is drawn
       out by the external sink

Devices
-------

.. list-table::
   :header-rows: 1
   :widths: 22 28 12 38

   * - Device
     - Size
     - Count
     - Connection
   * - reference unit
     - unit source cell
     - 2
     - VDD, VG, VCAS, drain on VG
   * - level shift
     - rppd, w = 1 µm, l = 26.68 µm
     - 7 in series
     - VG to VCAS, bulk VSS
   * - VG decoupling
     - sg13_hv_pmos, W = 72 µm (4 × 18 µm), L = 8.5 µm
     - 2
     - gate VG, source, drain and bulk VDD
   * - VCAS decoupling
     - sg13_hv_pmos, W = 72 µm (4 × 18 µm), L = 8.5 µm
     - 2
     - gate VCAS, source, drain and bulk VDD

The string totals 48.5 kΩ at res_typ. Its value is the sizing's
``vcas_drop`` less the VSG of the source device at ss, divided by 10 µA, so
that VCAS sits where the headroom budget puts it at ss and 3.0 V. The
seventh segment is the sizing's temperature allowance. Before it, the
source margin fell by about 0.3 mV/K to 0.092 V at ss_bcs, 125 °C and 3.0 V,
below the 0.1 V row, while the cascode kept at least 0.337 V. The
decoupling gate area is 1,224 µm² a line, 5.1 pF at 4.2 fF/µm². An ac
simulation of one device at tt with 1.1 V VSG gives 2.60 pF against 2.57 pF
from its area, and the test of the mirror holds the two within 5 %.

The cell is 39.0 µm by 124.8 µm (4,877 µm² in the sign-off report). The
reference pair sits at the bottom of one N-well that also holds the four
decoupling rows above it. The first row stands 7.2 µm above the pair's
origin, or 0.84 µm above the unit cell where a larger unit (10 µA and up)
makes the cell taller. Each row has its own contacted ntap strip along its
top edge, so that no P+ Activ lies more than 19 µm from a tie. The string
lies below the well on the substrate with its ptap strip.

Cascode width
-------------

The unit cascode is a single finger sized for VDSAT 0.20 V at ss, in place of
the earlier three fingers of 2.81 µm (8.43 µm, VDSAT 0.15 V). It was 3.05 µm
wide, and is 3.09 µm since the temperature allowance lowered its source by
0.066 V, which raises its threshold through the body effect.
With 5 pF on each line the decoupled bias recovers with a slow mode near
420 ns (design review row R18), so what is left of each kick must stay well
inside the ±0.5 LSB band. The kick is proportional to the cascode overlap
capacitance, so the narrow cascode cuts it at its source, where 10 pF on each
line would have cost about 2,300 µm² more. The narrow cascode costs 0.05 V of
headroom. The budget closed with 0.34 V at 3.0 V and 0.04 V at 2.7 V at
the time, and closes with 0.276 V at 3.0 V since the temperature allowance.

The kick bench below, run on the extracted cells with each cascode
(``signoff sim signoff/phase_weight.toml kick --corner C --at vdd=V``), gave:

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Error at 30 ns, 8.43 µm
     - Error at 30 ns, 3.05 µm
     - Largest error 100 ns to 300 ns, 8.43 µm
     - Largest error 100 ns to 300 ns, 3.05 µm
     - LSB
   * - ss_wcs, 3.0 V
     - 1.15 µA
     - 0.52 µA
     - 1.51 µA
     - 0.62 µA
     - 5 µA
   * - ff_wcs, 3.0 V
     - 1.13 µA
     - 0.52 µA
     - 1.51 µA
     - 0.62 µA
     - 5 µA

The 8.43 µm figures come from a scratch copy of the project whose sizing
report had the old cascode, and were not run at the other corners.

Bias tail
---------

A full-scale step from code 0 to 63 raises every segment node by about 0.6 V.
The charge that this couples into VG and VCAS can leave only through the
reference pair, so the output current after the step is low by an error that
decays with the slow mode of the two decoupled lines, about 500 ns at ff_wcs
and 125 °C. Between the codes of the count, the units that turn on and those
that turn off move in opposite directions and their charges cancel, so only
the 0 to 63 step shows the tail. At ff_wcs, 125 °C and 3.0 V the error after
it read −0.140, −0.128, −0.117 and −0.100 LSB at 100, 150, 200 and 290 ns,
while the errors after the 7 to 8 and 31 to 32 carries stayed below
0.01 LSB.

The step bench's hold error was 0.2515 LSB at ff_wcs, 125 °C and 3.0 V in
the signed-off macro, against the 0.25 LSB row. The attempts below were each
built and run with ``signoff sim signoff/phase_weight.toml step --corner
ff_wcs --at vdd=3.0 --at temp=125`` on the extracted macro, each from a copy
of the project with one change.

.. list-table::
   :header-rows: 1
   :widths: 46 14 40

   * - Attempt
     - Hold error (LSB)
     - Outcome
   * - signed-off macro, 6 string segments
     - 0.2515
     - the starting point
   * - 7 string segments (temperature allowance)
     - 0.2463
     - kept, for the source margin at 125 °C
   * - cascode sized for VDSAT 0.25 V at ss (1.64 µm)
     - 0.2270
     - not kept: the longer string grows the macro to 18,173 µm²
   * - cascode sized for VDSAT 0.30 V at ss (1.04 µm)
     - 0.2205
     - not kept: 18,802 µm², and the cascode margin falls to 0.157 V at
       ff_wcs and 125 °C
   * - decoupling split 3 rows on VG, 1 on VCAS
     - 0.2477
     - not kept: the same charge leaves through the same pair
   * - decoupling split 1 row on VG, 3 on VCAS
     - not run
     - the mirror's layout stopped the build (its VG spine did not reach the
       height of the lowest VG strap)
   * - extracted coupling from the segment nodes to VG removed from the
       netlist (a study, not a layout)
     - 0.0958
     - shows that the wiring, not the devices, carries most of the kick:
       21.3 fF from the segment nodes to VG and 16.5 fF to VCAS
   * - the same coupling to VG and to VCAS removed (a study)
     - 0.0403
     - the floor of the devices' own capacitance
   * - Metal3 shield at VDD over the row straps, drain lines on Metal4
     - 0.1743
     - coupling to VG and VCAS 14.3 fF and 10.4 fF
   * - the shield and the drain tap moved 0.65 µm away from the VG strap
     - 0.1401
     - kept, 10.2 fF to each line
   * - the kept layout with the cascode at VDSAT 0.25 V
     - 0.1209
     - not kept: 18,173 µm², and 0.05 V less cascode margin

The attempts were run with the step deck of that time. The deck that signs
off the kept layout (see Macro benches) reads 0.142 LSB at the same point.

A lower impedance at VG and VCAS was not tried. The conductance of the
reference pair is set by 10 µA through two unit sources (about 45 µS), and a
buffer on VCAS would draw bias current and set VCAS by a threshold of its
own, which moves with process and temperature. The shield cuts the kick at
its source, but not the slow mode, which is the decoupling against the
impedance of the two lines, so no hold of the benches became shorter (see
Macro benches).

Benches
-------

``benches/unit.sp`` lets the drawn mirror, fed by a 10 µA sink on VCAS, bias
one unit source cell whose drain is held at ``vout_worst`` (1.909 V), OUT at
code 63 in the worst case plus the switch drop. It prints the unit current,
the source and cascode margins (VSD less the PSP ``vdss`` of a replica device
at the same terminals, because extracted devices are renumbered) and the
current drawn from VDD beyond IREF and the unit. The replicas run from a
supply of their own, so they do not enter that current.

``benches/kick.sp`` lets the mirror bias 63 unit source cells whose drains
step together from 1.0 V to 1.6 V in 0.2 ns. An ideal source stands in for
the switch pairs, and the step is harsher than the macro's, where OUT rises
with its own RC, so the step bench of the macro remains the judge of
settling. The DC value is an operating point with the drains at 1.6 V in the
same deck. The bench prints the error of the total current 30 ns after the
step and the largest error from 100 ns to 300 ns after it. It integrates with
the gear method, because the trapezoidal rule rings on this stiff step. At
ss_wcs and 3.0 V the trapezoidal rule read 10.5 µA at a 1 ns step, 1.8 µA at
0.2 ns and 0.54 µA at 0.05 ns, against 0.5246 µA from gear at every step from
1 ns to 0.05 ns. The bench runs at a largest step of 1 ns. Against 0.5 ns,
at tt, ss_wcs and ff_bcs, both figures agreed within 1e-5 of their value
and each run took about 30 % less time.

Both benches set ``.nodeset v(vcas)=1.5``. With an ideal sink on IREF,
ngspice's gmin stepping can land on a false operating point of the
self-biased mirror with VCAS near −3e15 V (design review row R17).

Results
-------

From ``signoff run signoff/phase_weight.toml`` at commit 078c1c1, on the
extracted cells, over the 15 corners at 3.0 V and 3.3 V (30 runs a row, 15 for
the 2.7 V stretch row), and at ss_bcs and ss_wcs at 3.0 V, −40 °C and 125 °C
for the temperature rows (4 runs a row).

.. list-table::
   :header-rows: 1
   :widths: 24 20 18 18 20

   * - Row
     - Limit
     - Least
     - Greatest
     - Worst at
   * - unit_current
     - 4.75 µA to 5.25 µA
     - 4.99995 µA
     - 5.0003 µA
     - ff_bcs, 3.3 V
   * - unit_source_margin
     - at least 0.10 V
     - 0.182 V
     - 0.277 V
     - ss_bcs, 3.0 V
   * - unit_cascode_margin
     - at least 0.10 V
     - 0.328 V
     - 0.710 V
     - ff_wcs, 3.0 V
   * - unit_current_temp
     - 4.75 µA to 5.25 µA
     - 4.99995 µA
     - 4.99999 µA
     - ss_bcs, −40 °C
   * - unit_source_margin_temp
     - at least 0.10 V
     - 0.151 V
     - 0.270 V
     - ss_bcs, 125 °C
   * - unit_cascode_margin_temp
     - at least 0.10 V
     - 0.275 V
     - 0.454 V
     - ss_wcs, 125 °C
   * - mirror_bias_current
     - at most 20 µA
     - −1.3e-9 µA
     - 1.4e-9 µA
     - leakage only
   * - mirror_kick
     - at most 5 µA
     - 0.466 µA
     - 0.526 µA
     - ss_bcs, 3.0 V
   * - unit_source_margin_2v7 (stretch)
     - at least 0.10 V
     - 0.178 V
     - 0.269 V
     - ss_bcs, 2.7 V

DRC, LVS and extraction pass for the mirror in the same run.
