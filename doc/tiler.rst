Tiler and macro floorplan
=========================

The tiler turns a cell specification and its sizing report into the layout of
a DAC macro. It deals the unit positions of the core to the segments, places
the primitives round the core, lets the router draw the wires and closes the
macro with the outer guard ring and the edge pins. The placement is kept in
one in-memory design, from which the netlister also writes the top
subcircuit, so the layout and the netlist are built from the same list of
instances. ``tiler.build(spec, sizing)`` returns that design with the layout
and its top cell.

Floorplan
---------

The core holds 2\ :sup:`N` unit positions for a resolution of N bits, in
2\ :sup:`⌊N/2⌋` rows and 2\ :sup:`⌈N/2⌉` columns. Every position holds the
same unit source cell, 2\ :sup:`N` - 1 of them as units and one as the
spare, whose drain is tied to VSS. A full ring of dummy cells of the same
outline surrounds the core, so the placed grid is two cells larger than the
core in each direction. The cells abut at a pitch of 6.26 µm by 8.46 µm, and
grid position (0, 0) is the bottom-left dummy. The phase-weight core is
8 × 8 in a 10 × 10 grid with 36 dummies, and the gain-weight core is 2 × 4 in
a 4 × 6 grid with 16 dummies.

An ntap ring on VDD encloses the grid 1.2 µm clear of it and draws one N-well
over itself and the whole grid. Every grid row's VDD rail runs out to this
ring on both sides. A ptap ring on VSS encloses everything else that is
placed or drawn, 0.7 µm clear of it, and the outer edge of its implant is the
macro outline. Both rings are described on the page Guard rings and ring
tile.

The VCAS and VG spines run up and down outside the left side of the ntap
ring, and the cascode mirror stands to the left of them. Its bottom is level
with the bottom of the decoder, unless the router could not then tie the
mirror's supply spine to a grid row or land the array's VG spine on the
mirror's own. The mirror then moves to the nearest height where both work,
which a short array at a low unit current (a longer level-shift string) or
a tall switch row needs. The mirror is the tallest block, because of
its decoupling devices, so it sets the height of the phase-weight macro.

Below the array lie, from the top, the drain channel, the switch row, the
gate channel and the decoder, with 0.6 µm between each channel and its
neighbours. The switch row holds one switch pair for each segment in segment
order from the left, the thermometer segments first, then the binary bits
from the heaviest. It is placed as high as the drain channel allows, but low
enough that the load beside it stays 1.5 µm below the ntap ring. The VSS
trunk runs up and down at the left end of the switch row and the decoder, and
the VDD trunk runs up and down just right of the switch row. The rppd load
stands right of the VDD trunk, with its ptap level with the ptap rails of the
switch pairs.

Every port leaves the macro at the edge of the outline on Metal2 or Metal3.
Each pin shape is 0.5 µm deep and carries its text label, and no pin is
drawn on Metal1. The subcircuit ports are in the order VDD, VSS, IREF, the
inputs from the MSB down, OUT and RTN.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 62

   * - Pin
     - Layer
     - Edge
     - Description
   * - VDD
     - Metal2
     - top
     - supply, landed on the top side of the ntap ring
   * - VSS
     - Metal2
     - top
     - ground, landed on the top side of the ptap ring
   * - IREF
     - Metal3
     - top
     - reference current, drawn out of the pin by an external sink, at the
       top end of the VCAS spine
   * - D5 to D0
     - Metal3
     - bottom
     - code inputs (D<N-1> to D0 in general), each straight below its input
       pin of the decoder
   * - OUT
     - Metal3
     - right
     - output, the end of the OUT bus beyond the load
   * - RTN
     - Metal2
     - right
     - bottom of the load, from its RTN head

The pin widths are given with the other wires on the page Macro router.

``make floorplan`` draws the phase-weight macro from its built GDS into
``build/floorplan.png``, with the N-well, Activ, GatPoly and the three metal
layers shown. The picture is not committed, so it must be made before this
page is built.

.. image:: ../build/floorplan.png
   :width: 100%
   :alt: floorplan of the phase-weight macro

Dealing
-------

The core is split into four quadrants, and its positions are dealt to the
segments in pairs placed point-symmetric about the core centre. The pairs
come from two families. The first joins each cell of the bottom-left quadrant
with its image in the top-right quadrant, and the second joins the
bottom-right quadrant with the top-left one. The rule is as follows.

1. Bit 0 takes the bottom-left of the four centre cells, and the spare takes
   its image.
2. The first segment of weight 2 takes the bottom-right centre cell and its
   image.
3. The segments of weight 4 or more are dealt next, the heaviest first. Each
   takes w/4 pairs from each family, which gives it w/4 cells in each
   quadrant.
4. Any further segments of weight 2 take one pair each, from the two families
   in turn.

The free cells of each family are taken in order of their distance from the
centre, and between cells at the same distance in order of their angle. The
segments of one weight are dealt a pair at a time in snake order, which runs
forwards and backwards in alternate rounds. The first family starts with the
lowest segment and the second with the highest, so that the segments of one
weight come out at nearly the same mean distance from the centre.

``tiler.deal`` refuses a core whose rows or columns are odd, weights that do
not fill the core with the spare, a weight that is not a power of two, and a
weight list without exactly one segment of weight 1 in the last place.

Each segment dealt in pairs has its centroid exactly at the core centre. Bit
0 lies half a cell from the centre in x and in y, and is left out of the
centroid invariant. The phase-weight core is dealt as below (row 7 at the
top, S for the spare, the segment numbers of the page Thermometer decoder and
switch drivers), from

.. code-block:: sh

   python -c "from dartile import spec, tiler; a = tiler.deal(spec.load('specs/phase_weight.yaml').segment_weights, 8, 8); [print(r, *(str(a[r, c]).replace('spare', 'S') for c in range(8))) for r in reversed(range(8))]"

===== === === === === === === === ===
Row   0   1   2   3   4   5   6   7
===== === === === === === === === ===
7     7   5   3   0   4   2   0   7
6     6   1   1   3   4   6   5   1
5     4   0   4   6   1   2   5   3
4     2   2   5   8   S   0   3   6
3     6   3   0   9   8   5   2   2
2     3   5   2   1   6   4   0   4
1     1   5   6   4   3   1   1   6
0     7   0   2   4   0   3   5   7
===== === === === === === === === ===

Each unary segment has two cells in each quadrant, bit 2 (segment 7) takes
the four corners, bit 1 (segment 8) the other two centre cells, and bit 0
(segment 9) and the spare the remaining two. The mean distance of a
segment's cells from the centre, in cell pitches, is below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Segment
     - Weight
     - Mean distance (pitches)
   * - 0, 1, 5, 6
     - 8
     - 3.083
   * - 2, 4
     - 8
     - 3.004
   * - 3
     - 8
     - 3.179
   * - 7
     - 4
     - 4.950
   * - 8
     - 2
     - 0.707
   * - 9
     - 1
     - 0.707

The gain-weight core (segment 0 of weight 4, segment 1 of weight 2, bit 0)
puts segment 0 in the four corners, segment 1 in the bottom-right and
top-left centre cells, and bit 0 and the spare in the other two.

Accepted shapes
---------------

The tiler builds every shape that the specification loader accepts, which is
a resolution of 2 to 9 bits with 0 to 3 unary MSBs and at most
resolution - 1 of them. The reasons for these limits are given on the page
Cell specification. The 29 shapes are each dealt, placed, routed, netlisted
and checked against the six invariants by
``test_every_accepted_shape_builds_and_passes_the_invariants`` in
``tests/test_tiler.py``, which uses the phase-weight sizing with switch widths
scaled to each segmentation. All 29 pass in
``.venv/bin/python -m pytest -q tests/test_tiler.py -k every_accepted_shape``.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Resolution (bits)
     - Core (rows × columns)
     - Dummies
   * - 2
     - 2 × 2
     - 12
   * - 3
     - 2 × 4
     - 16
   * - 4
     - 4 × 4
     - 20
   * - 5
     - 4 × 8
     - 28
   * - 6
     - 8 × 8
     - 36
   * - 7
     - 8 × 16
     - 52
   * - 8
     - 16 × 16
     - 68
   * - 9
     - 16 × 32
     - 100

Switch-row shift
----------------

The drain channel connects the drain slots of the core columns above it to
the S pins of the switch row below it. Because the two sets of terminals do
not line up, a drain line of one segment can land within a track pitch of the
S pin of another segment. The channel router then has to put the first
segment's track above the second's, and two such landings in opposite senses
form a cycle that no track order can satisfy (see the page Macro router).

The tiler therefore first places the switch row 1.5 µm right of the VSS
trunk and plans the drain channel. While the channel's constraints form a
cycle, it moves the row right by 0.3 µm and plans again, up to 40 times. If
no position routes, the build stops with a tiler error. The phase-weight and
gain-weight rows route at the first position. In a build of every accepted
shape with the sizing of the tiler tests, the 8-bit shape with 3 unary MSBs
needed 7 steps and the 9-bit shape with 2 unary MSBs needed 3.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - Phase-weight
     - Gain-weight
   * - outline
     - 136.24 µm × 128.45 µm
     - 88.68 µm × 128.25 µm
   * - area
     - 17,500 µm²
     - 11,373 µm²
   * - invariants
     - all six passed
     - all six passed
   * - build time
     - about 2.5 s
     - about 6.5 s, with the sizing
   * - devices in LVS
     - 359
     - 102, before the seventh string segment, not run since
   * - extracted wiring
     - 1432 fF, capacitance only
     - 482.2 fF, 1709 resistors, before the shield, not run since

The outline, area, invariants and build time of the phase-weight macro come
from ``python -m dartile build specs/phase_weight.yaml --out build --sizing
build/sizing/sizing.json``, and those of the gain-weight macro from
``python -m dartile build specs/gain_weight.yaml --out build/gain_weight``,
which sizes afresh. The worst centroid offset reported by the
invariants (over every segment of weight 2 or more) is zero for both. The device counts and the extracted wiring come
from the sign-off runs below.

``signoff run signoff/phase_weight.toml`` at commit 078c1c1 passes DRC, LVS
and extraction for the phase-weight macro and its 11 primitives. LVS matches
359 devices and 11 ports, and the macro is extracted with capacitance only
(``parasitics = "c"``, see Macro benches). The run records
phase_weight.area_um2 = 17500 against the 20,000 µm² limit of the area
stretch row. The seventh segment of the mirror's level-shift string made the
macro 1.4 µm taller than the 17,308 µm² of commit 6eba406. ``signoff run signoff/phase_weight.toml --only faults``
catches all three faults of the page Macro build command.

The gain-weight macro passes DRC, LVS (102 devices, 8 ports) and extraction
in ``signoff run build/gain_check.toml --only drc,lvs,pex``, a configuration
that lists only the macro cell and is not committed. It is not signed off,
because its specification does not exist yet.

A DC operating point of the phase-weight schematic
(``build/spice/phase_weight.spice``) was run at tt, res_typ and 3.3 V, with
an ideal 10 µA sink on IREF and RTN held at 0 V by a source, from a scratch
ngspice deck (``ngspice -b``) that is not committed. It checks the
connections of the netlist and is not a specification row. The rows of the
specification are decided by the benches on the extracted macro, which are
not written yet.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Code
     - I(RTN) (µA)
     - I(VDD) (µA)
   * - 0
     - 0.000
     - 330.04
   * - 1
     - 5.0006
     - 330.04
   * - 7
     - 35.004
     - 330.04
   * - 8
     - 40.005
     - 330.04
   * - 31
     - 155.02
     - 330.04
   * - 32
     - 160.02
     - 330.04
   * - 63
     - 315.03
     - 330.03
