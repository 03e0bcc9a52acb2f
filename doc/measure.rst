Output measures
===============

The dc, step and mc benches of the phase-weight macro write their waveforms
with ngspice's wrdata (wr_singlescale and wr_vecnames), and
``python -m dartile.measure BENCH`` computes their figures from the run
folder as a ``post`` script. The figures are defined in the Specification
section of the architecture document. The measures depend only on the files
below, not on how a deck produced them.

Files
-----

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - File
     - Contents
   * - ``dc_tran.txt``
     - time, v(vdd), v(iref), v(out), i(vrtn), i(vsupply), v(d5) to v(d0).
       A quasi-static transient through codes 0 to 63 in order, every code
       held for the same time.
   * - ``mc_tran.txt``
     - as ``dc_tran.txt``, through codes 0, 1, 2, 4, 8, 16, 24, 32, 40, 48
       and 56
   * - ``step_tran.txt``
     - time, v(vdd), v(iref), v(out), v(d5) to v(d0), v(xdut.g3). Codes 0
       (short), 63, 0, 7, 8, 31 and 32, code 63 held twice as long as each
       of the last five.
   * - ``step_dc.txt``
     - as ``dc_tran.txt``, through codes 0, 7, 8, 31, 32 and 63, each held
       for the same time; the last row of each hold is the DC value of that
       code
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
refused. The mc codes are derived from the segmentation (code 0, each binary
bit alone, then 1 to 7 thermometer lines alone).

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
     - largest \|DNL(k)\| for k = 1 to 63 and largest \|INL(k)\| for k = 0
       to 63, with LSB = (I(63) − I(0)) / 63
   * - dc
     - ifs_ua, idd_ua
     - I(63), and the largest supply current over the 64 holds, in µA
   * - dc
     - fine_up, monotonic
     - 1 when every step inside each MSB code goes up, or every step of the
       transfer goes up, else 0
   * - dc, mc
     - dnl_7_8, dnl_31_32
     - signed DNL(8) and DNL(32)
   * - step
     - settle_rise_ns, settle_fall_ns, settle_ns
     - from the input edge to the last instant at which v(out) lies outside
       ±0.5 LSB of its DC value, for 0 to 63, 63 to 0, and the larger
   * - step
     - hold_error_lsb
     - largest \|v(out) − DC value\| from 100 ns after the edge to the end
       of the hold, in LSB, over 0 to 63, 63 to 0, 7 to 8 and 31 to 32
   * - step
     - glitch_31_32_pvs, glitch_7_8_pvs
     - area of v(out) outside the band between the DC values of the two
       codes over the 100 ns after the edge, in pV·s
   * - step
     - decoder_delay_ns
     - from the 31 to 32 edge to the VDD/2 fall of v(xdut.g3)
   * - step
     - rl_ohm
     - v(out) / i(vrtn) of the DC value at code 63
   * - step
     - c_wiring_pf, settle_estimate_ns
     - extracted capacitance from OUT and the ten segment nodes, taken
       together, to every other net, and ln(126) · rl_ohm · (1 pF +
       c_wiring_pf) + decoder_delay_ns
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
and the LSB in volts is (V(63) − V(0)) / 63 of those values. The settling instant is
interpolated linearly onto the band edge. When v(out) is still outside the
band at the end of the hold, the settle time is the whole hold after the
edge, so the row fails rather than reading short. The glitch area is exact
for the piecewise linear waveform, because each segment is split where it
crosses a band edge.

The mc bench gives 11 currents. The 64-code transfer is built by
superposition, I(k) = I(0) plus, for every binary bit b set in k,
I(2^b) − I(0), plus I(8m) − I(0) with m = k >> 3 when m is not 0. The limit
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
