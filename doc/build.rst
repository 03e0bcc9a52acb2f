Macro build command
===================

A DAC macro is built from its cell specification by

.. code-block:: sh

   python -m dartile build SPEC --out DIR [--sizing FILE]

The command loads and checks the specification, sizes the devices into
``DIR/sizing`` unless a sizing report is given with ``--sizing``, and checks
that the sizing was made for the same segment weights. It then tiles, places
and routes the macro, writes the views of the primitives that the macro uses,
netlists the macro and runs the six checks of the page Build invariants. Only
when every check passes are the views of the macro written. The command
prints one line for each primitive and one for the macro, for example

.. code-block:: text

   phase_weight: 136.24 x 128.45 um, 17500 um2, invariants passed (shared_unit_cell, segment_weights, dummy_ring, guard_ring, centroid, device_list)

and exits with status 0.

Outputs
-------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - File
     - Contents
   * - ``DIR/sizing/``
     - the sizing report (``sizing.json``, ``sizing.param``, ``report.txt``,
       the gm/ID tables and the ngspice runs), only when ``--sizing`` is not
       given
   * - ``DIR/gds/<name>_<cell>.gds``, ``DIR/spice/<name>_<cell>.spice``
     - each primitive that the macro uses, as a cell of the macro: unit_source,
       dummy, cascode_mirror, one switch_pair_<w> for each segment weight of
       the spec (16 and 32 included), decoder and rppd_load
   * - ``DIR/gds/<name>.gds``, ``DIR/spice/<name>.spice``
     - the macro, under the name of its specification
   * - ``DIR/lef/<name>.lef``, ``DIR/symbol/<name>.sym``
     - the macro's LEF abstract and xschem symbol (see Macro views)
   * - ``DIR/bench/``
     - the macro's bench includes and copies of the dc, step, mc and
       superposition decks beside them (see Macro benches)

The macro netlist holds every primitive subcircuit once, followed by the top
subcircuit with one instance for each placed cell. Units are named
``XU<row>_<column>`` by core position and dummies ``XD<row>_<column>`` by
grid position, and the switch pairs are ``XSW<segment>``. Every unit is an
instance of its own, so that each draws its own mismatch sample. The ports
are VDD, VSS, IREF, the inputs from the MSB down, OUT and RTN.

Every cell below the top carries the macro's name as a prefix, in the GDS and
the netlist alike. The phase-weight unit is ``phase_weight_unit_source`` and
its decoder ``phase_weight_decoder``, and the kit's PCell variants follow
(``phase_weight_pmosHV$3``), so that macros of different specifications can
be read into one layout and one netlist. The kit's device subcircuits
(sg13_hv_pmos, sg13_hv_nmos and rppd) keep their names.
``tests/test_macro_names.py`` reads the phase-weight and gain-weight GDS
into one layout and fails on a cell name that both hold with different
contents, and runs both netlists in one ngspice deck at tt and 3.3 V, where
each macro must give the output level of a deck of its own.

Every GDS is written without the time fields of its header, so two builds
of the same sources give the same bytes. The primitive views are written
before the invariants run, so a failed build leaves them in ``DIR``. It also leaves in place any macro views that an
earlier build wrote there.

Errors
------

An error of the specification loader, the sizing, the tiler, the router or
the invariants stops the build with one line on standard error, starting
with ``dartile build:``, and exit status 1. A spec that the loader accepts
but the sizing cannot meet is refused with the field whose value it cannot
meet, as the loader names its fields.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Source
     - Example message
   * - specification
     - ``dartile build: resolution: 10 is above the maximum of 9, because a
       unit column of a 10-bit core with 3 unary MSBs holds 11 drain nets,
       and the router has 9 drain slots a column``
   * - specification
     - ``dartile build: file: not valid YAML at line 3, column 4 (expected
       ',' or ']', but got ':')``
   * - sizing, before any sweep
     - ``dartile build: load.resistance: 5 kOhm is above the maximum of
       3.52 kOhm, because OUT at full code reaches 3.67 V at res_wcs with
       full scale 5 % high, and the switch, cascode and source need at least
       0.416 V more, 4.08 V against the 3 V of supply.minimum``
   * - sizing, yield
     - ``dartile build: unit_current: no source candidate reaches a yield of
       0.999 with sigma x 2 (best 0.99230 at W ... um, L ... um), because
       the source's area at a VDSAT of 0.3 V, and so its matching, grows
       with the unit current``
   * - sizing, switch
     - ``dartile build: unit_current: no switch width up to 32 um keeps the
       switch source within 1.909 V at ss with the 320 uA of the heaviest
       segment``
   * - tiler
     - ``dartile build: no switch row position in 40 steps routes the drain
       channel (<router error>)``
   * - router
     - ``dartile build: core column <column> needs <count> drain slots, more
       than the unit cell holds``
   * - invariants
     - ``dartile build: invariant dummy_ring: ring positions (9, 0), (9, 1),
       (9, 2), (9, 3), (9, 4) and 5 more hold no cell``

The loader names the field and the limit, and its messages are listed on the
page Cell specification. Every point of the grid on the page Shapes either
builds or is refused by the loader or the sizing with a field named, so the
tiler and router messages are expected only after a change to a primitive.
The invariant messages name the failed check and are listed on the page
Build invariants.

A sizing report made for other segment weights, a sizing file that cannot
be read or lacks a section (segments, source, cascode, switch, mirror or
load), and a failed ngspice run of the sizing also stop the build with a
``dartile build:`` line and status 1. A missing argument is reported by the
argument parser with status 2.

Make targets
------------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Target
     - Does
   * - ``make``
     - creates the Python environment if needed, checks both specifications,
       sizes the phase-weight configuration into ``build/sizing``, builds
       every primitive cell into ``build`` as a cell of phase-weight
       (``build/gds/phase_weight_<cell>.gds``), and builds both macros as
       ``make macros`` does
   * - ``make macros``
     - builds the phase-weight macro into ``build`` on the shared sizing
       (``--sizing build/sizing/sizing.json``), and the gain-weight macro
       into ``build/gain_weight`` with a sizing of its own
   * - ``make veriloga``
     - characterises the extracted phase-weight macro with the dc and step
       benches at tt, 3.3 V and 27 °C into ``build/veriloga/char``, writes
       the Verilog-A model and compiles it with OpenVAF (see Macro views)
   * - ``make test-views``
     - ``make veriloga``, then runs the model on the dc and step decks and
       compares it with the transistor level
   * - ``make datasheet``
     - writes ``build/datasheet/phase_weight.html`` from the last
       ``signoff run``, the gradient study and the yield report; it starts
       no run of its own
   * - ``make test-datasheet``
     - ``make datasheet``, then compares each figure of the page with the
       report it came from
   * - ``make floorplan``
     - builds the phase-weight macro if it is out of date and draws
       ``build/floorplan.png`` from its GDS
   * - ``make shape-views``
     - builds each shape of ``tests/cases/shapes`` into
       ``build/shapes/<name>`` with a sizing of its own
   * - ``make signoff-shapes``
     - runs ``signoff run signoff/shape.toml -D shape=<name>`` for each shape
       of the list up to 7 bits, and fails when any of them is not signed off
   * - ``make antenna``
     - runs the kit's antenna deck on every cell and the macro of
       phase-weight, the gain-weight macro and each shape macro of the list,
       two at a time (see Sign-off checks of the project)
   * - ``make shapes``
     - walks the grid of the page Shapes, three points at a time, and writes
       ``build/shapes/table.txt``; CI does not run it
   * - ``make check``
     - runs the unit tests that need no built file, ``make``, the tests of
       the built views, the gradient study with the model's tests beside it
       (``make -j2 test-gradient test-views``), the whole ``signoff run
       signoff/phase_weight.toml``, ``make test-datasheet``, the shapes of
       the list (``make signoff-shapes``) and ``make antenna``, printing the
       time of each stage, then prints ``signoff/pending``

Faults
------

Each fault of the sign-off configuration plants a bug in a copy of the
project, either by a patch in ``tests/faults/`` or by a script there that
alters the built views. The first lines of each patch or script say that it
is a deliberate test bug. The sign-off tool runs the build command in the
copy, and the fault is caught when the build fails with the expected text or
when the named check fails on what it built.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Fault
     - Planted bug
     - Caught by
   * - missing_dummy_row
     - the tiler leaves out the top row of the dummy ring
     - the build, which stops on the dummy_ring invariant
       (``invariant dummy_ring: ring positions (9, 0), (9, 1), (9, 2),
       (9, 3), (9, 4) and 5 more hold no cell``)
   * - guard_ring_gap
     - the ptap ring is drawn with a 1 µm gap in its bottom side, in Activ
       and Metal1
     - the build, which stops on the guard_ring invariant (``invariant
       guard_ring: ptap ring (VSS): VSS ring Activ: 0 holes, not one``)
   * - dropped_cascode_strap
     - the router leaves out the VCAS strap of core row 3
     - LVS of the macro (``149 nets in the layout, 148 in the schematic; in
       the layout, port IREF lacks 8 sg13_hv_pmos gate``)
   * - half_width_unit
     - ``tests/faults/half_width_unit.py``, run on the built views, redraws
       the first unit of segment 3 in netlist order (XU0_5) as the cell
       phase_weight_unit_source_half, with the source W halved and rounded down to the
       10 nm grid (1.88 µm in place of 3.76 µm), in both the GDS and the
       SPICE netlist of the macro
     - the project row dnl_ss_typ, at the 31 to 32 carry
   * - row_major_gradient
     - the tiler deals the segments in core order, so that segment k fills
       row k of the core
     - the project row gradient_inl (2.312 LSB against 0.5 LSB, see
       Threshold gradient study)

The dropped strap passes every invariant, because the eight cascode gates of
that row are still joined to each other by the straps inside the cells. Only
their link to the VCAS spine, and so to IREF, is missing.
With the half-width unit planted, ``signoff sim signoff/phase_weight.toml
dc --corner ss_typ --at vdd=3.3`` on a copy of the project gave dnl_lsb =
0.483 LSB against the limit of 0.3 LSB, where the clean macro gives 0.0003 LSB
(see Macro benches). In ``signoff run`` the faults check simulates the
project row dnl_ss_typ, that one point of the locked dnl row, on the copy.

The half-width unit is planted after the build, because the shared_unit_cell
invariant would stop the build first. The script finds the unit in the
layout by its core position, replaces only that instance of the top cell,
and adds the new subcircuit ahead of the top subcircuit of the netlist. The
cell is drawn by the unit source primitive with the device row height of the
full unit, so it keeps the outline, the ntap strip and the VDD rail of
unit_source and only the source device is shorter. Because the schematic
carries the same device, the macro still passes DRC, LVS and extraction, and
only the DC transfer shows the fault. After the script had run on the built
views, ``signoff run signoff/phase_weight.toml --only drc,lvs,pex`` passed,
with 358 devices matched in LVS of the macro, and the extracted netlist held
one sg13_hv_pmos of W = 1.88 µm and L = 2 µm, the source of XU0_5, beside 101
of W = 3.76 µm. With segment 3 at 7.5 units in place of 8, the step from
code 31 to code 32 is 0.5 units and the LSB of the endpoint fit is 62.5 / 63
units, so a hand estimate gives a DNL of about −0.50 LSB there against the
0.3 LSB limit, close to the 0.483 LSB that the dc bench read.

The row-major fault needs no build. The gradient study takes its placement
from ``tiler.deal`` at run time, so the patched copy runs the study on the
signed-off netlist with the row-major shifts, while a build of the copy
would stop on the centroid invariant.

The script stops with a message and exit status 1 when a view or the sizing
is missing, when the built unit devices differ from the sizing, when no unit
is on seg3, when no single phase_weight_unit_source instance lies at the
unit's core position in the GDS, or when the views already hold
phase_weight_unit_source_half.
The kit's PCell library writes and deletes one fixed file in the temp folder
while it is imported, so two processes that import it at the same moment
collide. Sign-off runs the fault builds side by side, and in a first run the
clean build of the other faults failed on that file while the script was
importing the library. The script therefore imports it through a temp folder
of its own.
