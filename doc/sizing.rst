Unit sizing
===========

Every unit of the DAC is a cascoded pair of sg13_hv_pmos devices, a source
device and a cascode device, in an N-well tied to VDD. Each segment steers its
current to OUT or to VSS through one sg13_hv_pmos switch pair. The sizing
script takes the widths and lengths of these devices, the cascode bias and the
headroom budget from ngspice sweeps of the kit models, and writes them for the
cell generators and the testbenches. ``make`` runs it as

.. code-block:: sh

   python -m dartile.sizing specs/phase_weight.yaml --out build/sizing

and a whole run takes about 10 s with two ngspice processes at once.

Method
------

gm/ID tables
~~~~~~~~~~~~

The source and bulk of a 4 µm wide device are held at the supply, \|VDS\| is
0.5 V and VSG is swept from 0 to 3.3 V in 10 mV steps, at tt and at ss
(``mos_tt`` and ``mos_ss`` of the kit's MOS corner library). The lengths are
0.4, 0.5, 1, 2, 3 and 4 µm. ID/W, gm/ID and VDSAT are read from the PSP
operating-point values ``ids``, ``gm`` and ``vdss``. Operating points at
5 µA are taken from sweeps of the actual device sizes in 2 mV steps, with the
current interpolated on a log scale. Every deck sets ``reltol=1e-5`` and runs
in a folder of its own with one thread, and at most two ngspice processes run
at once.

Mismatch
~~~~~~~~

The coefficients are read from the kit's hv MOS mismatch parameters. The kit
draws, for every instance, a threshold shift with a sigma of
A\ :sub:`VT` / √(W L) and a mobility factor with a sigma of
A\ :sub:`β` / √(W L), W and L in µm. It also draws W and L with an absolute
sigma of 3 nm each, which adds less than 0.2 % at the chosen source size and
is left out of the formula below.

=================== ============================== ==========
Coefficient         Kit parameter                  Value
=================== ============================== ==========
A\ :sub:`VT`        ``sg13g2_hv_pmos_delvto_mm``   4.5 mV µm
A\ :sub:`β`         ``sg13g2_hv_pmos_factuo_mm``   0.4 % µm
σ(W), σ(L)          ``sg13g2_hv_pmos_dw_mm``,      3 nm
                    ``sg13g2_hv_pmos_dl_mm``
=================== ============================== ==========

The relative sigma of one unit current is

   σ(Iu)/Iu = √((gm/ID · A\ :sub:`VT`)² + A\ :sub:`β`\ ²) / √(W L)

with gm/ID of the source device at 5 µA and tt. A missing file, a ``.param``
line that cannot be read and a missing pmos coefficient each stop the run
with an error.

Yield Monte Carlo
~~~~~~~~~~~~~~~~~

The segmented transfer is simulated in numpy for 20000 dies with seed 1. Every
one of the 63 units and each of the two reference units of the mirror gets its
own normal sample. The mirror gain is set by the mean of the two reference
units, so full scale moves with a sigma of about
σ(Iu)/Iu · √(1/2 + 1/63). A die is good only when it meets all four
conditions below, and each fraction is also reported on its own.

=================== ==================================================
Condition           Limit
=================== ==================================================
monotonic           every step from code k to k + 1 is positive
DNL                 \|DNL\| <= 0.5 LSB at every code
INL                 \|INL\| <= 0.5 LSB at every code, endpoint fit
full scale          299.25 µA to 330.75 µA (315 µA ±5 %)
=================== ==================================================

The yield target is 99.9 % of dies.

The same draw gives the signed DNL at one carry of every die
(``carry_dnl``), from which the tests of the mc_spread row take the spread of
dnl_31_32 over 40 arrays.

Selection rule
~~~~~~~~~~~~~~

The source device is kept in strong inversion, so that its matching is set
by the headroom given to it rather than by its area. At each swept length its
width is set so that VDSAT is 0.30 V at ss and 5 µA. Of these candidates, the
one with the smallest gate area whose yield reaches the target with
σ(Iu)/Iu doubled is chosen. The factor of two is kept as margin for
gradients and model error.

The cascode device is a single finger with L = 0.5 µm, one step above the
minimum for output resistance, and the width that gives VDSAT 0.20 V at ss and
5 µA with its source at the bias point of the source device below VDD (see
Bias) and its bulk at VDD, rounded up. The cascode is kept narrow because
every full-scale step couples through its drain overlap into VCAS, and the
decoupled bias lines recover only slowly (design review row R18). The choice
and its figures are in the cascode mirror page.

The switch is sized on the highest voltage that its source reaches over the
codes, because that voltage, not the drop alone, is what the source and
cascode devices must stand above. A conducting switch has its gate at 0 V and
its well at 3.0 V, and carries the current of its segment at ss while OUT is
swept from 0 V to the worst-case OUT at full code. At high OUT the switch is
in triode and its source sits a small drop above OUT. Below its threshold OUT
leaves the switch in saturation, and the source sits one VSG above 0 V
whatever OUT is. The unary switch, with L = 0.4 µm, takes the smallest width
on the 10 nm grid whose highest source voltage is within 0.09 V of the larger
of OUT at full code and the saturated source voltage of a 16 µm switch. The
0.09 V target keeps 10 mV of the 0.10 V budget line for the drawn device and
the other slow corners. The binary switches take 4/8, 2/8 and 1/8 of that
width, rounded up. Every width and length is on the 10 nm grid, with
W >= 0.3 µm and L >= 0.4 µm.

Headroom
~~~~~~~~

The budget is summed at ss from the top of the output swing to VDD. OUT at
code 63 is full scale 5 % high into the load at res_wcs, 330.75 µA times
5 kΩ · 286/260, where the two sheet resistances of rppd are read from the
kit's resistor corner library. The switch line is the highest switch source
voltage over the codes less that OUT. Before any sweep, the run stops with a
message that starts with load.resistance and gives the largest load that
fits when OUT at full code leaves less than
0.416 V below the minimum supply (0.10 V for the switch, 0.10 V of margin on
each device, the 0.05 V bias allowance and the 0.066 V temperature
allowance). A phase-weight spec with a 12 kΩ load
stops there, with OUT at 4.37 V against 3.0 V, and so does a 7-bit shape at
5 µA into 5 kΩ, with OUT at 3.67 V and a largest load of 3.52 kΩ. Otherwise
the margin at 3.0 V must be zero or more, or the run stops with an error
that names load.resistance. Where no source size reaches the yield target,
or no switch up to 32 µm wide keeps its source within its target at the
heaviest segment's current, the run stops with an error that names
unit_current. The sweeps end on their step, so a supply or an OUT off the
10 mV grid is swept to the next step past it. The margin at 2.7 V is reported for the stretch
row whatever its sign. The 2.7 V row reuses the figures of the 3.0 V row,
which is conservative for the switch because its drop falls as the well
potential falls.

Bias
~~~~

The cascode gate sits ``vcas_drop`` below VDD, the source VDSAT at ss plus
0.216 V plus the VSG of the cascode at 5 µA and ss, with its source at that
potential below VDD, its bulk at VDD and its drain at the worst-case OUT plus
the switch drop. The budget asks for VDSAT plus 0.10 V on the source. A
further 0.05 V is a bias allowance, because VDSAT is read at \|VDS\| = 0.5 V
and falls slightly at the operating point. The last 0.066 V is a temperature
allowance. The source margin falls by about 0.3 mV/K, from 0.1225 V at 27 °C
to 0.092 V at 125 °C at ss_bcs and 3.0 V (design review row R25), while the
cascode kept at least 0.337 V, so VCAS moves down by one more segment of the
level-shift string. Both allowances appear as lines of the headroom table.

The cascode mirror makes this bias itself. Its level-shift resistor between
VG and VCAS carries the 10 µA reference current, so its value is
``vcas_drop`` less the VSG of the source device at ss, divided by 10 µA.

Outputs
-------

=================== ==========================================================
File                Contents
=================== ==========================================================
``gmid_tt.csv``     gm/ID table at tt, one row per length and VSG
``gmid_ss.csv``     the same at ss
``sizing.json``     sizes (``w_um`` is the total width of all fingers),
                    σ(Iu)/Iu, bias, VDSAT, switch drop, headroom margins and
                    yield fractions
``sizing.param``    ngspice ``.param`` lines for testbenches: ``source_w``,
                    ``source_l``, ``source_ng``, ``cascode_w``, ``cascode_l``,
                    ``cascode_ng``, ``switch_l`` and ``switch_w8`` to
                    ``switch_w1`` (in metres), ``vcas_drop``,
                    ``vout_full_scale`` and ``vout_worst`` (in volts),
                    ``iref``, ``unit_i``, ``load_r`` and ``vdd_min``
``report.txt``      every figure below as plain text tables, marked as
                    simulated or computed
``runs/``           one folder per ngspice run with its deck and log
=================== ==========================================================

Results
-------

The figures below are from ``python -m dartile.sizing
specs/phase_weight.yaml --out build/sizing`` with ngspice 45 and the
ihp-sg13g2 kit.

=================== ======== ======== ==== ===================================
Device              W (µm)   L (µm)   ng   Operating point at 5 µA
=================== ======== ======== ==== ===================================
source              3.76     2.00     1    VDSAT 0.296 V (tt), 0.300 V (ss),
                                           gm/ID 4.48 /V (tt), 4.37 /V (ss)
cascode             3.09     0.50     1    VDSAT 0.197 V (tt), 0.199 V (ss),
                                           gm/ID 8.05 /V (tt), 7.86 /V (ss)
unary switch        6.12     0.40     1    drop 0.090 V at 40 µA
binary switch 4     3.06     0.40     1    drop 0.087 V at 20 µA
binary switch 2     1.53     0.40     1    drop 0.084 V at 10 µA
binary switch 1     0.77     0.40     1    drop 0.082 V at 5 µA
=================== ======== ======== ==== ===================================

Of the source candidates, 1.80 µm by 1 µm (σ 1.55 %) reaches only 97.4 % with
the doubled sigma, so 3.76 µm by 2 µm is the smallest that meets the target.

=============================== ======================= ======================
Figure                          Value                   From
=============================== ======================= ======================
σ(Iu)/Iu                        0.750 %                 formula, gm/ID at tt
σ(Iu)/Iu, 200 units             0.699 %                 ngspice, tt with
                                                        mismatch
yield at σ and at 2σ            1.0000 for every        numpy Monte Carlo
                                condition
VSG of the source               1.080 V (tt),           ngspice
                                1.141 V (ss)
``vcas_drop``                   1.626 V                 ngspice ss
``vout_worst``                  1.909 V                 computed
mirror level shift              48.5 kΩ                 computed
=============================== ======================= ======================

================================= ======== ====================
Headroom line                     V        From
================================= ======== ====================
OUT at code 63                    1.819    computed
switch source above OUT           0.090    ngspice ss
cascode VDSAT + 0.10 V            0.299    ngspice ss
source VDSAT + 0.10 V             0.400    ngspice ss
bias allowance on the source      0.050    VCAS design point
temperature allowance             0.066    one string segment
total                             2.724
margin at 3.0 V                   0.276
margin at 2.7 V (stretch)         −0.024
================================= ======== ====================

Verification
------------

The formula for σ(Iu)/Iu is checked against an ngspice Monte Carlo of one unit
at the chosen sizes, at tt with the kit's mismatch library. The 200 units are
independent instances in four runs with fixed seeds, with the source gate at
the tt VSG, the cascode gate at ``vcas_drop`` below 3.3 V and the drain at
``vout_worst``. The spread must be within 15 % of the formula, and every
sample must differ from every other, so that a run without mismatch stops
the sizing.

Every sweep must start and end within half a step of its set values, so
that a sweep that ngspice stops early is refused rather than read as a
shorter curve. The switch width search moves its 21-width window at most
10 times before it stops with an error.

The switch rule is tested on two more loads. With 2 kΩ, OUT at full code is
0.73 V, the switch stays in saturation, its source rises 0.80 V above OUT and
the budget still closes with 0.72 V to spare at 3.0 V. With 12 kΩ the run
stops on the headroom message above. Both specs are test cases of the sizing.
