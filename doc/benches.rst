Macro benches
=============

Three ngspice decks measure the specification rows on an extracted macro,
and a fourth checks once that the Monte Carlo bench may build its transfer
by superposition. Each deck feeds the macro from ``{vdd}``, ties RTN to VSS
through a 0 V source (``vrtn``, whose current is the output current), loads
OUT with 1 pF and sinks twice the unit current from IREF. The code inputs
are ideal CMOS drivers. Every deck writes its waveforms with wrdata, and
``python -m dartile.measure BENCH`` computes the figures from them as the
bench's ``post`` script (see Output measures). signoff supplies the models
of each corner, the seed of each mismatch sample and the extracted netlist.
The stimuli below are those of phase-weight. Other macros step through the
same sequence for their own resolution and major carries.

.. list-table::
   :header-rows: 1
   :widths: 14 40 26 20

   * - Bench
     - Stimulus
     - Prints
     - Runs
   * - dc (``benches/dc.sp``)
     - codes 0 to 63 counted up, each held 1 µs
     - dnl_lsb, inl_lsb, ifs_ua, idd_ua, fine_up, monotonic, dnl_7_8,
       dnl_31_32
     - every corner at 3.0 V and 3.3 V, and ss_wcs and ff_wcs at 3.0 V,
       −40 °C and 125 °C
   * - step (``benches/step.sp``)
     - codes 0, 7, 8, 31, 32 and 63, each held 3 µs, for their DC values,
       then a second transient: 0, 63 (held 300 ns), 0, 7, 8, 31 and 32
       (each held 150 ns) with 0.5 ns edges and a largest step of 1 ns
     - settle_ns, hold_error_lsb, glitch_31_32_pvs, glitch_7_8_pvs,
       decoder_delay_ns and the settling estimate
     - every corner at 3.0 V and 3.3 V, and ss_wcs and ff_wcs at 3.0 V,
       −40 °C and 125 °C
   * - mc (``benches/mc.sp``)
     - codes 0, 1, 2, 4, 8, 16, 24, 32, 40, 48 and 56, each held 1 µs
     - good, dnl_lsb, inl_lsb, dnl_7_8, dnl_31_32, ifs_ua
     - 40 samples at ss_wcs and 3.0 V, 40 at 2.7 V
   * - superposition (``benches/superposition.sp``)
     - the mc codes, then codes 0 to 63, in one sample
     - superposition_error_lsb
     - 2 samples at ss_wcs and 3.0 V

Bench includes
--------------

The decks in ``benches/`` hold nothing of one macro. ``dartile build`` writes
what differs between macros into includes in the ``bench`` folder beside the
macro's GDS and SPICE folders (``build/bench`` for phase-weight,
``build/shapes/NAME/bench`` for a shape) and copies the four decks next to
them, where each deck's ``.include`` finds its own. Each configuration names
the decks of its macro's folder.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Include
     - Contents
   * - ``dc.inc``, ``mc.inc``, ``superposition.inc``
     - one source a code bit (pulses that count for dc, piecewise linear
       holds for the others, with the deck's ``hold`` and ``edge``), the
       instance line with its pins, the IREF sink at the spec's reference
       current, which is twice the unit current, the stop time of the
       transient, the code bit vectors that wrdata writes, and the unit
       current and unary bits that the deck writes as constant columns
   * - ``step.inc``
     - as above for the first transient (code 0, each major carry and full
       scale), and the gate line that turns on at the midscale carry
   * - ``step_edges.inc``
     - the ``alter`` commands that turn the code sources into the step
       waveforms between the two transients, and the stop time of the
       second

The time step pacing source, the nodesets, the load, the solver options and
the analyses stay in the decks. A 2 µA shape run with a 10 µA sink would run
each unit at 5 µA, so the sink follows the spec (review row R29).

The includes reproduce the former phase-weight decks' sources exactly, which
``tests/test_benches.py`` checks line by line. The figures of the dc, step
and mc benches at tt and 3.3 V on the extracted phase-weight macro of
commit 996cb80 were compared between the former decks and the includes
(``signoff sim`` of each bench, dc and step at 27 °C, −40 °C and 125 °C, mc
with 2 samples):

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Bench
     - Figures compared
     - Largest difference
   * - dc
     - dnl_lsb, inl_lsb, ifs_ua, idd_ua, fine_up, monotonic, dnl_7_8,
       dnl_31_32, three temperatures
     - none in the six digits printed
   * - step
     - settle_ns, settle_rise_ns, settle_fall_ns, hold_error_lsb, both
       glitches, decoder_delay_ns, rl_ohm, c_wiring_pf and the settling
       estimate, three temperatures
     - none in the six digits printed
   * - mc
     - good, dnl_lsb, inl_lsb, dnl_7_8, dnl_31_32, ifs_ua, 2 samples
     - none in the six digits printed

The dc bench also prints ifs_error_pct, the output current at full scale
against (2^N − 1) times the unit current, in percent. It reads 0.0047 % for
phase-weight at tt and 3.3 V.

Rows
----

The locked rows dnl, inl, full_scale, supply_current, fine_steps and
settling hold at every corner at 3.0 V and 3.3 V, and mc_yield over the 40
samples at ss_wcs and 3.0 V. The project adds the rows below to the sign-off
configuration, and the temperature rows of the next section.

.. list-table::
   :header-rows: 1
   :widths: 20 24 56

   * - Row
     - Limit
     - Purpose
   * - hold_error
     - hold_error_lsb at most 0.15 LSB, every corner
     - shows the slow tail of the bias lines (review rows R15, R18 and R25)
       long before it reaches the ±0.5 LSB settling band. The row was
       0.25 LSB until the shield over the row straps (see Cascode mirror).
   * - dnl_ss_typ
     - dnl_lsb at most 0.3 LSB at ss_typ and 3.3 V
     - one point of the locked dnl row, which the half_width_unit fault
       fails (0.483 LSB), so that the fault runs one dc run in place of 30
       (review row R28)
   * - settle_estimate
     - settle_estimate_ratio from 0.8 to 1.2, tt at 3.0 V and 3.3 V
     - holds the bench's rising settle time to the single-pole estimate from
       the extracted capacitance, so that a bench that drifts by a factor of
       2 fails (review rows R6 and R26)
   * - mc_spread
     - sigma of dnl_31_32 from 0.02034 to 0.04067 LSB over the 40 samples
     - 0.7 and 1.4 times √15 · σ(Iu)/Iu with σ(Iu)/Iu = 0.75 % from the
       sizing report, about three standard errors of a 40-sample sigma, so
       that a run without mismatch, or with mismatch halved or doubled,
       fails (review rows R8 and R22)
   * - mc_full_scale
     - ifs_ua of every sample from 299.25 µA to 330.75 µA
     - holds full scale over mismatch of the two reference units, which the
       mc figures hide by dividing by each sample's own LSB (review row R13)
   * - superposition_error
     - superposition_error_lsb at most 0.01 LSB in each of 2 samples at
       ss_wcs and 3.0 V
     - holds the mc bench's superposed transfer to the full count of the
       same sample (review rows R19 and R26)

``tests/test_signoff_rows.py`` checks the bounds of mc_spread against the
sizing report, reads the bounds of mc_full_scale from the locked full_scale
row, and draws 40 arrays of the segmented transfer with the unit mismatch
scaled by 0.5, 0.7, 1, 1.3 and 2. Only the halved and the doubled draws fall
outside the mc_spread bounds.

Temperature rows
----------------

The corners of the specification are at 27 °C. The project repeats the
binding rows at −40 °C and 125 °C and 3.0 V, each with the limit of its row
at 27 °C (review row R25). The dc rows (dnl, inl, full_scale,
supply_current and fine_steps) and the step rows (settling and hold_error)
run at ss_wcs and ff_wcs, where the slow corner settles slowest and the fast
corner carries the largest bias tail. The unit rows (unit_current,
unit_source_margin and unit_cascode_margin) run at ss_bcs and ss_wcs, the
lowest and the highest level-shift resistance at the slow corner. Each
temperature row is named after its row with ``_temp`` appended, and
``tests/test_signoff_rows.py`` checks that every one holds the figure and
limits of its row.

Reference sink
--------------

With an ideal 10 µA sink, gmin stepping can settle the self-biased mirror with
VCAS near −3e15 V. The benches therefore sink IREF through a behavioural
source, i = 10 µA · tanh(v(iref) / 0.1 V), which gives 10 µA within 2e-13 at
every valid VCAS (above 1.4 V) and, like a transistor sink, no current at
0 V, so the only consistent solution is the true one. The deck also sets
``.nodeset v(iref)={vdd - 1.5}``. The measures refuse any run whose VCAS or
OUT lies outside the rails (see Output measures).

Solving the DC transfer
-----------------------

The code is stepped in a transient rather than swept in DC. At every code
of a DC sweep ngspice's Newton iteration fails from the previous point,
because the decoder inputs jump by VDD, and falls back to gmin stepping from
scratch, which costs minutes a run and fails at some codes and corners
(review row R19). The dc and mc benches read the last point of each 1 µs
hold, and the step bench takes the DC value of each final code the same way,
from 3 µs holds in a first transient of its own. The dc and mc benches read
only those settled points, each solved to reltol, so their truncation error
check is turned off (``trtol=1e4``) and the step is limited to 200 ns. The
step bench keeps the check at its default in both transients. With it off,
its first transient stopped with "timestep too small" at IREF at ff_wcs,
−40 °C and 3.0 V in the signed-off macro, and at ff_bcs, −40 °C and 3.0 V
after the shield. With the default it runs at every point, and costs about
20 s more a run. A breakpoint 5 ns before
every code edge (source ``vpace``) shortens the steps ahead of it, because a
100 ns step followed by a 0.05 ns step at the edge ends runs with "timestep
too small" at VCAS. In the mc and superposition benches the same source also
sets a breakpoint every 0.5 ns through each 2 ns edge, because with the
truncation error check off nothing else limits the step into the edge, and
one mismatch sample in 1000 stopped 0.6 ns into an edge without them
(review row R40).

Against 64 operating points at tt and 3.3 V, one a code, the transient values
lie within 0.0011 LSB at every code, and its DNL and INL (0.00029 and
0.0018 LSB) are within 0.0001 and 0.0009 LSB of theirs (runs of commit
bc56641). The largest difference is at code 63, because what is left of each
step's slow tail adds up along the count.

The only operating point that a bench solves is the start of each transient,
at code 0. It skips the plain Newton iteration (``option noopiter``), which
never converges from zero on this netlist, and starts with gmin stepping from
nodesets on IREF and VG. The architecture takes the final value of the step
bench from an operating point of each code. At ss and 3.0 V the operating
points of codes 31 and 32 fail in gmin and in source stepping, and ngspice's
own transient fallback gives 147 µA for code 31 where the DC value is
155 µA, so the step bench reads its DC values from the holds of its first
transient instead.

Every run uses reltol = 1e-5 (the ``[spice]`` options of the configuration),
gear integration and one thread (``set num_threads=1`` in the configuration's
spice init). The linear solver is the configuration's. The phase-weight
configuration selects the KLU sparse solver for every bench (``klu`` in its
``[spice]`` options), and the decoder deck selects the default solver for
itself (``.option sparse``), because with KLU its operating point at tt
failed in gmin and source stepping and took 81 s in place of 11 s. On the
phase-weight macro, at tt and 3.3 V and at ff_wcs, 125 °C and 3.0 V, with
two samples for mc and superposition, KLU changed no LSB figure by more than
4e-8 LSB and no other figure by more than 5e-5 of its value (the decoder
delay, by 16 fs), and it cut the CPU time of the dc, step, mc and
superposition runs by 10 % to 25 %. Against a full sign-off with the
default solver for every bench but step, mc and superposition (the 2-core CI
of commit 742d247), KLU for all but the decoder moved the dc figures by at
most 6e-8 LSB and kick_30ns_ua by at most 0.019 µA of 0.50 µA (fs_typ,
3.3 V), and left the unit, switch, load and decoder figures as they were
(``signoff run`` of the code of commit 3a7c454 on six cores against that CI
run). The shape configuration keeps the default solver. With KLU the dc
transient of the extracted 5-bit shape with 3 unary MSBs at 5 µA into 5 kΩ
made no progress in 5 min of its first 3 µs at tt and 3.0 V, with reltol at 1e-4, with trapezoidal integration, with
rshunt, gmin or abstol set, and with the truncation error check on. Without
KLU the same 3 µs ran in 3 s, and the schematic of the shape ran in 2 s
with KLU. The same stall stopped a 7-bit shape at ss_wcs on signoff's
30 minute limit. The dc deck on the default solver for phase-weight as well
took the specification rows from 1580 s to 1856 s in the 2-core CI of
commit 742d247 (while ``make shapes`` ran on five other cores), past their
28 min budget.

The step deck sets reltol = 1e-4 for itself, and its first transient holds
code 63 last, after the 32 to 63 step, with a largest step of 500 ns. With
the configuration's 1e-5 and the earlier order (0, 63, 7, 8, 31, 32, largest
step 100 ns), a step run took about 60 s in a sign-off on 8 cores, about
20 s more than with the truncation error check off, and the 34 step runs
were the largest part of the CI time. The table compares the deck with each change at
ff_wcs, 125 °C and 3.0 V (CPU time of runs made six at a time).

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Deck
     - hold_error_lsb
     - settle_ns
     - settle_fall_ns
     - glitch_7_8_pvs
     - CPU (s)
   * - earlier order, reltol 1e-5
     - 0.13942
     - 35.735
     - 28.340
     - 7.927
     - 50
   * - new order, reltol 1e-5
     - 0.14159
     - 35.778
     - 28.343
     - 7.926
     - 45
   * - new order, reltol 1e-4 (the deck)
     - 0.14174
     - 35.747
     - 28.198
     - 7.994
     - 31
   * - the deck with 6 µs holds
     - 0.14080
     - 35.728
     - 28.198
     - 7.994
     - not timed

The new order moves hold_error_lsb by 0.0022 LSB, because code 63 now
follows a step of 31 units rather than 63, so less of its tail is left at
the end of the hold. The deck stays within 0.0009 LSB of the same deck
with 6 µs holds. reltol 1e-4 moved hold_error_lsb by at most 0.00015 LSB and
settle_fall_ns by 0.14 ns to 0.19 ns at ff_wcs, tt and ss_wcs, against a
settling row of 100 ns. ``signoff sim signoff/phase_weight.toml dc --corner tt --at
vdd=3.3`` took 52.1 s of wall time and 52.2 s of user time, so a run keeps to
one core.

Holds
-----

Each hold must end with the bias tail of its edge settled. A hold is
shortened only where the bench's figures stay within 0.005 LSB of a 3 µs
hold at the tail's worst point, ff_wcs, 125 °C and 3.0 V (review rows R27
and R28). The table gives the largest change of any LSB figure of the bench
against a 3 µs hold there, on the layout of commit 078c1c1, from
``signoff sim`` decks with only the hold changed (two samples for mc and
superposition). Full scale is counted in LSB of 5 µA.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Bench
     - 1 µs
     - 0.7 µs
     - 0.5 µs
     - CPU at 1 µs and 3 µs
   * - dc
     - 0.0012 (inl)
     - 0.0026 (inl)
     - 0.0046 (inl)
     - 29 s, 40 s
   * - mc
     - 0.0050 (inl)
     - 0.0094 (inl)
     - 0.0114 (inl)
     - 7 s, 10 s
   * - superposition
     - 0.0053 (superposition_error)
     - 0.0112
     - 0.0178
     - 37 s, 46 s

Below about 1 µs the holds save little, because about 78 % of a dc run's
time points lie within 100 ns after an edge or in the 5 ns before it. The
0.5 µs hold of the dc bench saved 5 % against 1 µs. No hold was shortened.
The mc bench's 1 µs hold stays within 0.005 LSB only just (0.00497 LSB of
INL in one sample), and at the mc rows' own point, ss_wcs and 27 °C, the
tail is smaller. The superposition bench holds its codes as long as the mc
bench, so that its row sees what the mc bench's hold leaves too.

In the step bench's second transient the glitch figures depend on the holds
before each carry. With every code of that transient held 3 µs (63 for
6 µs) at ff_wcs, 125 °C and 3.0 V, glitch_31_32_pvs read 0.42 pV·s and
glitch_7_8_pvs 0.47 pV·s, against 17.05 pV·s and 7.99 pV·s with the
bench's 150 ns holds, while settle_ns and hold_error_lsb stayed the same,
settle_fall_ns within 0.016 ns and the decoder delay within 0.5 ps. What the bench prints as glitch is therefore
mostly the tail of the earlier steps, and it carries no limit.

Extraction
----------

The macro is extracted with capacitance only (``parasitics = "c"``). The
netlist with wire resistance has 9,642 resistors and 4,294 equations, and each
Newton iteration factors it in about 10 ms, against 0.4 ms without them. The
resistance does not matter here. A drain track of a few tens of ohms in front
of about 0.1 pF gives a time constant of a few picoseconds, and at tt and
3.3 V the codes 0 to 55 of the resistive netlist gave DNL 0.00008 LSB and INL 0.00029 LSB,
against 0.00012 and 0.00050 LSB without resistance (full scale of 56 codes,
because that sweep stopped at code 56). The unit current was 0.085 % higher
with resistance, which moves full scale by 0.27 µA.

Settling estimate
-----------------

The step bench compares its rising settle time with a single pole, ln(126)
times the time constant plus the measured decoder delay (settle_estimate_ns).
RL is v(out) / i(vrtn) of the DC value at code 63, and the capacitance is
1 pF plus the extracted capacitance from OUT and the ten segment nodes, taken
together, to every other net (c_wiring_pf). The device capacitances are left
out, so the estimate reads within 2 % at tt and about 4 % low at ss_wcs,
where the switches leave saturation earlier. Since the shield, the wiring
term holds the segment nodes' capacitance to the shield, 0.184 pF against
0.169 pF before it. The row settle_estimate
holds the ratio of the two (settle_estimate_ratio) from 0.8 to 1.2 at tt.
The figures below are from ``signoff run signoff/phase_weight.toml`` of
commit 078c1c1.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 18 16 16

   * - Corner
     - RL (Ω)
     - c_wiring_pf
     - settle_estimate_ns
     - settle_rise_ns
     - ratio
   * - tt, 3.0 V
     - 4998.9
     - 0.184
     - 28.95
     - 29.24
     - 0.990
   * - tt, 3.3 V
     - 4998.9
     - 0.184
     - 28.93
     - 28.35
     - 1.020
   * - ss_wcs, 3.0 V (no row)
     - 5484.8
     - 0.184
     - 31.77
     - 33.25
     - 0.956

Superposition check
-------------------

The mc bench superposes 11 codes. In one deck and one sample, the
superposition bench walks through those codes and then counts 0 to 63, and
its measure gives the largest difference between the two transfers. In the
same run the row superposition_error read 0.0027 LSB in both of its samples
at ss_wcs and 3.0 V, against 0.01 LSB.
