Design review
=============

Findings R1 to R12 come from the design review of the phase-weight plan,
made before any design work. A second reading of the plan with hand
calculations added two cases (R13 and R14), each shown here by the shortest
simulation named in its row. Schematic probes of the whole array with the
self-biased mirror added R15 to R20. R15, R17 and R18 concern the mirror,
and R16, R19 and R20 came with the macro's benches. The review of the
signed-off macro at its first release candidate added R21 to R33, of which
R21 to R31 and R33 are mended here. R32 asked that the locked files be
copied first, which was done when they were locked, so it has no row. R34
was found while R25 was mended, and is open. R35 to R39 concern the
blocks of the next release, which are not built yet, and have no row here.
R40 was found by the first 500-sample run of ``make yield``, R41 to R44
came with the macro views, and R45 with the first reading of two macros in
one layout. Each row gives the failing case, its severity, the fix and what covers it now.
Where the covering part is not built yet, the row says so and names the
part, which stands in ``signoff/pending`` until it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 25 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the N-well tied only at the ring, the centre of an 80 µm array
       lies up to 40 µm from a tie (LU.a allows 20 µm), and a primitive
       signed off alone has no tie at all.
     - blocks sign-off
     - The unit and dummy cells carry their own ntap strip (ntap1, 1 µm wide,
       contacted along its length) tied to VDD by the Metal1 rail. Every other
       primitive carries its own contacted ntap and ptap strips: the mirror
       one ntap strip on each decoupling row, the switch pairs an ntap and a
       ptap strip, the rppd strings a ptap strip, the decoder a tie on every
       gate, and ``ring_tile`` shows the two guard rings, whose contacts lie
       at most 1 µm apart.
     - ``signoff run`` drc of the cells ``phase_weight_unit_source``,
       ``_dummy``, ``_cascode_mirror``, ``_switch_pair_8`` to
       ``_switch_pair_1``, ``_rppd_unit``, ``_rppd_load``, ``_ring_tile``
       and ``_decoder``, which
       judges the contacts along each tie by LU.c and LU.d. The macro
       carries an ntap ring round the array's well and a ptap ring round
       everything, and passes drc, and the guard ring invariant checks that
       both rings are closed in every build.
   * - R2
     - ``make check`` read files before they were built, and ``make`` built a
       datasheet that needs the sign-off report.
     - blocks CI
     - ``make check`` runs the tests that need no built file, then ``make``,
       the tests of the built views (pytest marker ``built``) and
       ``signoff run``. ``make`` builds no datasheet.
     - A CI run on a clean clone, in which ``make check`` also runs
       ``make test-gradient`` after the view tests. ``make datasheet`` is not
       built yet.
   * - R3
     - A 3-bit spec with a 4-unit MSB got two cells a quadrant, so DNL at
       code 4 was +2.2 LSB, or the tiler stopped.
     - blocks CI
     - Core of 2\ :sup:`N` cells (8 x 8 and 2 x 4), cells dealt by segment
       weight: w/4 cells a quadrant for a weight of 4 or more, one
       point-symmetric pair for a weight of 2, bit 0 and the spare next to the
       centre. The spec loader gives the segment weights (4, 2, 1 for
       gain-weight) and accepts only the shapes that the tiler and router
       build.
     - ``tests/test_tiler.py``: the dealing of every accepted shape gives
       each segment its weight, and every accepted shape builds and passes
       the invariants. The segment weight invariant runs in every build, on
       the placement and on the netlist (``tests/test_invariants.py``).
       ``make`` builds the gain-weight macro (8 units, 16 dummies), and a
       scratch sign-off configuration found it clean in drc, lvs and pex.
   * - R4
     - The device list check counted taps on one side only, so every build
       failed.
     - blocks the build
     - Taps are left out of both walks, dummies are in both.
     - The device list invariant in every build. ``tests/test_invariants.py``:
       an extra ntap1 or ptap1 on one side passes, and a unit missing from the
       layout or from the netlist fails.
   * - R5
     - The row-major gradient proof had too little margin at a compact pitch.
     - blocks a required proof
     - Steeper gradient, and the study stops when its row-major prediction is
       below 1.0 LSB.
     - ``make gradient`` and the gradient bench of ``signoff run``, which
       print the prediction for the built pitch and the simulated gm/ID
       (2.397 LSB at 4.427 V⁻¹ and 8.46 µm) and fail below 1.0 LSB, the rows
       gradient_inl and gradient_dnl, the row_major_gradient fault (2.312
       LSB against 0.5 LSB) and the floor tests of ``tests/test_gradient.py``
       (see Threshold gradient study).
   * - R6
     - The settling budget left out the cascode drains that OUT charges once
       the switches leave saturation.
     - blocks CI, halves a margin
     - Budget of about 40 ns (tt) and 48 ns (ss_wcs, 3.0 V). The settling
       figure is tested on a synthetic single-pole waveform.
     - ``tests/test_transfer.py``: single-pole steps settle in ln(126) τ plus
       the delay within 1 %. The step bench on the extracted macro (row
       settling) and its settling estimate, which puts 1 pF plus the
       extracted capacitance of OUT and the segment nodes behind RL, held
       to the measured rising settle time at tt within 20 % by the project
       row settle_estimate (R26).
   * - R7
     - CI had no time budget.
     - blocks CI
     - Stage budget for 2 cores, and stage times printed on every run.
     - ``make check`` and ``.ci/run`` print the time of each stage, and the
       README records the last 2-core time of a clean clone.
   * - R8
     - The Monte Carlo cross-checks could not catch a factor of 2 in
       σ(Iu)/Iu, because the yield reads 1.000 at 0, 0.75 % and 1.5 %.
     - blocks a required check
     - σ(Iu)/Iu from the sizing is compared with an ngspice Monte Carlo of
       one unit. The mc bench prints the signed carry DNL, and a project row
       holds its spread.
     - The sizing test against a 200-sample ngspice Monte Carlo at tt, within
       15 %, and a sizing test that refuses equal samples from a run without
       mismatch. The mc bench prints dnl_31_32, and the project row mc_spread
       holds its sigma over the 40 samples at ss_wcs and 3.0 V (R22).
       ``make yield`` compares the sigma of dnl_31_32 over 500 samples with
       √15 · σ(Iu)/Iu within 20 %, at 3.0 V and at 2.7 V (see Monte Carlo
       yield), and the report's tests hold that comparison to its band.
   * - R9
     - ``make yield`` emptied the sign-off report that the datasheet reads.
     - degrades the datasheet
     - ``make yield`` writes to ``build/yield``.
     - ``make yield`` runs ``signoff sim`` with ``--out build/yield``, which
       leaves ``build/signoff`` alone. The datasheet reads the sign-off
       report, the gradient study and the yield report each from its own
       folder and stops when a row is missing, and ``make test-datasheet``
       compares each figure of the page with its report (see Macro
       views).
   * - R10
     - An sg13_hv_pmos switch of 4 µm by 0.45 µm drops about 0.17 V at 40 µA
       at ss, not under 0.1 V.
     - margin of the 2.7 V stretch row
     - The sizing takes the highest switch source voltage over the codes
       from an ss sweep with the well at VDD and picks the unary switch width
       for 0.09 V above OUT at full code (6.12 µm), keeping 10 mV of the
       0.10 V budget line for the drawn device.
     - The sizing report (headroom table) and its tests, and the switch
       bench on the extracted pairs: the conducting drop with OUT at 1.82 V
       is 0.063 V to 0.098 V over the 15 corners at 3.0 V and 3.3 V, against
       0.10 V (row switch_drop).
   * - R11
     - At reltol = 1e-3 the DC solution may carry 0.06 LSB of error.
     - degrades every linearity figure
     - reltol = 1e-5 in the ``[spice]`` options of the sign-off configuration
       and in every deck that the sizing writes.
     - The sign-off configuration, which every bench run takes from signoff.
       ``tests/test_transfer.py`` compares DNL, INL and fine_up with a
       hand-made transfer of known errors.
   * - R12
     - Full scale is 1.42 V at res_bcs, below the 1.5 V control range that
       the plan claimed.
     - cosmetic
     - The range is stated at each resistor corner. No row asks for it.
     - None needed.
   * - R13
     - Mismatch of the two reference units moves full scale with a sigma of
       about σ(Iu)/Iu · √(1/2 + 1/63). A source of 1 µm by 0.5 µm (σ about
       3 %) gives about 2.1 % on full scale, so about 2 % of dies miss
       ±5 %, yet the dc bench runs without mismatch and the mc figures are
       divided by each sample's own LSB.
     - blocks a binding row over mismatch
     - The sizing Monte Carlo includes the two reference units and the
       full-scale limit of 299.25 µA to 330.75 µA, and a die counts as good
       only when it meets them. The mc bench prints ifs_ua for every
       sample, held by a project row to the same limits.
     - The sizing yield tests. At σ(Iu)/Iu = 3 % the sizing Monte Carlo
       (20000 dies, seed 1) puts 98.0 % of dies within ±5 % of full scale,
       while monotonicity, DNL and INL each hold on at least 99.9 %, so such
       a source is refused. The project row mc_full_scale holds ifs_ua of
       each of the 40 samples at ss_wcs and 3.0 V to 299.25 µA to
       330.75 µA.
   * - R14
     - The plan offers RTN for another return potential. With RTN at 0.8 V,
       OUT reaches 2.62 V at code 63, and at 3.0 V and ss the source and
       cascode leave saturation.
     - blocks a binding row in use
     - RTN must be tied to VSS. The macro's port table says so and makes no
       other offer.
     - The macro page (port table). The unit bench, biased by the drawn
       mirror, with the drain at 2.72 V (RTN at 0.8 V) at ss_wcs and 3.0 V
       gives 4.690 µA and a source margin of −0.054 V, against 5.000 µA and
       0.178 V with the drain at 1.909 V (``signoff sim
       signoff/phase_weight.toml unit --corner ss_wcs --at vdd=3.0 --at
       vout_worst=2.72``, and the same without the last option). Every bench
       ties RTN to VSS through a 0 V source.
   * - R15
     - A full-scale step kicks VCAS by about 34 mV and VG by about 4 mV, and
       without decoupling the rising step at ss_wcs and 3.0 V came within
       ±0.5 LSB of its DC value only after 130 ns.
     - misses a binding row
     - The mirror carries 5.1 pF of sg13_hv_pmos decoupling in inversion
       from VG and from VCAS to VDD.
     - The kick bench on the extracted mirror and 63 units (row mirror_kick):
       the total current 30 ns after a 1.0 V to 1.6 V drain step is within
       0.565 µA of its DC value at every corner at 3.0 V and 3.3 V, against
       5 µA. The step bench of the macro (rows settling and hold_error).
   * - R16
     - With the final value taken at the end of a 150 ns hold, a step whose
       value there is itself 0.38 LSB low reads as settled.
     - a failing row reads as passing
     - The final value is the DC value of the final code in the same deck, at
       the end of a 3 µs hold of its own (operating points of some codes
       failed at ss and 3.0 V, see Macro benches), and the bench prints
       hold_error_lsb.
     - ``tests/test_transfer.py``: a step with a slow tail that leaves
       0.4 LSB at the end of its hold settles later than its single pole, and
       hold_error_lsb reads 0.4. The step bench and the hold_error row.
   * - R17
     - With an ideal 10 µA sink on IREF, gmin stepping put VCAS near
       −3e15 V at every code at ss_wcs and 3.0 V.
     - voids runs at random corners and samples
     - Every bench that biases from the mirror sets a nodeset on the IREF
       node. The macro benches also sink IREF through a source that gives
       no current at 0 V, as a transistor sink would.
     - The unit and kick benches, which converge at all 15 corners and both
       supplies (their unit current is 4.9999 µA to 5.0004 µA, their DC total
       315.0 µA). ``dartile.measure`` refuses any run whose VCAS or OUT lies
       outside the rails, tested with VCAS at −3e15 V in one hold and in one
       operating point.
   * - R18
     - With 5 pF the decoupled bias has a slow mode near 420 ns, and at
       ff_wcs and 3.0 V with 0.5 fF a unit of extra coupling the error after
       a full-scale step peaked at −0.50 LSB after the hold ended.
     - misses a binding row with extraction
     - A single-finger cascode of 3.05 µm (VDSAT 0.20 V at ss) in place of
       8.43 µm, which cuts the kick at its source. The sizing rule and the
       unit cell follow it.
     - The kick bench on the extracted cells: the largest error from 100 ns
       to 300 ns after the step is 0.62 µA (0.12 LSB) with the narrow
       cascode against 1.51 µA (0.30 LSB) with the wide one, at ss_wcs and
       ff_wcs and 3.0 V (cascode mirror page). The step bench on the
       extracted macro and the project row hold_error, which holds the error
       from 100 ns after each step to the end of its hold to 0.25 LSB.
   * - R19
     - The dc and mc benches did not fit the CI budget, because a DC sweep
       falls back to gmin stepping at every code.
     - blocks CI
     - The dc and mc benches step the code in a transient and read the end of
       each hold, checked once against 64 operating points. The mc
       bench superposes 11 codes, checked once against the full count. The
       configuration's spice init sets num_threads=1.
     - The Macro benches page (the transient against 64 operating points,
       within 0.0011 LSB), the project row superposition_error (R26), and the
       stage times of ``.ci/run``.
   * - R20
     - A testbench that takes the final value at the end of the hold reports
       far too short a settling time when the bias lines have a slow tail.
     - a failing row reads as passing
     - The figures are defined once, in the architecture's Specification
       section. The step bench takes the final value from its own DC holds,
       not from the end of the step's hold.
     - ``tests/test_transfer.py`` (the slow-tail step) and the Output
       measures page.
   * - R21
     - Accepted shapes failed the kit's DRC, and one stopped the build. A
       5-bit shape with 2 unary MSBs and a 4-bit binary shape passed the
       invariants and LVS but failed NBL.a, NBL.b and nmosi.d near the
       switch row. A shape with a 16-unit segment stopped with
       FileNotFoundError on switch_pair_16.spice. Built with the same specs,
       10 µA shapes overlapped the mirror's first decoupling row with the
       reference pair, the sizing stopped with a traceback on a sweep end
       off its step, and the dc bench stalled with KLU on the extracted 5-bit
       shape with 3 unary MSBs at 5 µA into 5 kΩ.
     - the compiler was proven on two shapes only
     - The router draws one N-well, thick-oxide and nBuLay box over the
       switch row. Switch pairs are drawn for every segment weight. The
       mirror's first decoupling row sits 0.84 µm above the unit cell. The
       sizing puts the sweep end on its step and names the spec field of
       every refusal. The shape configuration keeps ngspice's default
       solver.
     - the shape sweep (``make signoff-shapes`` in CI), ``make shapes``,
       ``tests/test_switch_pair.py`` (no buried-layer fault over five shapes
       and four switch widths), ``tests/test_mirror.py`` and
       ``tests/test_build_command.py``
   * - R22
     - mc_spread had bounds of exactly half and twice √15 · σ(Iu)/Iu, and
       with fixed seeds a doubled σ reads about 0.0568 LSB against the
       0.0581 LSB bound, so it passes.
     - a required cross-check cannot fail
     - Bounds at 0.7 and 1.4 times √15 · σ(Iu)/Iu, 0.02034 and 0.04067 LSB
       with σ(Iu)/Iu = 0.75 %, about three standard errors of a 40-sample
       sigma.
     - ``tests/test_signoff_rows.py``: the bounds against the sizing report,
       spreads at 0.69 and 1.41 times fail and at 0.71 and 1.39 times pass,
       and 40 drawn arrays of the segmented transfer fail the row with σ
       halved or doubled and pass it at 0.7, 1 and 1.3 times. The row
       mc_spread in ``signoff run``.
   * - R23
     - The guard ring invariant also checked how far tie Activ runs past a
       contact, which the kit's latch-up rules LU.c and LU.d judge in
       signoff's DRC of every layout.
     - repeats a sign-off check
     - The invariant keeps the closed-loop check of Activ and Metal1 only.
     - ``tests/test_guard_ring.py`` and ``tests/test_invariants.py`` (gaps,
       a Metal1 cut, a corner touch, a bar across the hole, a missing
       layer), the guard_ring_gap fault, and signoff's drc for the contacts.
   * - R24
     - Antenna rules were run by nobody. signoff says that it does not run
       them, and the kit's deck has an antenna part.
     - a rule of the kit's full deck is unchecked
     - ``python -m dartile.antenna`` runs the kit's runner with
       ``--antenna_only`` on every layout that a configuration signs off, and
       fails on a violation, a missing or unreadable report, or a report
       that lacks a rule of the deck.
     - ``make antenna`` in CI and ``tests/test_antenna.py``
   * - R25
     - Every sign-off corner was at 27 °C. At 125 °C and 3.0 V the unit
       source margin was 0.092 V at ss_bcs (row 0.1 V) and the hold error
       0.2515 LSB at ff_wcs (row 0.25 LSB). At ff_wcs, −40 °C and 3.0 V the
       step bench stopped with "timestep too small" in its first transient,
       which ran with trtol = 1e4.
     - two project rows missed, one bench could not run
     - Temperature rows at −40 °C and 125 °C and 3.0 V. A seventh segment
       of the level-shift string, the sizing's 0.066 V temperature
       allowance. The bias tail cut at its source: a Metal3 shield at VDD
       over the row straps, the drain lines on Metal4 over the array and the
       drain tap moved away from the VG strap, which took the hold error at
       ff_wcs, 125 °C and 3.0 V from 0.2515 to 0.142 LSB, so the hold_error
       rows are tightened to 0.15 LSB. The step bench's first transient runs
       with the default trtol.
     - The temperature rows and the hold_error rows in ``signoff run``,
       ``tests/test_signoff_rows.py`` (each temperature row holds the limit
       of its row), ``tests/test_tiler.py`` (every crossing of a drain line
       over a row strap lies under Metal3, and one without the shield is
       found), and the attempts on the Cascode mirror page.
   * - R26
     - superposition_error_lsb and the settling estimate were printed, but
       no row or test held them, so a bench could drift by a factor of 2
       and still pass.
     - a required cross-check can drift
     - The project row superposition_error holds the superposed transfer to
       the full count within 0.01 LSB in 2 samples at ss_wcs and 3.0 V. The
       step bench prints settle_estimate_ratio, and the project row
       settle_estimate holds it from 0.8 to 1.2 at tt, 3.0 V and 3.3 V.
     - The rows superposition_error and settle_estimate in ``signoff run``,
       and the ratio's tests in ``tests/test_transfer.py``.
   * - R27
     - A clean clone took 49 min on 2 cores, 31 min of it spec rows and
       16 min faults, nearly all the half-width fault's 30 dc runs on one
       core, with gain-weight, the shapes, the temperature rows and the
       gradient study still to come.
     - blocks CI
     - The KLU solver for the phase-weight benches but the decoder's (the
       shape configuration keeps the default, on which KLU stalled, see
       Macro benches), the
       half-width fault on the one-point row dnl_ss_typ, and holds shortened
       only where their figures stay within 0.005 LSB of a 3 µs hold at
       ff_wcs, 125 °C and 3.0 V. The comparison left every hold as it was.
     - The stage times of ``.ci/run`` in the README, the hold comparison on
       the Macro benches page, and ``tests/test_signoff_rows.py`` (the fault
       row is one point of the locked dnl row).
   * - R28
     - The renewed CI table could not be met by shorter holds alone. The
       step transient, whose holds the hold error row fixes, is most of a
       step run, and cutting the kick lowers the tail but not its time
       constant.
     - blocks CI
     - As R27. The holds were compared against 3 µs and none was
       shortened, because about 78 % of a dc run's time points lie at the
       edges. The default trtol of the step bench's first transient costs
       about 20 s a run.
     - The stage times of ``.ci/run`` in the README.
   * - R29
     - The shared decks still held the phase-weight macro. With only the bit
       drivers in an include, the instance line, the wrdata vectors, the step
       waveforms and the 10 µA sink stay in the deck, so gain-weight stops on
       v(d5), a 2 µA shape runs at 5 µA a unit and a 10 µA shape at half its
       unit.
     - misses every gain-weight row and the shapes' full scale
     - The build writes the code sources, the instance line, the sink at
       twice the unit current, the vectors, the step edges and the unit
       current into includes beside the macro. The measures read the
       resolution, unary bits and unit current from the data, and the dc
       bench prints ifs_error_pct against (2^N − 1) times the unit current.
     - ``tests/test_benches.py`` (the phase-weight includes equal the former
       decks' sources), the comparison on the Macro benches page (no figure
       moved in six digits) and the shape sweep
   * - R30
     - ``make shapes`` could not pass. The loader accepts a 7-bit shape at
       5 µA into 5 kΩ, which needs 3.67 V at OUT at res_wcs, and unit
       current and load are continuous, so every accepted shape is no
       finite list.
     - blocks ``make shapes``
     - Shapes keep the configurations' supply range. ``make shapes`` walks a
       stated grid, and a point that the loader or the sizing refuses with a
       field named counts as refused. The sizing refuses such a shape on
       load.resistance before any sweep.
     - ``tests/test_shapes.py`` and the table of ``make shapes`` on the page
       Shapes
   * - R31
     - A low-swing switch driver would miss the decoder rows, which hold
       every gate line within 10 % of VDD of its rail and the crossing at no
       more than half VDD.
     - would miss met rows
     - The decoder lines stay rail to rail, and the tail is cut in the
       array's wiring (R25).
     - The rows decoder_pattern and decoder_crossing in ``signoff run``.
   * - R33
     - The kit's PCell loader writes each preprocessed module to a fixed
       name in the temporary folder and removes it after import, so the
       guard_ring_gap fault's build, run beside the missing_dummy_row build,
       stopped with FileNotFoundError and read as not caught.
     - fails CI at random
     - ``kit.load_pcells`` points the temporary folder at one of its own for
       the kit's import.
     - ``tests/test_kit.py``: eight loads started at once all draw a ptap1
       cell, and a load opens no module file in the shared temporary folder.
   * - R34
     - The step bench's glitch figures read mostly the bias tail of the
       earlier steps. At ff_wcs, 125 °C and 3.0 V glitch_31_32_pvs read
       17.05 pV·s with the bench's 150 ns holds and 0.42 pV·s with every
       code of the step transient held 3 µs.
     - a stretch figure without a limit reads the wrong quantity
     - None yet. Longer holds before the carries would cost step transient
       time that the CI budget does not have, and the glitch_31_32 row
       carries no limit.
     - The comparison on the Macro benches page. The row stays printed as
       measured.
   * - R40
     - The mc bench stopped on one mismatch sample in 1000. In the first
       500-sample run of ``make yield`` (commit 0cae71b), sample 301 at
       ss_wcs and 3.0 V ended with "timestep too small" at OUT 0.6 ns into
       the 16 to 24 code edge, so the report counted it as failed (499 of
       500 good). The same sample ran at 2.7 V.
     - a required bench cannot run at every sample
     - The mc and superposition benches set a breakpoint every 0.5 ns
       through each 2 ns code edge, because with the truncation error check
       off nothing else limits the step into the edge. On sample 301 the
       deck as it was failed again and so did the deck without KLU. The
       default trtol ran in 29 s against 9.5 s. The trapezoidal method ran
       but read dnl_31_32 0.0008 LSB above a run at the default trtol on
       sample 1. A largest step of 100 ns in place of 200 ns ran, and was
       taken at commit 3c6b70d, but its 500-sample run lost sample 405 at
       the same edge, which had run at 200 ns. The breakpoints ran both
       samples at 200 ns, and on sample 405 moved dnl_31_32 by 1e-6 LSB.
     - The 500-sample run of ``make yield`` at commit 7fba8a5 (see Monte
       Carlo yield) and the mc rows of ``signoff run``.
   * - R41
     - Two builds from the same sources gave GDS files that differed in the
       header, which KLayout stamps with the time of writing, so no view
       could be compared with an earlier build.
     - blocks a reproducible release
     - ``dartile.build.write_gds`` writes every cell and macro with
       ``gds2_write_timestamps`` off. Nothing else differed between builds.
     - ``tests/test_reproducible.py``, which builds the macro twice and
       compares every file byte for byte.
   * - R42
     - OpenVAF compiles ``transition()`` and ``absdelay()``, but the
       compiled model ignores their delays. A probe with
       ``transition(x, 1n, 0.5n)`` gave no delay in ngspice.
     - a model without its decoder delay
     - The model delays each decoder line through a first-order lag
       compared again at half level.
     - The model's tests: its decoder delay within 2 % of its parameter,
       and its rising settle time within 20 % of the transistor level.
   * - R43
     - The model settles the same way rising and falling, while the
       transistor level falls faster: 25.24 ns against the model's 28.74 ns
       at tt and 3.3 V.
     - a model figure 14 % off, which no row uses
     - None. The comparison bounds the rising settle time only, which the
       settling row and the settling estimate use.
     - The comparison on the page Macro views prints the falling settle
       time without a bound.
   * - R44
     - The xschem symbol has no schematic, so every netlist xschem writes
       with it ends with an empty subcircuit of the macro. A testbench whose
       include of the macro's netlist comes after it simulates the empty
       one.
     - a user's testbench can simulate nothing
     - None in the symbol. The page Macro views says that the include must
       come first, because ngspice keeps the first definition.
     - The symbol test checks the empty subcircuit's port line against the
       macro's, which is how it catches a renamed pin.
   * - R45
     - Phase-weight and gain-weight gave different cells the same names.
     - a chip holding both fails LVS
     - Every cell below a macro's top, PCell variants included, is named
       with the macro's name as a prefix.
     - ``tests/test_macro_names.py``
