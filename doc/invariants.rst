Build invariants
================

Every macro build checks the placed design, its layout and its netlist
against six invariants. The checks work on the in-memory layout and on the
netlist text that the netlister returns, so they need no extraction and no
simulator. They live in ``dartile.invariants``.

``run(design, layout, top, netlist_text)`` runs the checks in the order of
the table below and stops at the first failure by raising
``InvariantError``. The exception carries the name of the failed check in its
``check`` attribute, and its message starts with ``invariant <check>:``. The
build must let the exception propagate, so that a failure stops it with that
message. When every check passes, ``run`` returns a small dict of
figures (units, dummies, segments, rings, the worst unary centroid offset
in pitches, and the number of devices and of device kinds).

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Check
     - Holds when
     - Message on failure (examples)
   * - shared_unit_cell
     - every core position of the top cell holds exactly one cell, every one
       is the same cell (one cell index), and that cell is named unit_source
     - ``core positions (0, 3) hold no cell``, ``the core holds 2 different
       cells (unit_source, unit_source_copy), not one shared unit cell``
   * - segment_weights
     - the design's assignment covers every core position and gives each
       segment as many cells as its weight and the spare one cell, and the
       unit_source instances of the top subcircuit, counted by drain net
       (seg<s>, VSS for the spare), give the same counts
     - ``the netlist holds segment 0 5 (weight 4), segment 1 1 (weight 2)``
   * - dummy_ring
     - every position of the ring round the core holds exactly one cell named
       dummy
     - ``ring positions (3, 5) hold no cell``, ``ring positions hold other
       cells than one dummy: (0, 2) unit_source``
   * - guard_ring
     - the design has an ntap ring on VDD and a ptap ring on VSS, in that
       order, the first encloses the grid and the second the first, and each
       passes ``guard_ring.check_ring`` (one closed loop of Activ and of
       Metal1 round its inner box)
     - ``ptap ring (VSS): VSS ring Activ: 0 holes, not one``
   * - centroid
     - the mean of the grid centres of each segment of weight 2 or more
       (every unary segment and the binary ones dealt in pairs) lies within
       one pitch of the core centre in x and in y, one pitch included
     - ``segment 0 centroid lies -1.010 pitch from the core centre in
       x, more than 1``
   * - device_list
     - the devices found under the top cell and under the top subcircuit are
       the same multiset of (model, W, L, ng) for MOS devices and (W, L, b)
       for rppd
     - ``layout and netlist differ in 2 device kinds: sg13_hv_pmos w=4u l=2u
       ng=1 (layout 23, netlist 24); ...``

Grid positions are counted from the bottom-left dummy, which is position
(0, 0), so core position (r, c) is grid position (r + 1, c + 1). Messages
name core positions in shared_unit_cell and grid positions in dummy_ring, and
list at most five entries. The top subcircuit of the netlist must carry the
name of the top cell.

Layout reading
--------------

The placement checks consider only the direct instances of the top cell
whose bounding box is exactly one pitch in each direction. Such an instance
lies at the grid position that contains its box centre, and its box must
coincide with that position within one database unit, or the check reports it
as off the grid. Instance arrays are taken member by member.

The device walk descends from the top cell through every instance and
multiplies by the size of each instance array and by every level of the
hierarchy. It stops at PCell variants of the kit's SG13_dev library and reads
W, L and ng (or b) from their parameters.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - PCell
     - Counted as
     - Note
   * - pmosHV
     - sg13_hv_pmos
     - W is the total width of all fingers, as on the netlist line
   * - nmosHV
     - sg13_hv_nmos
     - as pmosHV
   * - rppd
     - rppd
     - W and L of the body, b the number of bends
   * - ntap1, ptap1
     - not counted
     - LVS treats taps as wires, and the netlister writes none

Any other PCell, a PCell of another library, a library cell whose PCell
cannot be read (a GDS read before the kit's PCell library was loaded) and a
PCell with m other than 1 fail the check. The kit's PCells draw one device
whatever their m parameter says.

Netlist reading
---------------

The reader accepts ``.subckt`` and ``.ends`` lines, instance lines starting
with X inside a subcircuit, comment lines starting with ``*``, continuation
lines starting with ``+`` and a closing ``.end``. Names compare without regard
to case. A device line holds four terminals for sg13_hv_pmos and
sg13_hv_nmos and three for rppd, then the subcircuit name and then only
``key=value`` parameters. W and L must be present, with or without a SPICE
scale suffix, and ng, b and m default to 1, 0 and 1. The reader counts m on
device lines and on subcircuit instances. It does not use
``netlist.devices()``, which reads the rppd lines wrongly.

Every line that does not fit fails the check with its line number, and so do
an empty text, a missing top subcircuit, an instance of a subcircuit that is
not defined, a subcircuit that instantiates itself and an instance whose
node count differs from the ports of its subcircuit.

Device counts of built cells
----------------------------

``python -m dartile.invariants GDS SPICE...`` runs the device walk on one
written cell, with its netlists read as one text in the order given, and
prints the count of each device kind on both sides. It exits with status 1
when a check fails. The counts below come from
``.venv/bin/python -m dartile.build --cells unit_source cascode_mirror decoder
--out build`` with the current sizing, followed by
``.venv/bin/python -m dartile.invariants build/gds/phase_weight_cascode_mirror.gds
build/spice/phase_weight_unit_source.spice build/spice/phase_weight_cascode_mirror.spice``
and ``.venv/bin/python -m dartile.invariants build/gds/phase_weight_decoder.gds
build/spice/phase_weight_decoder.spice``. The netlist column agrees with a count made by
reading each netlist.

.. list-table::
   :header-rows: 1
   :widths: 20 50 15 15

   * - Cell
     - Device
     - Layout
     - Netlist
   * - cascode_mirror
     - sg13_hv_pmos W = 3.76 µm, L = 2 µm, ng = 1 (reference sources)
     - 2
     - 2
   * - cascode_mirror
     - sg13_hv_pmos W = 3.09 µm, L = 0.5 µm, ng = 1 (reference cascodes)
     - 2
     - 2
   * - cascode_mirror
     - sg13_hv_pmos W = 72 µm, L = 8.5 µm, ng = 4 (decoupling)
     - 4
     - 4
   * - cascode_mirror
     - rppd W = 1 µm, L = 26.68 µm, b = 0 (level shift)
     - 7
     - 7
   * - decoder
     - sg13_hv_pmos L = 0.45 µm, W = 0.8, 1.0, 1.6, 2.4 and 3.2 µm
     - 10, 20, 20, 7, 3
     - 10, 20, 20, 7, 3
   * - decoder
     - sg13_hv_nmos L = 0.45 µm, W = 0.8, 1.2, 1.6 and 2.0 µm
     - 30, 7, 3, 20
     - 30, 7, 3, 20

The ntap1 and ptap1 PCells of both cells are left out of the layout column. The mirror netlist needs the phase_weight_unit_source
subcircuit ahead of it, because its reference units are instances of that cell.
