Switch pair cells
=================

Each segment of the DAC steers its current through one switch pair, either to
OUT or to the dump, which is VSS. A pair is two sg13_hv_pmos devices of the
same size drawn from the kit's pmosHV PCell. Their sources are joined at the
segment node S, where the drains of the segment's unit cells arrive. The OUT
device has its gate on G and its drain on OUT, and the dump device has its
gate on GB and its drain on VSS. Exactly one of G and GB is low, so the
segment current flows at every code and the cascode drains move only by the
switch drop.

Four cells are built, one for each segment weight: ``switch_pair_8`` for the
unary segments and ``switch_pair_4``, ``switch_pair_2`` and ``switch_pair_1``
for the binary bits. The suffix of the cell name is the weight. The width of
the unary pair is ``unary_w_um`` of the switch section of the sizing, and a
binary pair takes the entry of ``binary_w_um`` at the position of its weight
in ``binary_weights``. L is ``l_um`` of the same section. A sizing without
these entries, lists of unequal length or a weight that the sizing does not
hold stop the build with an error.

Layout
------

The two devices stand side by side with their source columns facing each
other, and a Metal1 bar above them joins every source column. The gates are
contacted on a GatPoly bar under each device, which runs out to one contact
beyond the outer edge of its device, because the pmosHV PCell draws no gate
contact. The OUT drain columns drop onto a Metal2 strap across the full cell
width, and the dump drain columns drop straight onto the VSS rail.

A contacted ntap strip (ntap1, 1 µm wide) under the VDD rail ties the N-well
at the top of the cell. A contacted ptap strip (ptap1, 0.6 µm) under the VSS
rail ties the substrate at the bottom of the cell, outside the well. Both
strips carry contacts along their full length, and every device lies within a
few micrometres of both ties (LU.a to LU.d). One N-well and one ThickGateOx
rectangle cover the devices and the ntap.

A device is split into fingers when that keeps each finger at most 3 µm high.
The fewest fingers are used that put every finger on the 10 nm grid and at
least 0.3 µm wide, up to four. A width that no such split fits stays one
finger, and the cell grows taller. Fingers also lower the drop, because the
kit model gives a narrow finger more current per width: at ss and 3.0 V the
three-finger unary pair drops 86.2 mV in the bench, where the sizing's sweep
of one 6.12 µm finger gives 89.9 mV.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 10 12 20 58

   * - Pin
     - Layer
     - Reaches
     - Description
   * - VDD
     - Metal1
     - rail, top
     - supply over the ntap strip, bulk of both devices
   * - VSS
     - Metal1
     - rail, bottom
     - ground over the ptap strip, drain of the dump device
   * - S
     - Metal2
     - top edge
     - joined sources, the segment node
   * - G
     - Metal2
     - bottom edge
     - gate of the OUT device, low when the segment feeds OUT
   * - GB
     - Metal2
     - bottom edge
     - gate of the dump device, low when the segment is dumped
   * - OUT
     - Metal2
     - left and right edges
     - drain of the OUT device, a strap across the full width so that a row
       of pairs joins OUT by abutment

The port order of the netlist and of the sign-off configuration is
``VDD VSS S G GB OUT``.

Devices
-------

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 8 12 36

   * - Cell
     - W (µm)
     - L (µm)
     - ng
     - Finger (µm)
     - Cell size (µm)
   * - switch_pair_8
     - 6.12
     - 0.40
     - 3
     - 2.04
     - 8.18 × 7.54
   * - switch_pair_4
     - 3.06
     - 0.40
     - 2
     - 1.53
     - 6.62 × 7.03
   * - switch_pair_2
     - 1.53
     - 0.40
     - 1
     - 1.53
     - 5.06 × 7.03
   * - switch_pair_1
     - 0.77
     - 0.40
     - 1
     - 0.77
     - 5.06 × 6.27

Both devices of a pair have the size of its row, connected as below (drain,
gate, source, bulk).

=========== ===================
Device      Connection
=========== ===================
OUT device  OUT, G, S, VDD
dump device VSS, GB, S, VDD
=========== ===================

The sizes are those of the current sizing report and follow it on every
build.

Switch bench
------------

``benches/switch.sp`` instantiates each of the four pairs twice. In the first
copy G is at 0 V and GB at VDD, so the OUT side conducts. In the second copy G
is at VDD and GB at 0 V, so the dump side conducts and the OUT side is off.
Every S is fed by an ideal current source of 5 µA times the weight, which
stands in for the mirror-biased unit sources of the segment. Every OUT is held
at ``vout_full_scale`` of the sizing parameters (1.82 V, OUT at code 63 in the
worst case). A 0 V source in each S, OUT and VSS branch measures its current.

The deck writes one operating point to ``switch.txt``, and
``python -m dartile.measure switch`` computes two figures from it.

============ ===================================================================
Figure       Definition
============ ===================================================================
``drop_v``   largest V(S) − V(OUT) of the four conducting OUT sides
``off_na``   largest magnitude of the current through an off side, the dump
             device of the first copy and the OUT device of the second, in nA
============ ===================================================================

A run is refused when a segment current is not positive, when the conducting
side carries a share of it outside 0.9 to 1.1, or when S lies below OUT while
the OUT side conducts.

The per-pair drops of the single-finger pairs at ss and 3.0 V agree with the
sizing's own ss sweep of one device within 0.4 mV (82.4 mV against 82.2 mV
for weight 1, 84.8 mV against 84.4 mV for weight 2). The remaining difference
is the wiring resistance and the drawn junctions of the extracted netlist.

Results
-------

From ``signoff run signoff/phase_weight.toml --only drc,lvs,pex,spec -v``, on
the netlists extracted with wiring resistance (``parasitics = "rc"``), over the
15 corners of the specification at 3.0 V and 3.3 V (30 runs a row). The
resistor corner does not change either figure.

.. list-table::
   :header-rows: 1
   :widths: 20 14 22 22 22

   * - Row
     - Limit
     - Least
     - Greatest
     - Greatest at
   * - switch_drop
     - at most 0.10 V
     - 0.0627 V (ff, 3.0 V)
     - 0.0979 V
     - ss, 3.3 V
   * - switch_off_current
     - at most 50 nA
     - 1.05e-5 nA (ss, 3.0 V)
     - 5.15e-3 nA
     - ff, 3.3 V

The largest drop is always that of the unary pair, and it grows with the
supply, because the well at VDD raises the threshold of the conducting
device. The largest off current is always that of the unary dump device in the
first copy, whose drain is at 0 V. DRC, LVS and extraction pass for all four
cells in the same run.
