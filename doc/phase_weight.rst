Phase-weight DAC
================

The phase-weight macro is a 6-bit segmented current-steering DAC on the
sg13_hv thick-oxide devices. D5 to D3 drive seven unary segments of eight
units through a thermometer decoder, and D2 to D0 drive binary segments of
four, two and one unit. The unit current is 5 µA, so code 63 gives 315 µA into
the 5 kΩ rppd load inside the macro. Its primitives are drawn and signed off
as cells of their own: the unit source and dummy cells, the cascode mirror,
the switch pairs, the rppd unit and load, the guard rings (in ``ring_tile``)
and the decoder. The tiled macro is built by the tiler and router and signed
off in drc, lvs and pex (see the pages Tiler and macro floorplan and Macro
router), and its dc, step and mc benches measure the specification rows on
the extracted macro (see Macro benches). Its datasheet is not built yet and
stands in ``signoff/pending``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Type
     - Description
   * - VDD
     - supply
     - 3.3 V nominal, 3.0 V minimum
   * - VSS
     - ground
     - substrate, decoder and dump return
   * - IREF
     - input
     - 10 µA reference current, drawn out of the pin by a sink to VSS
   * - D5 to D0
     - input
     - code, CMOS levels between VSS and VDD, D5 is the MSB
   * - OUT
     - output
     - output node and top of the 5 kΩ load
   * - RTN
     - return
     - bottom of the load, must be tied to VSS

RTN is a pin only so that a testbench can measure the output current through
a 0 V source. It must be tied to VSS at the next level. The headroom budget
holds only with RTN at VSS, because OUT reaches 1.82 V at code 63 at res_wcs
with full scale 5 % high, and any potential on RTN adds to that. With RTN at
0.8 V the source and cascode devices leave saturation at 3.0 V and ss (design
review row R14).

Macro
-----

The tiled macro is described on three pages. Tiler and macro floorplan gives
the floorplan, the dealing of the core, the shapes that the tiler accepts and
the results of the build and of sign-off. Macro router gives the tracks, the
channels, the supply trunks and the wire widths. Macro build command gives
the command line, its outputs and errors, the make targets and the planted
faults.

Results
-------

The extracted macro meets every row of the specification. The figures below
are the worst over the 15 corners at 3.0 V and 3.3 V, or over the 40
mismatch samples at ss_wcs, from the spec stage of ``signoff run
signoff/phase_weight.toml`` at commit 6eba406. The benches and the figures
are described on the pages Macro benches and Output measures.

.. list-table::
   :header-rows: 1
   :widths: 22 24 20 34

   * - Row
     - Limit
     - Worst
     - Where
   * - dnl
     - at most 0.3 LSB
     - 0.00042 LSB
     - ff_wcs, 3.0 V
   * - inl
     - at most 0.5 LSB
     - 0.0032 LSB
     - ff_wcs, 3.0 V
   * - full_scale
     - 299.25 µA to 330.75 µA
     - 314.99 µA to 315.04 µA
     - over all corners
   * - settling
     - at most 100 ns
     - 38.0 ns
     - ff_wcs, 3.0 V
   * - supply_current
     - at most 400 µA
     - 330.06 µA
     - ff_bcs, 3.3 V
   * - mc_yield
     - at least 0.95
     - 1 (40 of 40)
     - ss_wcs, 3.0 V
   * - fine_steps
     - 1
     - 1
     - every corner
   * - hold_error (project)
     - at most 0.25 LSB
     - 0.241 LSB
     - ff_wcs, 3.0 V
   * - settle_estimate (project)
     - ratio 0.8 to 1.2
     - 0.946
     - tt, 3.0 V
   * - mc_spread (project)
     - 0.02034 LSB to 0.04067 LSB
     - 0.0284 LSB
     - ss_wcs, 3.0 V, sigma of 40 samples
   * - mc_full_scale (project)
     - 299.25 µA to 330.75 µA
     - 311.63 µA to 318.14 µA
     - ss_wcs, 3.0 V, every sample
   * - superposition_error (project)
     - at most 0.01 LSB
     - 0.0036 LSB
     - ss_wcs, 3.0 V, 2 samples
   * - area (stretch)
     - at most 20,000 µm²
     - 17,308 µm²
     - bounding box
   * - glitch_31_32 (stretch)
     - none
     - 1.4 pV·s to 22.6 pV·s
     - largest at ff_wcs, 3.0 V
   * - mc_yield_2v7 (stretch)
     - at least 0.95
     - 1 (40 of 40)
     - ss_wcs, 2.7 V

The hold error is the tightest margin. At ff_wcs and 3.0 V the output is
still 0.24 LSB from its DC value 100 ns after the full-scale step, which is
the slow tail of the decoupled bias lines (design review rows R15 and R18).
The spread of the carry DNL, 0.0284 LSB, lies within 3 % of √15 · σ(Iu)/Iu =
0.0291 LSB from the sizing report.
