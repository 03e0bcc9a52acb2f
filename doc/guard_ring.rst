Guard rings and ring tile
=========================

The current-source array is enclosed by two tie rings. An ntap ring inside
the N-well ties the well to VDD, and a ptap ring on the substrate outside the
well ties the substrate to VSS. Each ring is one unbroken loop of Activ with
Metal1 over the whole loop and a row of contacts along its middle line, drawn
from boxes rather than from ntap1 or ptap1 instances, because the kit's PCells
draw broken geometry where segments overlap.

The layers follow what the kit's ntap1 and ptap1 PCells draw. The ntap ring is
N+ Activ (Activ with no pSD) with nBuLay 0.24 µm round it, and the ring draws
one N-well rectangle over itself and everything it encloses. The ntap1 PCell
draws no nSD, and the kit's KLayout LVS deck counts drawn nSD as a layer that
stops tap recognition, so the ring draws none either. The ptap ring is Activ
under pSD, which encloses it by 0.03 µm (pSD.c1).

Rings
-----

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Parameter
     - Default
     - Meaning
   * - inner
     - none
     - box the ring encloses, in µm on the 5 nm grid
   * - width
     - 1.00 µm
     - width of the Activ and Metal1 loop. The ntap ring refuses less
       (NBL.a)
   * - pitch
     - 1.00 µm
     - largest distance between contact centres along the middle line
   * - net
     - VDD, VSS
     - net name the ring reports

The N-well encloses the ntap ring by 0.62 µm and the ptap ring keeps 0.62 µm
from the well. These are the ThickGateOx values of NW.e1 and NW.f1, so that
either ring may also lie under thick oxide. Contacts are spread evenly along
each side of the middle line with one in every corner, so that no tie Activ
lies farther than half a pitch from a contact.

``ntap_ring(pen, inner)`` and ``ptap_ring(pen, inner)`` in
``dartile.primitives.guard_ring`` draw a ring and return a ``Ring`` with the
net, the ``inner`` box, the ``outer`` box of the tie Activ and the ``extent``
of everything the ring draws (the N-well for the ntap ring, pSD for the ptap
ring). ``ptap_inner(ntap)`` gives the box that a ptap ring round a given ntap
ring must enclose.

Checks
------

``closed_loop(region, inner)`` passes when the merged region is exactly one
polygon with exactly one hole and the hole contains the inner box. Polygons
that touch only at a corner count as separate pieces. ``check_ring`` applies
it to the Activ and the Metal1 inside a ring's footprint and raises
``RingError`` with the net and the layer that failed. The contacts along a
ring are judged by the kit's latch-up rules LU.c and LU.d in signoff's DRC of
every layout, so the ring check leaves them out.

Ring tile
---------

``ring_tile`` is a 2 × 2 block of unit source and dummy cells with the units on
one diagonal, inside an ntap ring with 2.4 µm of routing space and the ptap
ring round it. The VDD rail of each row runs out to the ntap ring on Metal1.
VCAS, VG and D leave the lower left unit to the left and the upper right unit
to the right, and meet on three Metal2 tracks over the top of the block, so
that the tile has one VG, one VCAS, one VDD and one D net. The cell sizes are
read from the drawn unit cell, so the tile follows the sizing.

.. list-table::
   :header-rows: 1
   :widths: 12 15 73

   * - Pin
     - Layer
     - Description
   * - VDD
     - Metal1
     - top side of the ntap ring, joined to every row's supply rail
   * - VSS
     - Metal1
     - top side of the ptap ring, the substrate
   * - VG
     - Metal2
     - source gates of both units, middle top track
   * - VCAS
     - Metal2
     - cascode gates of both units, innermost top track
   * - D
     - Metal2
     - both unit drains, outermost top track

The port order is ``VDD VSS VG VCAS D``. The schematic holds two unit_source
and two dummy instances, and VSS connects to no device.

Results
-------

From ``signoff run signoff/phase_weight.toml --only drc,lvs,pex -v``, with the
sizing whose cascode is a single 3.05 µm finger (unit cell 6.26 µm by
8.46 µm).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Check
     - Result
   * - drc
     - no violation, main and extra rules
   * - lvs
     - 8 devices and 5 ports match, port order as configured
   * - pex
     - 31.11 fF of wiring
   * - area
     - 674.28 µm² (23.86 µm by 28.26 µm)

The unit_source and dummy cells pass in the same run. In a copy of the project
with the contact pitch set to 30 µm, the same command reports LU.d on the ntap
ring and LU.d1 on the ptap ring, so the deck treats the rings as well and
substrate ties. In a copy with the ptap ring's Activ left out, the extracted
netlist puts the substrate capacitance on ``untied_substrate`` instead of VSS.
