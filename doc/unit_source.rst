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
both its devices is tied to VDD, so it conducts no current.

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
     - 8.43
     - 0.50
     - 3
     - D, VCAS, mid, VDD

The sizes come from ``build/sizing/sizing.json`` of the sizing run, and the
source device must be a single finger. Both cells are 8.02 µm by 8.46 µm
(67.8 µm² in the sign-off report).

Unit bench
----------

``benches/unit.sp`` mirrors 10 µA through a reference branch of two unit
cells, whose source gates are tied to the reference drain, into one more unit
cell. The cascode gate is an ideal source ``vcas_drop`` below VDD, standing
in for the bias branch of the cascode mirror, which is not drawn yet. The
unit's drain is held at ``vout_worst``, OUT at code 63 in the worst case
(1.819 V) plus the switch drop (0.100 V). The bench prints the unit current and
the source device's margin, its VSD less its saturation voltage. The
saturation voltage is the PSP ``vdss`` of a replica of the source device with
the same gate and source and its drain set to the unit's ``mid`` node, because
the devices of an extracted netlist are renumbered.

Results
-------

From ``signoff run signoff/phase_weight.toml``, on the extracted cells, over
the 15 corners of the specification at 3.0 V and 3.3 V (30 runs a row).

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 20 15

   * - Row
     - Limit
     - Least
     - Greatest
     - Worst at
   * - unit_current
     - 4.75 µA to 5.25 µA
     - 4.9999 µA
     - 5.0002 µA
     - ss_typ, 3.3 V
   * - unit_source_margin
     - at least 0.10 V
     - 0.150 V
     - 0.259 V
     - ss_typ, 3.0 V

DRC, LVS and extraction pass for both cells in the same run.
