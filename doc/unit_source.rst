Unit source and dummy cells
===========================

The unit source cell holds one cascoded current source of the DAC core: a
source device and a cascode device, both sg13_hv_pmos drawn from the kit's
pmosHV PCell with the sizes of the sizing report. The cell carries its own
contacted ntap strip (ntap1, 1 µm high) under the VDD rail, so that every P+
Activ of the array lies within the LU.a distance of an N-well tie however
large the array grows. One N-well and one ThickGateOx rectangle cover the
whole outline, so abutting cells share a well.

The dummy cell has the same outline, devices and ntap strip. Every terminal of
both its devices is tied to VDD, so it conducts no current, and the ties are
drawn on Metal1 alone. The node between the devices is joined to the supply
column by the bar above them, and the two gate pads, the drain bar and the
supply column are joined by a Metal1 bar along the bottom of the cell. With
no Metal2 and no via in the cell, the Metal2 row straps of the array can pass
over a dummy.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 15 73

   * - Pin
     - Layer
     - Description
   * - VDD
     - Metal1
     - supply rail over the ntap strip, source of the source device and the
       well
   * - VG
     - Metal2
     - gate of the source device, a strap across the full cell width
   * - VCAS
     - Metal2
     - gate of the cascode device, a strap across the full cell width
   * - D
     - Metal1
     - drain of the cascode device, the unit output, at the bottom edge

The dummy cell has VDD only. The node between the two devices is labelled
``mid`` on Metal1, without a pin, so that benches can probe it.

Devices
-------

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 10 40

   * - Device
     - W (µm)
     - L (µm)
     - ng
     - Connection
   * - source
     - 3.76
     - 2.00
     - 1
     - mid, VG, VDD, VDD
   * - cascode
     - 3.05
     - 0.50
     - 1
     - D, VCAS, mid, VDD

The sizes come from ``build/sizing/sizing.json`` of the sizing run, and the
source device must be a single finger. Both cells are 6.26 µm by 8.46 µm
(52.96 µm² in the sign-off report).

The mid node bar, the ntap strip and the VDD rail are placed above the taller
of the two fingers. ``draw_sizes`` takes that height as ``top`` where a cell
with a shorter source must keep the outline of the unit, as the half-width
unit fault of the page Macro build command does. A ``top`` below either
finger is refused.

Unit bench
----------

``benches/unit.sp`` lets the cascode mirror bias one unit cell whose drain is
held at ``vout_worst`` (1.909 V), OUT at code 63 in the worst case plus the
switch drop. The bench and its results are described in the cascode mirror
page. The rows unit_current and unit_source_margin belong to this cell, and
DRC, LVS and extraction pass for both cells in the same run.
