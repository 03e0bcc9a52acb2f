Monte Carlo yield
=================

The locked mc_yield row runs the mc bench on 40 fixed-seed mismatch samples
at ss_wcs and 3.0 V, and the stretch row mc_yield_2v7 on the same samples at
2.7 V. The source device's σ(Iu)/Iu of about 0.75 % puts the DNL limit some
16 sigma away, so the yield reads 1 at 0, 0.75 % and 1.5 % alike and cannot
show that mismatch was applied at its size (review row R8). ``make yield``
therefore runs 500 samples at both supplies and compares the spread of the
signed DNL at the 31 to 32 carry with the sizing's prediction.

At that carry one unary segment of 8 units turns on and the 7 units of bits
2 to 0 turn off, so the step's error is the sum of 15 independent unit
errors and

   σ(DNL\ :sub:`31,32`) = √15 · σ(Iu)/Iu  LSB,

0.02905 LSB with σ(Iu)/Iu = 0.007501 from the sizing report. The comparison
passes when the ratio of the measured sigma to this lies between 0.8 and
1.2. A doubled or halved mismatch gives a ratio near 2 or 0.5.

Command
-------

.. code-block:: sh

   make yield YIELD_JOBS=N

runs

.. code-block:: sh

   signoff sim signoff/phase_weight.toml mc --samples 500 --corner ss_wcs \
       --at vdd=3.0,2.7 --out build/yield -j N
   python -m dartile.study.yield_report build/yield --samples 500 --vdd 3.0,2.7

``signoff sim`` writes into ``build/yield`` and leaves the sign-off report
in ``build/signoff`` alone (review row R9). Sample n draws seed n at both
supplies, so the two supplies see the same mismatch. ``signoff sim`` exits
1 when a run fails, and the report is written all the same. CI does not run
``make yield``.

Report
------

``python -m dartile.study.yield_report`` reads ``post.log``, the printed
figures of the mc measure, of samples 1 to 500 at each supply and writes
``yield_report.txt`` and ``yield_samples.csv`` (one row a sample) beside the
runs. A sample whose folder, ``post.log`` or any figure is missing,
unreadable or out of range counts as failed, is named in the report with
ngspice's error where its log gives one, and counts as not good. The
command exits 1 when a supply has no sample, when fewer than two samples
ran, when the sizing report gives no σ(Iu)/Iu, or when the sigma
comparison fails at either supply.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Meaning
   * - good
     - share of the 500 samples that are monotonic with every \|DNL\| at most
       0.5 LSB, failed runs counted as not good
   * - worst \|DNL\|, worst \|INL\|
     - largest dnl_lsb and inl_lsb over the samples that ran, with the
       sample
   * - sigma DNL(31, 32)
     - sample standard deviation of dnl_31_32 against √15 · σ(Iu)/Iu, and
       their ratio
   * - full scale
     - least, greatest, mean and sigma of ifs_ua

Results
-------

``make yield YIELD_JOBS=7`` at commit 7fba8a5. The macro's netlist is that of
commit 79beee7, and its GDS differs from that build only in the write
timestamps.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - 3.0 V
     - 2.7 V
   * - good
     - 500 of 500 (1.000)
     - 500 of 500 (1.000)
   * - runs that failed
     - none
     - none
   * - worst \|DNL\|
     - 0.1235 LSB (sample 127)
     - 0.1235 LSB (sample 127)
   * - worst \|INL\|
     - 0.1189 LSB (sample 426)
     - 0.1201 LSB (sample 426)
   * - sigma of dnl_31_32
     - 0.02983 LSB
     - 0.02983 LSB
   * - √15 · σ(Iu)/Iu
     - 0.02905 LSB
     - 0.02905 LSB
   * - ratio
     - 1.027, passed
     - 1.027, passed
   * - full scale, least
     - 308.92 µA (sample 481)
     - 308.90 µA (sample 481)
   * - full scale, greatest
     - 320.03 µA (sample 189)
     - 320.01 µA (sample 189)
   * - full scale, mean and sigma
     - 314.83 µA, 1.726 µA
     - 314.82 µA, 1.725 µA

Full scale stays inside 299.25 µA to 330.75 µA in every sample, and its mean
lies about 9 sigma from either limit. The 500-sample sigma of dnl_31_32 also
lies inside the bounds of the 40-sample row mc_spread (0.0203 LSB to
0.0407 LSB). The run took 25 minutes on seven cores, 169 CPU minutes.

The report and the samples file of this run are kept in
``tests/cases/yield`` (``make_yield_report.txt``,
``make_yield_samples.csv``), and a test on the built views rebuilds the
report from the samples file with the current sizing report and holds both
supplies to the 0.8 to 1.2 band.

Tests
-----

``tests/test_yield_report.py`` builds sample folders as signoff and the mc
measure leave them. A hand-made set of six samples, one with good = 0 and
one without a folder, gives 4 of 6 good, a sigma of 0.03 LSB and a ratio of
4/√15 = 1.0328, the figures of the hand calculation in the test. Ratios of
0.81 and 1.19 pass, 0.79 and 1.21 fail. The worst DNL and INL and the least
and greatest full scale are found at the first and at the last sample. A
missing folder, a missing or empty ``post.log``, a figure that is missing,
not a number or not finite, a good that is not 0 or 1, a missing sizing
report or one without σ(Iu)/Iu, and a supply with no folder each fail or
count as failed. The samples file written and read back gives the same
report.