rppd unit and load
==================

The load of the phase-weight macro is a series string of straight rppd units
on the substrate. Each unit is one rppd device of the kit's SG13_dev PCell with
no bend (b = 0), contacted at both heads by the PCell itself. The units stand
side by side with 1 µm between bodies and are joined head to head in Metal1,
alternately at the top and at the bottom, so the string meanders without a
drawn bend. A ptap1 strip, 1 µm high and as long as the string, lies 0.6 µm
below the bottom heads. Its Metal1 rail is the VSS pin and the only substrate
tie of the cell, and the bulk of every rppd is VSS. RTN is a resistor head
only and touches the substrate nowhere else.

The load units are 2 µm wide, as the process specification recommends 2 µm
or more for precision rppd resistors (SG13G2 Process Specification, section
2.8). Four units of 9.40 µm give 4998.8 Ω at res_typ against the 5000 Ω of
the sizing (``load.resistance_ohm``). The unit count is fixed at four, and the
unit length is solved from the hand calculation below and snapped to the
10 nm grid. The build stops when the snapped string is more than 0.5 % off the
sizing's value.

The rppd_unit cell is one unit of the load's size with its own ptap1 strip,
so that DRC, LVS and extraction see a single unit.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 15 55

   * - Cell
     - Pin
     - Layer
     - Description
   * - rppd_load
     - OUT
     - Metal1
     - bottom head of the leftmost unit, the DAC output
   * - rppd_load
     - RTN
     - Metal1
     - bottom head of the rightmost unit, tied to VSS at the next level
   * - rppd_load
     - VSS
     - Metal1
     - rail over the ptap1 strip, substrate and bulk of every unit
   * - rppd_unit
     - A
     - Metal1
     - bottom head
   * - rppd_unit
     - B
     - Metal1
     - top head
   * - rppd_unit
     - VSS
     - Metal1
     - rail over the ptap1 strip

Devices
-------

.. list-table::
   :header-rows: 1
   :widths: 15 12 12 8 8 45

   * - Cell
     - W (µm)
     - L (µm)
     - b
     - Count
     - Connection
   * - rppd_load
     - 2.00
     - 9.40
     - 0
     - 4
     - OUT, n1, n2, n3, RTN in series, bulk VSS
   * - rppd_unit
     - 2.00
     - 9.40
     - 0
     - 1
     - A, B, bulk VSS

The load is 11.66 µm by 12.25 µm (142.84 µm²) and the unit 2.66 µm by
12.25 µm (32.585 µm²), both from ``signoff run``.

String function
---------------

Other cells draw their own strings with the same code, for example the
level-shift resistor of the reference mirror (about 30 kΩ to 45 kΩ at
w = 1 µm or 2 µm).

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Call
     - Returns
   * - ``draw_string(layout, name, first, last, width_um, length_um, count)``
     - a new ``db.Cell`` named ``name`` with Metal1 pins ``first`` (bottom
       head of the leftmost unit), ``last`` (free head of the rightmost unit,
       at the top for an odd count) and ``VSS`` (ptap1 rail)
   * - ``string_spice(name, first, last, width_um, length_um, count)``
     - the subcircuit text with ports ``first last VSS``
   * - ``string_ohm(width_um, length_um, count, corner)``
     - the hand calculation in Ω, corner ``typ``, ``bcs`` or ``wcs``
   * - ``length_for(total_ohm, width_um, count, corner)``
     - the unit length in µm on the 10 nm grid for a total resistance

Widths and lengths under 0.5 µm, lengths or widths off the 10 nm grid and unit
counts under one are refused. A string of 8 units of 1 µm by 19 µm (39.6 kΩ at
res_typ), one of 3 units of 1 µm by 5 µm and one of 2 units of 0.5 µm by
0.5 µm passed ``signoff run --only drc,lvs,pex`` from a configuration that was
not kept.

Hand calculation
----------------

The kit's rppd subcircuit widens the body by 6 nm (``weff = w + 0.006u``), and
its r3_cmc model adds its own ``xw`` of 6 nm on top, so the body counts
l / (w + 0.012 µm) squares. Each head adds rzspec / w, with rzspec = 35 Ω·µm.
A string of N units therefore has

   R = N · (R\ :sub:`sh` · l / (w + 0.012 µm) + 2 · 35 Ω·µm / w)

with R\ :sub:`sh` = 260 Ω/sq at res_typ, 234 Ω/sq at res_bcs and 286 Ω/sq at
res_wcs (``rsh_rppd`` of cornerRES). For the load each unit counts
9.40 / 2.012 = 4.672 squares, or 1214.7 Ω at res_typ, and the two heads
35 Ω. The PCell's own label (1253.3 Ω a unit) counts the 6 nm widening once
only and reads 0.3 % high.

``string_ohm`` is compared in the tests with an ngspice operating point of the
schematic string at 1.575 V, at res_typ, res_bcs and res_wcs for the load and
at res_typ for the 8 by 19 µm string at w = 1 µm, within 0.2 %.

Load bench
----------

``benches/load.sp`` holds OUT at 1.575 V (315 µA into 5 kΩ, full scale at
res_typ) and RTN at 0 V through a source whose current is measured, with VSS
at 0 V. It prints ``load_ohm``, the voltage from OUT to RTN over the current
out of RTN. LVS does not compare resistor bodies, so this bench holds the value
of the load. The row load_resistance holds it to 4900 Ω to 5100 Ω at the five
res_typ corners. The row load_resistance_corners is a stretch row with the
same limits at all 15 corners, so that the res_bcs and res_wcs values are
printed.

Extraction
----------

The extracted phase-weight macro holds eleven conductors that no port or
device terminal ties to a net: four of 2 µm by 9.4 µm at the load and seven
of 1 µm by 26.68 µm at the mirror's level-shift string. Each is the body of
an rppd device (PolyRes under SalBlock, EXTBlock and pSD), of exactly w by l,
which the extraction reads as the body terminal of its own resistor. Each
touches only its own two heads and couples to them, to its neighbours and to
the substrate (2.2 fF to 2.5 fF for a load body and 3.9 fF to 4.3 fF for a
string body). They were read in ``signoff extract signoff/phase_weight.toml
phase_weight``, and none is left to tie.

Results
-------

From ``signoff run signoff/phase_weight.toml --only drc,lvs,pex,spec -v`` on
the extracted cell, over the 15 corners of the specification at 3.3 V. The
cell holds no MOS device, so the five MOS corners of each resistor corner give
the same value. The same values came from ``signoff sim
signoff/phase_weight.toml load --corner tt`` (and ``tt_bcs``, ``tt_wcs``).

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - Resistor corner
     - Corners
     - load_ohm (Ω)
     - Hand calculation (Ω)
   * - res_typ
     - tt, ss_typ, ff_typ, sf_typ, fs_typ
     - 4998.87
     - 4998.85
   * - res_bcs
     - tt_bcs, ss_bcs, ff_bcs, sf_bcs, fs_bcs
     - 4512.98
     - 4512.96
   * - res_wcs
     - tt_wcs, ss_wcs, ff_wcs, sf_wcs, fs_wcs
     - 5484.76
     - 5484.73

load_resistance passes, and load_resistance_corners misses at the 10 res_bcs
and res_wcs corners, as the ±10 % spread of the sheet resistance must. DRC,
LVS and extraction pass for both cells in the same run.
