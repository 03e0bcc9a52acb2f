Macro views
===========

A user of a macro receives, beside its GDS and SPICE netlist, a LEF abstract
to place it, an xschem symbol to draw it into a schematic, a behavioural
Verilog-A model for system simulation and a datasheet of its measured
figures. Every view is written by ``make`` into ``build/`` and none is
committed. The LEF and the symbol come with every macro build, the model
needs three characterisation runs on the extracted macro, and the datasheet
needs the sign-off report.

.. list-table::
   :header-rows: 1
   :widths: 16 30 24 30

   * - View
     - File
     - Written by
     - Checked by
   * - GDS
     - ``build/gds/<name>.gds``
     - the tiler, with klayout.db
     - ``signoff run``: drc, lvs, pex
   * - SPICE netlist
     - ``build/spice/<name>.spice``
     - the netlister
     - ``signoff run``: lvs, and the build invariants
   * - LEF
     - ``build/lef/<name>.lef``
     - ``dartile/views/lef.py``, in ``dartile build``
     - ``signoff run``: lef, through the ``lef`` key of the macro's
       ``[[cell]]``
   * - xschem symbol
     - ``build/symbol/<name>.sym``
     - ``dartile/views/symbol.py``, in ``dartile build``
     - ``tests/test_symbol.py``, which netlists a testbench with xschem
   * - Verilog-A model
     - ``build/veriloga/phase_weight.va`` and ``.osdi``
     - ``dartile/views/veriloga.py``, ``make veriloga``
     - OpenVAF compiles it, and ``make test-views`` compares it with the
       transistor level
   * - datasheet
     - ``build/datasheet/phase_weight.html``
     - ``dartile/views/datasheet.py``, ``make datasheet``
     - ``make test-datasheet``, figure by figure against the report

Two builds from the same sources give the same bytes in every file that
``dartile build`` writes. KLayout writes the time of writing into the GDS
header unless ``gds2_write_timestamps`` is off, which ``dartile.build.write_gds``
sets for every cell and macro. ``tests/test_reproducible.py`` builds the
phase-weight macro twice into two folders, with different Python hash seeds,
and compares the GDS, LEF, netlist, symbol and bench files byte for byte.

LEF abstract
------------

The abstract is a LEF 5.8 MACRO of CLASS BLOCK with the macro's bounding box
as its SIZE. The layout keeps its own coordinates, so ORIGIN moves the
bounding box's lower-left corner to the placement point (46.57 µm and
37.67 µm for phase-weight), and FOREIGN names the GDS cell at 0 0. SYMMETRY
X Y allows both mirrors, which move the whole common-centroid array together
and keep every gate in its direction, and leaves out R90.

Each port is a PIN with the pin boxes that the router draws in the top cell
on ``Metal2.pin`` or ``Metal3.pin``, named by the label inside each box. The
supplies are USE POWER and GROUND, the code inputs INPUT SIGNAL, IREF and
RTN INOUT ANALOG and OUT OUTPUT ANALOG. Every other piece of metal, per
layer the merged metal less the pin boxes, is cut into rectangles under OBS.
The writer stops with an error for a port without a pin box, a pin box whose
label is no port or carries two nets, a pin box without a label and a pin box
that does not sit on its metal.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure, phase-weight
     - Value
   * - size
     - 136.24 µm by 128.45 µm
   * - pins
     - 11, three on Metal2 and eight on Metal3
   * - OBS rectangles
     - Metal1 1568, Metal2 315, Metal3 282, Metal4 50
   * - file
     - 94008 bytes

The counts are those of the build of commit 26b7e4b.
On that build ``signoff run signoff/phase_weight.toml --only lef`` passed its
three items: the size, 11 pins each on its own net's metal, and no metal
outside a PIN or OBS. A copy of the LEF with the Metal1 obstructions removed
and the VDD pin moved failed both items in the same run. The gain-weight LEF
has 637 rectangles.

xschem symbol
-------------

The symbol is an xschem ``type=subcircuit`` symbol with the format
``@name @pinlist @symname``. VDD, VSS and IREF and then the code inputs from
the MSB down are placed on the left, and OUT and RTN on the right, on xschem's
10-unit grid. The pin boxes are written in the subcircuit's port order and
each carries ``sim_pinnumber`` in that order, so that ``@pinlist`` follows
the subcircuit wherever a pin is drawn. The directions are ``in`` for the
code inputs, ``out`` for OUT and ``inout`` for the rest.

The test netlists ``tests/cases/symbol/tb_phase_weight.sch`` (and its 3-bit
gain-weight counterpart) with xschem 3.4.7 in batch mode

.. code-block:: sh

   HOME=<tmp>/home xschem -n -s -q -x -r --rcfile <tmp>/xschemrc \
       --tcl 'set undo_type memory' -o <tmp>/netlist --netlist_filename tb.spice tb_phase_weight.sch

with the symbol just written first in the library path, and checks that the
netlist holds exactly one instance of the macro with the testbench's nets in
the subcircuit's port order, and one ``.subckt`` line of the macro whose
ports are the subcircuit's. Four planted symbols, each a deliberate test bug
in ``tests/faults``, must fail that check: a missing D0 pin, RTN renamed,
the pin numbers of D1 and D0 swapped, and a writer that emits its pins in
alphabetical order. A HOME without ``.xschem`` makes some xschem runs exit
with no netlist, so the test creates it.

Because the symbol has no schematic, xschem writes an empty
``.subckt <name> ... .ends`` of the macro at the end of every netlist. The
testbench must include the macro's netlist (``build/spice/<name>.spice`` or
an extracted one) ahead of it, because ngspice keeps the first definition of
a subcircuit.

Verilog-A model
---------------

``phase_weight.va`` is a module with the macro's 11 ports in subcircuit
order. Each code bit is compared with V(VDD, VSS)/2 through a tanh of 30 mV
width. The thermometer lines of D5 to D3 and the lines of D2 to D0 each pass
a first-order lag with a time constant of the decoder delay over ln 2 and are
compared again at half level, which delays each line by the decoder delay.
OpenVAF compiles ``transition()`` and ``absdelay()`` but the compiled model
ignores their delays, so the lag stands in for them. Each segment's current
flows from VDD into OUT when its line is on and from VDD to VSS when it is
off, so the supply draws every unit at every code. The 5 kΩ load lies
between OUT and RTN, and OUT carries the extracted wiring capacitance. IREF
is a diode-connected input with a smooth knee, and the unit current and the
bias current scale with the current drawn from IREF against its nominal
10 µA.

.. list-table::
   :header-rows: 1
   :widths: 24 18 58

   * - Parameter
     - Default
     - Source
   * - unit_current
     - 5 µA
     - the specification
   * - reference_current
     - 10 µA
     - the specification
   * - load_resistance
     - 5 kΩ
     - the specification
   * - wiring_capacitance
     - 0.184387 pF
     - c_wiring_pf of the step run
   * - decoder_delay
     - 0.292954 ns
     - decoder_delay_ns of the step run
   * - bias_current
     - 5.02577 µA
     - supply current at code 0 of the dc run less IREF and the 63 units
   * - reference_drop
     - 1.56484 V
     - VDD − V(IREF) at code 0 of the dc run
   * - reference_resistance
     - 70.33 kΩ
     - slope of V(IREF) between the dc runs at 10 µA and 10.4 µA of IREF

The characterisation runs are the project's dc and step benches on the
extracted macro at tt, 3.3 V and 27 °C, and the dc bench again at 10.4 µA of
IREF, each through ``signoff sim`` into ``build/veriloga/char``. At 11 µA
the full-scale row fails, and ``signoff sim`` exits 1 on a failed row, so
the second point is 4 % above nominal. The generator writes each parameter
with a comment that names its figure and run, and OpenVAF compiles the file
into ``phase_weight.osdi``. A failed compile stops ``make veriloga``.

``make test-views`` runs the same dc and step decks on the model. The deck's
``.nodeset`` of ``xdut.vg``, a node that the model lacks, is dropped from the
model's copy, and the step deck's gate line probe is left empty, so the
model's decoder delay is read from its internal line in a short run of its
own. The comparison at tt and 3.3 V holds the model to the transistor level:

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - Transistor level
     - Model
     - Difference
     - Bound
   * - transfer, largest difference over the 64 codes
     -
     -
     - 0.0037 LSB (code 54)
     - 0.05 LSB
   * - full scale
     - 315.015 µA
     - 315.000 µA
     - −0.005 %
     - 0.5 %
   * - rising settle time
     - 28.35 ns
     - 28.67 ns
     - +1.1 %
     - 20 %
   * - falling settle time
     - 25.24 ns
     - 28.74 ns
     - +13.8 %
     - none
   * - supply current at full scale
     - 330.016 µA
     - 330.026 µA
     - +0.003 %
     - 0.5 %

The figures are those of ``python -m dartile.views.veriloga check`` on the
runs of ``make test-views`` on the build of commit 26b7e4b. The supply
bound of 0.5 % is a third of the bias current's share of the supply current,
so a model without its bias fails. The model's rising
settle time is also held within 3 % of ln(126) · 5 kΩ · (1 pF + the wiring
capacitance) plus the decoder delay, 28.93 ns, and its decoder delay within
2 % of its parameter. Two planted models, each a deliberate test bug in
``tests/faults``, must fail the comparison: one that ignores D0 (1.00 LSB
off at code 53) and one that swaps D4 and D3 (8.00 LSB off at code 54).

The model leaves out the glitch at the carries, the bias tail that the hold
error row measures, the skew between decoder lines, the output compliance
(OUT is an ideal current source at any voltage) and every dependence on
corner, temperature and mismatch. Its falling settle time is 14 % slower than
the transistor level's, because the model settles the same way in both
directions, and no bound is set on it.

Datasheet
---------

``make datasheet`` writes one HTML file with its plots as inline SVG from
matplotlib, so that it can be handed over as it is. It reads the sign-off
report (``report.json`` and ``spec/values.csv`` of ``build/signoff/phase_weight``
with the run folders under it), the configuration and its locked limits,
the gradient study in ``build/gradient`` and the yield report in
``build/yield``. It contains the ports table, the circuit in a paragraph, the
specification table (limit, worst value, the point where it occurred and its
range), the stretch rows and the temperature rows in tables of their own,
and these plots:

* DNL and INL over the 64 codes at the point of the dnl row's worst value
  and at tt and 3.3 V, computed from each run's ``dc_tran.txt`` with
  ``dartile.measure``;
* full scale over the 15 corners at 3.0 V and 3.3 V;
* the full-scale step at tt and 3.3 V and at the settling row's worst point;
* the histogram of dnl_31_32 over the sign-off run's 40 samples, and over
  the 500 samples of ``make yield`` where it has run.

The page names the run that made its figures: the configuration, its verdict
and the report's version, the git commit and whether the tree was clean when
the datasheet was written, and whether the input digests that
``report.json`` records still match. The report records no commit of its
own. A verdict other than SIGNOFF PASS is printed at the top of the page in
plain words. Where the gradient study or ``make yield`` has not run, the page
says so with the folder it looked in, in place of its figures.

Each figure cell carries ``data-figure`` and ``data-value`` attributes.
Before writing, the generator holds every row's value to the report's item
text to seven digits, the limits to the configuration, the worst value to
``values.csv`` at the point the report names, the DNL and INL it computes to
``values.csv``, the settle time of each plotted step to its run's printed
figure, the mc sigma and yield to their rows and the 500-sample file to the
yield report. A missing or unreadable report, a missing row and a garbled
value stop it with the file and the row named and exit status 1.
``make test-datasheet`` reads the written page back and compares each
figure with the report it came from.

The datasheet leaves out the LEF, symbol and model, which are files of their
own, and figures that no run measures (noise, output compliance beyond the
headroom rows, power-up). The ports table gives OUT at the nominal load, not
at the resistor corners.
