Thermometer decoder and switch drivers
======================================

The decoder cell turns the code into the gate signals of the switch pairs. It
is static CMOS on sg13_hv_nmos and sg13_hv_pmos, drawn from the kit's nmosHV
and pmosHV PCells, with no clock and no latch. It is built for the
segmentation in the segments section of the sizing report, which carries the
resolution N and the number of unary MSBs U of the cell specification. A
sizing report without that section, or with weights that do not follow from N
and U, stops the build with an error.

Logic
-----

The U unary MSBs (U = 0 to 3) are decoded into 2\ :sup:`U` - 1 thermometer
lines, and each of the B = N - U binary bits drives one segment. The S =
2\ :sup:`U` - 1 + B segments are numbered with the thermometer lines first,
then the binary bits from the heaviest. Thermometer line s is on when the
code of the U MSBs is greater than s. Every segment passes through three
stages:

1. a first gate whose output (``off``) is low while the segment is on,
2. an inverter (giving ``on``) beside an always-on pass gate (giving a copy of
   ``off`` delayed by about one gate),
3. two drivers, G from ``on`` and GB from the delayed ``off``.

The first gate of a thermometer line is derived from the MSB and the lines of
the lower bits. With h = 2\ :sup:`U - 1`, line h - 1 is on when the MSB is
set, a line s below it when the MSB is set or line s of the lower bits is on,
and a line s above it when the MSB is set and line s - h of the lower bits is
on. For three unary bits or fewer this gives only the gates below, and every
binary bit has an inverter as its first gate.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - U
     - Lines
     - First gates, line 0 first
   * - 0
     - 0
     - none
   * - 1
     - 1
     - inverter
   * - 2
     - 3
     - NOR2, inverter, NAND2
   * - 3
     - 7
     - NOR3, NOR2, AOI21, inverter, OAI21, NAND2, NAND3

The phase-weight decoder (N = 6, U = 3) decodes D5 to D3 into seven lines,
and D2, D1 and D0 drive the binary segments 7, 8 and 9 (weights 4, 2 and 1).

.. list-table::
   :header-rows: 1
   :widths: 12 28 30 30

   * - Segment
     - On when
     - First gate
     - Inputs
   * - 0
     - D5 or D4 or D3
     - NOR3
     - D5, D4, D3
   * - 1
     - D5 or D4
     - NOR2
     - D5, D4
   * - 2
     - D5 or (D4 and D3)
     - AOI21
     - D4 and D3, or D5
   * - 3
     - D5
     - inverter
     - D5
   * - 4
     - D5 and (D4 or D3)
     - OAI21
     - D4 or D3, and D5
   * - 5
     - D5 and D4
     - NAND2
     - D5, D4
   * - 6
     - D5 and D4 and D3
     - NAND3
     - D5, D4, D3
   * - 7, 8, 9
     - D2, D1, D0
     - inverter
     - D2, D1, D0

The gain-weight decoder (N = 3, U = 1) has three segments, each with an
inverter as its first gate: segment 0 (weight 4) from D2, and segments 1 and 2
(weights 2 and 1) from D1 and D0.

The binary bits pass through the same three stages as the thermometer lines,
so at a major carry the lines differ only by the delays of the first gates
and by the drivers' faster fall. In the phase-weight decoder the worst skew is
at the 8 to 7 carry, where G0 is the latest line because the NOR3 output rises through three series
PMOS devices.

Driver
------

G drives the switch device to OUT and is low while its segment is on. GB
drives the dump device and is high while its segment is on. Both switches are
PMOS, so the pair must never be off at once, which means G and GB must cross
in the lower half of the supply.

Each driver is an inverter with a 2.0 µm NMOS and a 1.0 µm PMOS. Its
switching threshold is low, so it begins to pull its output down early on a
rising input and begins to pull it up late on a falling input, and its output
falls faster than it rises. Whichever line of a pair falls therefore leads,
at turn-on (G falls) and at turn-off (GB falls) alike. The pass gate delays
the input of the GB driver by about as much as the second-stage inverter
delays the input of the G driver, so that GB, which is one inversion fewer
from the inputs, starts together with G. In a probe on the schematic at tt
and 3.3 V and at ss and 3.0 V, the two driver inputs crossed VDD/2 within
0.05 ns of each other, the pass gate side first. For segment 0 at tt and 3.3 V
(``signoff sim signoff/phase_weight.toml decoder --corner tt --at vdd=3.3``)
the lines cross VDD/2 at these times after the input edge:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Step
     - Falling line
     - Rising line
   * - 0 to 63 (turn-on)
     - G0 at 0.29 ns, 10% to 90% in 0.06 ns
     - GB0 at 0.36 ns, 10% to 90% in 0.16 ns
   * - 63 to 0 (turn-off)
     - GB0 at 0.44 ns, 10% to 90% in 0.13 ns
     - G0 at 0.64 ns, 10% to 90% in 0.15 ns

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Layer
     - Description
   * - VDD
     - Metal1
     - supply, rail over the ntap strip along the top edge
   * - VSS
     - Metal1
     - ground, rail over the ptap strip along the bottom edge
   * - D<N-1> to D0
     - Metal3
     - code inputs, CMOS levels, D<N-1> is the MSB, at the bottom edge
   * - G0 to G<S-1>
     - Metal3
     - gate of the switch device to OUT of each segment, low when on, at the
       top edge
   * - GB0 to GB<S-1>
     - Metal3
     - gate of the dump device of each segment, high when on, at the top edge

The port order is VDD, VSS, the inputs from the MSB down, then G0, GB0, G1,
GB1 and so on. For the phase-weight decoder that is D5 to D0 and G0, GB0 to
G9, GB9, and for the gain-weight decoder D2 to D0 and G0, GB0 to G2, GB2.

Devices
-------

Every device has L = 0.45 µm and one finger. Each gate input is one PMOS
over one NMOS, so a decoder with F first-gate inputs in all holds F + 4S
devices of each type.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Segmentation
     - Segments
     - First-gate inputs
     - Devices of each type
   * - N = 2, U = 0 or 1
     - 2
     - 2
     - 10
   * - gain-weight, N = 3, U = 1
     - 3
     - 3
     - 15
   * - phase-weight, N = 6, U = 3
     - 10
     - 20
     - 60
   * - N = 9, U = 3 (the loader's upper end)
     - 13
     - 23
     - 75

The phase-weight cell holds these gates.

.. list-table::
   :header-rows: 1
   :widths: 26 10 20 20 24

   * - Gate
     - Count
     - PMOS W (µm)
     - NMOS W (µm)
     - Devices
   * - NOR3
     - 1
     - 3.2 in series
     - 0.8
     - 6
   * - NOR2
     - 1
     - 2.4 in series
     - 0.8
     - 4
   * - AOI21
     - 1
     - 2.4
     - 1.2 in series, 0.8
     - 6
   * - OAI21
     - 1
     - 2.4 in series, 1.6
     - 1.2
     - 6
   * - NAND2
     - 1
     - 1.6
     - 1.2 in series
     - 4
   * - NAND3
     - 1
     - 1.6
     - 1.6 in series
     - 6
   * - first-stage inverter
     - 4
     - 1.6
     - 0.8
     - 8
   * - second-stage inverter
     - 10
     - 1.6
     - 0.8
     - 20
   * - pass gate (PMOS gate on VSS, NMOS gate on VDD)
     - 10
     - 0.8
     - 0.8
     - 20
   * - G and GB drivers
     - 20
     - 1.0
     - 2.0
     - 40

Layout
------

Each PMOS stands in a row under the VDD rail, above the NMOS of the same gate
input, and one poly line joins the two gates through a routing channel. In
the pass gates the two gates are on different nets, so their poly stops at
the channel's VSS and VDD tracks. The channel holds one Metal2 track per net.
PMOS sources and drains reach their tracks on Metal1 and NMOS ones on Metal3,
so a column never carries two wires on one layer. The inputs leave the
channel on Metal3 to the bottom edge, each at the first column whose gate it
drives, and the gate lines leave to the top edge at the column of their
driver. A contacted ntap strip under the VDD rail and a contacted ptap strip
under the VSS rail run the full width, so every device lies within a few µm
of its tie. The columns are placed at a 1.40 µm pitch in the order of the gate
list, so the cell width follows the device count, and the channel takes as
many tracks as the left-edge packing of the nets needs. The phase-weight cell
is 85.73 µm by 14.20 µm (1,217 µm² in the sign-off report).

Bench
-----

``benches/decoder.sp`` drives the decoder at VDD from ideal sources, which
stand in for the macro's input pins. Each gate line is loaded with an
sg13_hv_pmos device of its switch size from the sizing parameters (switch_w8
for segments 0 to 6, switch_w4, switch_w2 and switch_w1 for 7, 8 and 9, L =
switch_l), with its source at vout_worst (1.92 V), its drain at
vout_full_scale (1.82 V) and its bulk at VDD, the operating point of a
conducting switch.

In a probe on the schematic at tt and 3.3 V, a transient through all 64 codes
with 3 ns holds took 52 s at the project's reltol of 1e-5, so the deck does
two analyses. A DC sweep of the
code from 0 to 63 gives the settled level of every line at every code. A
transient holds the codes 0, 63, 0, 7, 8, 7, 31, 32 and 31 for 4 ns each, with
0.2 ns input edges, so that both carries are crossed in both directions and
every pair switches both ways at the full-scale steps. The deck writes both
with wrdata, and ``dartile.measure decoder`` reads them from the run folder.
A missing file, a short file, a line that does not parse, time that does not
increase, a VDD at or below 0 V, a transient whose holds miss one of the four
carries or repeat one, and a transient in which no G and GB pair crosses
each stop it with an error.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Definition
   * - pattern_ok
     - 1 when every gate line is within 10% of VDD of its intended rail at
       each of the 64 DC codes and at the end of each transient hold, else 0
   * - skew_ns
     - at each of the 7 to 8, 8 to 7, 31 to 32 and 32 to 31 transitions, the
       last VDD/2 crossing of each line that switches, latest minus earliest,
       worst of the four
   * - crossing_frac
     - the highest voltage at which G and GB of one segment cross, over
       every segment and every transition, divided by VDD

One run takes about 13 s to 16 s with extraction and netlisting, of which the
transient is about 9 s and the DC sweep about 2 s.

The bench and its measures are written for the phase-weight decoder. The
gain-weight decoder has no bench in the sign-off configuration yet. Its
schematic is swept through the 8 codes in a DC analysis at tt, at 3.0 V and
3.3 V, by a unit test that applies the bench's pattern check
(``measure.pattern_ok`` with the gain-weight segmentation) to every gate line
(``.venv/bin/python -m pytest tests/test_decoder.py -k gain_weight_dc``).

Results
-------

From ``signoff run signoff/phase_weight.toml`` (``make check``), on
the extracted cell, with the switch widths of the current sizing, over the 15 corners of the specification at 3.0 V and 3.3
V (30 runs a row). The resistor corner does not change the figures.

.. list-table::
   :header-rows: 1
   :widths: 20 14 22 22 22

   * - Row
     - Limit
     - Least
     - Greatest
     - Worst at
   * - decoder_pattern
     - at least 1
     - 1
     - 1
     - every corner
   * - decoder_skew
     - at most 1 ns
     - 0.224 ns (ff, 3.3 V)
     - 0.344 ns (ss, 3.0 V)
     - ss, 3.0 V
   * - decoder_crossing
     - at most 0.5
     - 0.225 (ff, 3.3 V)
     - 0.278 (ss, 3.0 V)
     - ss, 3.0 V

DRC, LVS (120 devices, 28 ports) and extraction (196 fF of wiring) pass in the
same run.
