Output measures
===============

The dc, step and mc benches of a macro write their waveforms with ngspice's
wrdata (wr_singlescale and wr_vecnames), and ``python -m dartile.measure
BENCH`` computes their figures from the run folder as a ``post`` script. The
figures are defined in the Specification section of the architecture
document. The measures depend only on the files below, not on how a deck
produced them, and read the macro from the files themselves: the resolution
N is the number of code bit columns, and the unary bits U and the nominal
unit current are constant columns that the bench include writes. The same
measures therefore serve phase-weight, gain-weight and every shape. Below,
FS = 2^N − 1 is the full-scale code.

Files
-----

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - File
     - Contents
   * - ``dc_tran.txt``
     - time, v(vdd), v(iref), v(out), i(vrtn), i(vsupply), the code bits
       v(dN−1) to v(d0), unit_current, unary_msbs. A quasi-static transient
       through codes 0 to FS in order, every code held for the same time.
   * - ``mc_tran.txt``
     - as ``dc_tran.txt``, through code 0, each binary bit alone and each
       count of thermometer lines alone (0, 1, 2, 4, 8, 16, 24, 32, 40, 48
       and 56 for phase-weight)
   * - ``step_tran.txt``
     - time, v(vdd), v(iref), v(out), the code bits, the gate line that
       turns on at the midscale carry (v(xdut.g3) for phase-weight),
       unit_current, unary_msbs. Codes 0 (short), FS, 0, then the two codes
       of each major carry, FS held twice as long as each of the others.
   * - ``step_dc.txt``
     - as ``dc_tran.txt``, through code 0, the codes of each major carry and
       FS, each held for the same time; the last row of each hold is the DC
       value of that code
   * - ``cells.spice``
     - the extracted netlist that signoff writes into every run folder
   * - ``superposition_tran.txt``
     - as ``dc_tran.txt``, through the 11 codes of the mc bench and then
       codes 0 to 63, in one mismatch sample

i(vrtn) is the output current and −i(vsupply) the supply current. A hold is
a run of rows in which every input is within 2 % of VDD of a rail and the
code stays the same. The value of a code is the last row of its hold. The
codes of the holds must be exactly the expected sequence, and each hold must
last its share of the common hold length within 10 %, else the run is
refused. The major carries are the first step of the unary segments,
2^(N−U) − 1 to 2^(N−U), where U is at least 1, and the midscale carry,
2^(N−1) − 1 to 2^(N−1), where it is another (7 to 8 and 31 to 32 for
phase-weight, 3 to 4 alone for gain-weight). A file whose columns are not
these in this order, whose unary_msbs is not a constant whole number from 0
to N − 1, or whose unit_current is not a constant above zero is refused, and
so is a step run whose two files name different macros.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 10 24 66

   * - Bench
     - Figure
     - Definition
   * - dc
     - dnl_lsb, inl_lsb
     - largest \|DNL(k)\| for k = 1 to FS and largest \|INL(k)\| for k = 0
       to FS, with LSB = (I(FS) − I(0)) / FS
   * - dc
     - ifs_ua, idd_ua
     - I(FS), and the largest supply current over the holds, in µA
   * - dc
     - ifs_error_pct
     - (I(FS) / (FS · unit_current) − 1) · 100, in percent
   * - dc
     - fine_up, monotonic
     - 1 when every step inside each MSB code goes up, or every step of the
       transfer goes up, else 0
   * - dc, mc
     - dnl_A_B for each major carry A to B
     - signed DNL(B) (dnl_7_8 and dnl_31_32 for phase-weight)
   * - step
     - settle_rise_ns, settle_fall_ns, settle_ns
     - from the input edge to the last instant at which v(out) lies outside
       ±0.5 LSB of its DC value, for 0 to FS, FS to 0, and the larger
   * - step
     - hold_error_lsb
     - largest \|v(out) − DC value\| from 100 ns after the edge to the end
       of the hold, in LSB, over 0 to FS, FS to 0 and each major carry
   * - step
     - glitch_A_B_pvs for each major carry, the midscale carry first
     - area of v(out) outside the band between the DC values of the two
       codes over the 100 ns after the edge, in pV·s
   * - step
     - decoder_delay_ns
     - from the midscale carry's edge to the VDD/2 fall of the gate line
       that turns on there
   * - step
     - rl_ohm
     - v(out) / i(vrtn) of the DC value at FS
   * - step
     - c_wiring_pf, settle_estimate_ns
     - extracted capacitance from OUT and the segment nodes, taken
       together, to every other net of the one subcircuit with OUT and RTN
       ports, and ln(2 FS) · rl_ohm · (1 pF + c_wiring_pf) +
       decoder_delay_ns (ln(126) for phase-weight)
   * - step
     - settle_estimate_ratio
     - settle_estimate_ns / settle_rise_ns; a rising settle time of zero or
       less refuses the run
   * - superposition
     - superposition_error_lsb
     - largest difference between the superposed transfer and the full
       count of the same sample, in LSB of the full count
   * - mc
     - good
     - 1 when the superposed transfer is monotonic with dnl_lsb at most the
       limit (inclusive), else 0
   * - mc
     - dnl_lsb, inl_lsb, ifs_ua
     - as for dc, from the superposed transfer

The input edge is the earliest VDD/2 crossing of the input bits that change.
The DC value of a code is v(out) at the end of its hold in ``step_dc.txt``,
and the LSB in volts is (V(FS) − V(0)) / FS of those values. The settling instant is
interpolated linearly onto the band edge. When v(out) is still outside the
band at the end of the hold, the settle time is the whole hold after the
edge, so the row fails rather than reading short. The glitch area is exact
for the piecewise linear waveform, because each segment is split where it
crosses a band edge.

The mc bench gives 1 + (N − U) + (2^U − 1) currents, 11 for phase-weight.
The transfer over every code is built by superposition, I(k) = I(0) plus,
for every binary bit b set in k, I(2^b) − I(0), plus I(m · 2^(N−U)) − I(0)
with m = k >> (N − U) when m is not 0. The limit
of good is given on the command line (``--dnl-limit``), which mc requires and
the other benches refuse.

Refused runs
------------

A run is refused with an error, and prints no figure, when:

- a file is missing, a line does not parse, or the columns differ from
  those above;
- time does not increase from row to row, or VDD is at or below 0 V;
- the holds do not carry the expected codes in order, or a hold is too short
  (see above), or a measured hold ends less than 100 ns after its edge;
- any row of any file carries a number that is not finite, or v(iref) or
  v(out) outside −0.1 V to VDD + 0.1 V, or a value read as DC (the last row
  of a hold) carries i(vrtn) below −0.1 µA or above 1 mA, or a supply
  current not above 0 or above 2 mA. Currents inside an edge are not
  bounded, because charge moves through OUT there. The error names the code
  and the value. A false operating point of the self-biased mirror puts
  VCAS, the IREF pin, near −3e15 V and is caught here;
- I(63) is not above I(0), V(63) is not above V(0), a changing input does not
  cross VDD/2, or v(xdut.g3) does not fall at the 31 to 32 carry.

Tests
-----

``tests/test_transfer.py`` reads hand-made runs in ``tests/cases/measure``
(``dc_known``, ``mc_linear`` and ``step_pole``) and variants written in the
same formats. The hand calculations that they are compared with are a
transfer with known DNL and INL and one falling fine-bit step, single-pole
steps whose settle time is ln(126) τ plus the delay, a slow tail that leaves
0.4 LSB at the end of the hold, triangular glitches of known area, and a
transfer that is exactly linear in the segment currents, whose superposed
figures equal those of the full sweep, and a hand-made extracted netlist
whose output nets carry 100 fF to other nets.
