Threshold gradient study
========================

The common-centroid tiling places every segment of weight 2 or more in
point-symmetric pairs about the array centre, so a linear gradient of the
threshold voltage cancels within each pair. The study shows this on the
extracted phase-weight macro. It maps the stated gradient

   ΔVT = 0.75 mV/µm · x + 1.0 mV/µm · y

onto every unit source from its placed centre, with x and y in µm from the
array centre (1.25 mV/µm at 53° to the x axis), simulates the DC transfer
at tt and 3.3 V and computes INL and DNL as the dc bench does. The gradient
is far steeper than any on a die, so that a tiling in which segment k fills
row k misses the INL row by a wide margin at the built pitch. The review
row R5 sets it.

Method
------

Placement
~~~~~~~~~

The placement comes from the tiler's dealing (``tiler.deal``) and the
outline of the unit cell that the sizing draws, not from the finished
build, so that the centroid invariant cannot stop a row-major tiling before
the study sees it. Core cell (r, c) of an R by C core is centred at
((c + 0.5 − C/2) · p\ :sub:`x`, (r + 0.5 − R/2) · p\ :sub:`y`). The
phase-weight pitch is 6.26 µm by 8.46 µm, so the units lie within ±21.9 µm
in x and ±29.6 µm in y, and the threshold shifts within ±46.0 mV. The
placement is written to ``placement.json`` in the run folder, and
``--placement FILE`` reads another one. A placement is refused when a core
cell is missing, placed twice or outside the core, an owner is unknown, a
segment's cell count differs from its weight, there is not exactly one
spare, a number does not parse, or a centre is off the pitch by more than
1 pm.

Study netlist
~~~~~~~~~~~~~

The study works on a copy of the extracted netlist that signoff hands to
the bench, so every wiring capacitance of the signed-off macro stays in.
Each unit's source device is the sg13_hv_pmos with its gate on VG, one end
on VDD and the other on a node that a cascode (gate on IREF) joins to a
segment drain ``segN`` or, for the spare, to VSS. Source devices whose
cascode drains elsewhere (the reference pair of the mirror) and the
decoupling devices are left as drawn. A shift of the reference pair would
only scale the LSB, which INL and DNL divide out.

The gate of every unit's source device is moved off VG by a DC source of
its threshold shift, with the gate above VG. A PMOS whose \|VT\| grows by
ΔVT carries the current of one whose VSG is ΔVT lower, so a positive shift
lowers the unit current. The shifts of one segment are given to that
segment's source devices in netlist order, because the units of a segment
sit in parallel between VG, VDD and the segment's cascode drain, and which
unit carries which shift leaves the segment current the same. The
signed-off netlist and layout are never changed.

Simulation
~~~~~~~~~~

The run uses the dc bench's deck (``benches/dc.sp``) on one ngspice thread
with an include of the study's own: the signoff header of the corner, the
study netlist, and the codes 0 to 63 held 1 µs each, followed by full scale
held once more. Over that last hold a common source steps every unit's gate
by a further 2 mV, and the drop of full scale gives the current-weighted
gm/ID of the source devices in the macro,

   gm/ID = (I\ :sub:`63` − I\ :sub:`63,shifted`) / (I\ :sub:`63` · 2 mV).

I\ :sub:`63` is read at the end of its first hold, the last point before
the step. ngspice warns of singular matrices while its gmin stepping finds
the first operating point, and the study passes such a warning over only
when the log reports the stepping completed after it. The run's currents
are then held to the dc bench's physical bounds.

Analytic model and prediction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model gives every unit 1 − gm/ID · ΔVT of the unit current, from the
same placement and the simulated gm/ID, adds the units of each segment and
builds the transfer through the decoder's segment order. Its INL and DNL
follow the definitions of the simulated ones.

A row-major tiling gives about C · R · gm/ID · g\ :sub:`y` · p\ :sub:`y` of
INL at midscale, 64 · gm/ID · 1.0 mV/µm · 8.46 µm for phase-weight. The study
prints this prediction for the built pitch and the simulated gm/ID and
exits with an error when it is below 1.0 LSB, because the proof would then
show nothing.

Commands and rows
-----------------

.. code-block:: sh

   make gradient        # signoff sim signoff/phase_weight.toml gradient --out build/gradient
   make test-gradient   # make gradient, then the tests marked gradient

In sign-off the study is the ``command`` bench ``gradient`` of
``signoff/phase_weight.toml``
(``python -m dartile.study.gradient specs/phase_weight.yaml``), and it
prints:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - gradient_inl_lsb, gradient_dnl_lsb
     - largest \|INL\| (endpoint fit) and \|DNL\| of the simulated transfer
   * - gradient_ifs_ua
     - full scale under the gradient
   * - gm_id_per_v
     - gm/ID of the source devices from the common 2 mV shift
   * - model_inl_lsb, model_dnl_lsb
     - the same figures from the analytic model
   * - row_major_inl_lsb
     - the row-major prediction, at least 1.0 LSB or the run fails

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 54

   * - Row
     - Limit
     - Point
     - Reason
   * - gradient_inl
     - ≤ 0.5 LSB
     - tt, 3.3 V
     - the gradient is a stated study condition, not a process corner
   * - gradient_dnl
     - ≤ 0.3 LSB
     - tt, 3.3 V
     - the same

The fault ``row_major_gradient`` (``tests/faults/row_major_gradient.patch``)
patches ``tiler.deal`` in a copy of the project to deal the segments in
core order, so that segment k fills row k and bits 2, 1 and 0 and the spare
share the top row. The study in that copy runs to the end and must fail
gradient_inl.

Results
-------

Both tilings on the extracted phase-weight macro at tt and 3.3 V, at
commit 7fba8a5. The common-centroid figures are those of ``make gradient``.
The row-major ones come from ``python -m dartile.study.gradient`` with
``--placement`` given the row-major placement that ``tests/test_gradient.py``
builds, and with the netlist and header of that run. In the clean-clone CI
run of commit 65c6339 the gradient rows read the same 0.041 LSB and
0.042 LSB, and the row_major_gradient fault was caught at 2.312 LSB.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Tiling
     - INL, simulated
     - INL, model
     - DNL, simulated
     - DNL, model
   * - common centroid
     - 0.041 LSB
     - 0.029 LSB
     - 0.042 LSB
     - 0.030 LSB
   * - row-major
     - 2.312 LSB
     - 2.284 LSB
     - 1.910 LSB
     - 1.882 LSB

The simulated gm/ID was 4.427 V⁻¹ (4.422 V⁻¹ under the row-major
placement), against 4.484 V⁻¹ in the sizing table at tt, and the row-major
prediction 2.397 LSB. Full scale read 315.97 µA. In the common-centroid
tiling every segment of weight 2 or more sums to a zero shift, and what is
left comes from bit 0 and the spare in the two centre cells (∓6.58 mV) and
from the square-law term, which the linear model leaves out.

Tests
-----

``tests/test_gradient.py`` checks the dealing against the tiler and, on the
built views, every placed centre against the built macro. It refuses each
kind of garbled placement and netlist, gives the same shifts and figures
for a placement in either order, and compares the model with a
hand-calculated 2-bit transfer and the row-major model with 64 · gm/ID ·
g\ :sub:`y` · p\ :sub:`y` within 8 %. A prediction of 1.0 and 1.001 LSB
passes the floor, 0.999 LSB fails. gm/ID is read back from a hand-made run
to 1e-6, and a run without a point at the shift edge fails. The tests
marked ``gradient`` need ``make gradient``: the common-centroid figures
within 0.05 LSB of the model, gm/ID within 10 % of the sizing table, and a
row-major run within 10 % of the model and of the prediction, above the
0.5 LSB limit.
