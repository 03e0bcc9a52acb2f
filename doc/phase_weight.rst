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
the extracted macro (see Macro benches). Its LEF abstract, xschem symbol,
Verilog-A model and datasheet are described on the page Macro views.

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
mismatch samples at ss_wcs, from ``signoff run signoff/phase_weight.toml``
at commit 078c1c1, which ended in SIGNOFF PASS. The benches and the figures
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
     - 0.00027 LSB
     - ss_wcs, 3.0 V
   * - inl
     - at most 0.5 LSB
     - 0.0024 LSB
     - ff_wcs, 3.0 V
   * - full_scale
     - 299.25 µA to 330.75 µA
     - 314.99 µA to 315.03 µA
     - over all corners
   * - settling
     - at most 100 ns
     - 34.7 ns
     - ff_wcs, 3.0 V
   * - supply_current
     - at most 400 µA
     - 330.04 µA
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
     - at most 0.15 LSB
     - 0.136 LSB
     - ff_wcs, 3.0 V
   * - dnl_ss_typ (project)
     - at most 0.3 LSB
     - 0.00018 LSB
     - ss_typ, 3.3 V
   * - settle_estimate (project)
     - ratio 0.8 to 1.2
     - 0.990 and 1.020
     - tt, 3.0 V and 3.3 V
   * - mc_spread (project)
     - 0.02034 LSB to 0.04067 LSB
     - 0.0320 LSB
     - ss_wcs, 3.0 V, sigma of 40 samples
   * - mc_full_scale (project)
     - 299.25 µA to 330.75 µA
     - 310.46 µA to 318.11 µA
     - ss_wcs, 3.0 V, every sample
   * - superposition_error (project)
     - at most 0.01 LSB
     - 0.0027 LSB
     - ss_wcs, 3.0 V, 2 samples
   * - area (stretch)
     - at most 20,000 µm²
     - 17,500 µm²
     - bounding box
   * - glitch_31_32 (stretch)
     - none
     - 1.07 pV·s to 14.6 pV·s
     - largest at ff_wcs, 3.0 V
   * - mc_yield_2v7 (stretch)
     - at least 0.95
     - 1 (40 of 40)
     - ss_wcs, 2.7 V

The gradient rows hold the transfer under the stated threshold gradient
at tt and 3.3 V (see Threshold gradient study). In the clean-clone CI run
of commit 65c6339, which ended in SIGNOFF PASS, gradient_inl read
0.041 LSB against 0.5 LSB and gradient_dnl 0.042 LSB against 0.3 LSB, and
the row_major_gradient fault was caught at 2.312 LSB.

The temperature rows hold the dc and step rows at ss_wcs and ff_wcs, and
the unit rows at ss_bcs and ss_wcs, at 3.0 V and at −40 °C and 125 °C, in
the same run.

.. list-table::
   :header-rows: 1
   :widths: 28 24 20 28

   * - Row
     - Limit
     - Worst
     - Where
   * - dnl_temp
     - at most 0.3 LSB
     - 0.00045 LSB
     - ss_wcs, 125 °C
   * - inl_temp
     - at most 0.5 LSB
     - 0.0035 LSB
     - ff_wcs, 125 °C
   * - full_scale_temp
     - 299.25 µA to 330.75 µA
     - 314.99 µA to 315.01 µA
     - ss_wcs and ff_wcs, 125 °C
   * - supply_current_temp
     - at most 400 µA
     - 330.05 µA
     - ff_wcs, 125 °C
   * - fine_steps_temp
     - 1
     - 1
     - every point
   * - settling_temp
     - at most 100 ns
     - 35.7 ns
     - ff_wcs, 125 °C
   * - hold_error_temp
     - at most 0.15 LSB
     - 0.142 LSB
     - ff_wcs, 125 °C
   * - unit_current_temp
     - 4.75 µA to 5.25 µA
     - 4.99995 µA to 4.99999 µA
     - ss_bcs, −40 °C, and ss_wcs, 125 °C
   * - unit_source_margin_temp
     - at least 0.1 V
     - 0.151 V
     - ss_bcs, 125 °C
   * - unit_cascode_margin_temp
     - at least 0.1 V
     - 0.275 V
     - ss_wcs, 125 °C

The hold error is the tightest margin, 0.142 LSB against 0.15 LSB at ff_wcs,
125 °C and 3.0 V. It is the slow tail of the decoupled bias lines after the
0 to 63 step (design review rows R15, R18 and R25). The spread of the carry
DNL, 0.0320 LSB, lies within 10 % of √15 · σ(Iu)/Iu = 0.0291 LSB from the
sizing report.
