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
