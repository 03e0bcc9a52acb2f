Sign-off
========

``signoff`` is the project's sign-off. Only a last line of ``SIGNOFF PASS``
is signed off. It judges what ``make`` has built: the kit's DRC deck, LVS,
the extraction, the LEF abstract of the macro against its layout, the
specification rows on the extracted netlists, and the faults of each
configuration. It builds nothing and does not run the
kit's antenna rules, which the project runs itself (see below).

Configurations
--------------

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Configuration
     - Signs off
   * - ``signoff/phase_weight.toml``
     - the phase-weight macro and every primitive it uses, with the locked
       phase-weight limits, the project's rows, the gradient study and the
       five faults (see Phase-weight macro, Macro benches and Threshold
       gradient study)
   * - ``signoff/shape.toml``
     - one shape of ``tests/cases/shapes``, named ``shape-<name>`` and chosen
       with ``-D shape=<name>``, against the locked shape limits (see Shapes)

Rows and parts that are not met or not built yet stand in
``signoff/pending``, which CI prints. The gain-weight macro builds and runs
the invariants, and its configuration is not written yet, so it stands
there.

Antenna check
-------------

``python -m dartile.antenna [--jobs N] [--out FOLDER] GDS...`` runs the
kit's KLayout DRC runner with its antenna part only (``--antenna_only``, one
thread) on each layout, in a run folder of its own under ``FOLDER``
(``build/antenna/<name>``), reads the report database that the runner
writes, and prints one line a layout with its violations by rule and its
time. It exits 0 only when every layout ran and its report was read and
holds no violation. ``make antenna`` runs it, two layouts at a time, on
every cell and the macro of phase-weight, the gain-weight macro and the
macro of each shape of the CI list, and ``make check`` fails when it fails
(review row R24).

A layout fails the check when:

- the report holds any violation;
- the kit, the runner or ``klayout`` is missing, or the GDS is missing,
  unreadable or has other than one top cell;
- the runner writes no report, the report does not parse, lacks its
  categories or items, names an item of an unknown category or another top
  cell, or lacks any of the 31 rules that the kit's antenna deck writes
  even when they are empty (Ant.a, Ant.c, Ant.b and Ant.e of each metal,
  Ant.d and Ant.f of each via, Ant.g, Ant.h and Ant.i);
- the deck's log does not record a run on that file, or the runner exits
  non-zero with a clean report.

The run folder is cleared of reports and logs first, so an earlier report
is never read as this run's. An empty ``KLAYOUT_HOME`` keeps the user's
macros out, so the check runs with an empty HOME.

``tests/test_antenna.py`` draws its cases with klayout.db at test time: a
1 µm by 0.5 µm gate on a 1 µm wide Metal1 wire with a ratio of 200.01, just
past the kit's Ant.b limit, fails on Ant.b_Metal1, one of 199.99 passes, a
Metal1 and Metal2 wire past the limit together fails on Ant.b_Metal2 alone,
and a short wire passes. The kit's deck flags a ratio of exactly 200. A
missing, garbled and empty layout, a missing kit (``nokit``), a missing
runner, a report of every broken kind in ``tests/cases/antenna`` and a
stand-in runner that writes nothing, exits non-zero or logs another layout
each fail.

In the clean-clone CI run of commit 3a7c454 on two cores, every one of the
18 layouts was clean, and the stage took 49 s. The phase-weight macro took
6.9 s, of which about 4 s is KLayout starting up.
