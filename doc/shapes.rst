Shapes
======

The compiler builds a macro for any spec that the loader accepts, not only
for the two configurations. A shape is such a spec: a resolution, a number
of unary MSBs, a unit current with its reference current and a load, with
the configurations' supply of 3.0 V minimum and 3.3 V nominal, because the
locked shape rows run at 3.0 V. Each shape is built with a sizing of its own
and signed off through ``signoff/shape.toml`` against the locked shape
limits: dnl at most 0.3 LSB, inl at most 0.5 LSB, ifs_error_pct within ±5 %
and fine_steps, from the dc bench at tt, ss_wcs and ff_bcs.

Accepted range
--------------

The loader accepts the ranges of the page Cell specification: 2 to 9 bits,
0 to 3 unary MSBs and at most one less than the resolution, 0.5 µA to 50 µA
a unit with the reference at twice the unit, and 500 Ω to 50 kΩ. Within
them, the sizing refuses a shape with the field that it cannot meet:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Field
     - Refused when
   * - load.resistance
     - OUT at full code, full scale 5 % high into the load at res_wcs,
       leaves less than 0.416 V below the minimum supply for the switch,
       cascode and source (before any sweep), or the headroom margin at
       3.0 V is negative after the sweeps
   * - unit_current
     - no source size reaches the yield target of 0.999 with σ doubled, or
       no switch up to 32 µm wide keeps its source within its target at the
       current of the heaviest segment

Every other shape builds, with a switch pair for each of its segment
weights, and passes the invariants.

The list
--------

``tests/cases/shapes`` holds the shapes that CI signs off, each named after
its resolution, unary MSBs and unit current, all into 5 kΩ and 1 pF. The
list holds the smallest shape, every count of unary MSBs, a 16-unit segment,
units of 2 µA and 10 µA, and the 4-bit binary shape that failed NBL.a, NBL.b
and nmosi.d (review row R21). ``make signoff-shapes`` signs off each one of
up to 7 bits, which is every shape of the list.

.. list-table::
   :header-rows: 1
   :widths: 24 12 14 50

   * - Shape
     - Segments
     - Why listed
     - Segment weights
   * - bits2_unary0_5ua
     - 2
     - smallest
     - 2, 1
   * - bits4_unary0_5ua
     - 4
     - binary, NBL
     - 8, 4, 2, 1
   * - bits4_unary1_10ua
     - 4
     - 1 unary, 10 µA
     - 8, 4, 2, 1 (one unary segment of 8)
   * - bits4_unary3_10ua
     - 8
     - 3 unary, 10 µA
     - 7 × 2, 1
   * - bits6_unary2_2ua
     - 7
     - 16-unit segments, 2 µA
     - 3 × 16, 8, 4, 2, 1

Results
-------

From the clean-clone CI run of commit 3a7c454 on two cores (``make
signoff-shapes``, 146 s). The two shapes marked left out come from the CI
run of commit f656299, whose list still held them and whose dc deck still
selected KLU. Each figure is the worst over tt, ss_wcs and ff_bcs at
3.0 V. Every shape ended in ``SIGNOFF PASS`` with DRC, LVS and
the extraction clean, and the antenna check was clean on every macro.

.. list-table::
   :header-rows: 1
   :widths: 24 12 14 14 16 10 10

   * - Shape
     - Area (µm²)
     - dnl (LSB)
     - inl (LSB)
     - ifs_error_pct
     - fine_steps
     - Spec rows (s)
   * - bits2_unary0_5ua
     - 9,766
     - 5.8e-7
     - 3.6e-7
     - +0.010
     - 1
     - 12
   * - bits4_unary0_5ua
     - 11,376
     - 1.1e-5
     - 8.3e-6
     - +0.008
     - 1
     - 16
   * - bits4_unary1_10ua
     - 10,535
     - 2.3e-6
     - 5.8e-6
     - +0.007
     - 1
     - 16
   * - bits4_unary3_10ua
     - 14,972
     - 1.3e-6
     - 4.5e-6
     - +0.009
     - 1
     - 24
   * - bits6_unary2_2ua
     - 20,733
     - 2.1e-5
     - 4.0e-5
     - +0.006
     - 1
     - 59
   * - bits5_unary2_5ua (left out)
     - 14,588
     - 2.4e-6
     - 1.5e-5
     - +0.008
     - 1
     - 31
   * - bits7_unary3_2ua (left out)
     - 30,475
     - 4.4e-4
     - 3.6e-3
     - +0.005
     - 1
     - 151

The figures carry no mismatch, so they show the systematic errors of the
array, the mirror and the switches, which lie far inside the limits. The two
shapes left out took 3 min of the shape stage on two cores, against a stage
budget of 3 min for the rows of every shape. Both stay in the grid of
``make shapes``.

The grid
--------

``make shapes`` (``python -m dartile.shapes --jobs 3``) walks every
resolution from 2 to 9 and every unary count from 0 to 3 at 2 µA, 5 µA and
10 µA a unit, into 2.5 kΩ and into 5 kΩ with 1 pF, 174 points. Each point is
loaded, built into ``build/shapes/<name>`` and signed off through
``signoff/shape.toml``, and ``build/shapes/table.txt`` lists each point with
its area and the last line of its sign-off, or the refusal. A point that
the loader or the sizing refuses with a field named counts as refused, any
other stop of the build or a sign-off that does not pass as failed, and the
command fails when any point failed.

The grid was run once, ``python -m dartile.shapes --jobs 5`` on six cores
on commit 742d247 (the shapes' dc deck then as now, on the default solver),
in 41 min: 107 points passed, 78 were refused and 1 failed.

.. list-table::
   :header-rows: 1
   :widths: 16 14 30 40

   * - Unit
     - Load
     - Signed off
     - Refused
   * - 2 µA
     - 2.5 kΩ
     - 2 to 7 bits, and 8 bits with 2 or 3 unary MSBs
     - 8 bits with 0 or 1 unary MSB on unit_current (yield), 9 bits on
       load.resistance
   * - 2 µA
     - 5 kΩ
     - 2 to 7 bits
     - 8 and 9 bits on load.resistance
   * - 5 µA
     - 2.5 kΩ
     - 2 to 6 bits, and 7 bits with 2 or 3 unary MSBs
     - 7 bits with 0 or 1 unary MSB on unit_current (switch), 8 and 9 bits
       on load.resistance
   * - 5 µA
     - 5 kΩ
     - 2 to 6 bits
     - 7 to 9 bits on load.resistance
   * - 10 µA
     - 2.5 kΩ
     - 2 to 5 bits (less the failure below), and 6 bits with 2 or 3 unary
       MSBs
     - 6 bits with 0 or 1 unary MSB on unit_current (switch), 7 to 9 bits
       on load.resistance
   * - 10 µA
     - 5 kΩ
     - 2 to 5 bits
     - 6 to 9 bits on load.resistance

The loader refused the 12 points whose unary count is not below the
resolution. Of the 66 sizing refusals, 60 name load.resistance (for example
the 7-bit shape at 5 µA into 5 kΩ, whose OUT reaches 3.67 V at res_wcs
against a largest load of 3.52 kΩ) and 6 name unit_current. The areas run
from 9,041 µm² (2 bits at 10 µA) to 40,603 µm² (8 bits with 3 unary MSBs at
2 µA), and the 6-bit shape with 3 unary MSBs at 5 µA into 5 kΩ is the
phase-weight macro's 17,500 µm².

The one failure is the 4-bit shape with 3 unary MSBs at 10 µA into 2.5 kΩ.
Its dc bench stopped at ff_bcs with "timestep too small" on node seg2 at the
edge from code 10 to 11, 11 µs into the run, and its tt and ss_wcs runs
passed. The same run went through with the truncation error check at its
default (36 s in place of 10 s) or with reltol at 1e-4, and stopped again
with KLU. The shape into 5 kΩ is on the list and passes. The dc deck keeps
``trtol=1e4``, because the default would lengthen every phase-weight dc run
against a CI budget that the specification rows nearly fill, so the point
stands in ``signoff/pending`` as a miss.
