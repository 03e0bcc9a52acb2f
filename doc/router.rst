Macro router
============

The router draws every wire of the macro that lies outside the primitives.
It reads the floorplan that the tiler has placed and draws the drain taps of
the units, the row straps and bias spines, the drain and gate channels, the
supply trunks, the wiring of the switch row and the edge pins. Routing runs
on fixed tracks. Metal2 runs across and Metal3 runs up and down, each track
0.3 µm wide at a pitch of 0.6 µm, and every coordinate is snapped to the
kit's 5 nm grid. Over the array the drain lines run on Metal4, above a
Metal3 shield. Metal1 is used for the supply rails, the trunks and short
stubs into the primitives. The router runs no design-rule check of its own,
and the kit's DRC deck in signoff is the check.

Drain taps
----------

Each unit's drain bar is extended on Metal1 down and across to a via stack
(via1, via2 and via3 with 0.5 µm Metal2 and Metal3 landings) 2.3 µm below the
cell origin. The tap runs 0.2 µm below the cell outline, one Metal1 space
above the VDD rail of the row below, so that it stays 0.65 µm from the VG
strap. The stack stands in one of the drain slots of the cell, at 0.55 µm +
k · 0.6 µm from the cell's left edge with k from 0 to 8, so each core column
has 9 drain slots. In each column the drain nets present (seg0 upwards, then
VSS for the spare) take the slots from the left in that order. A drain line
at the slot runs from the net's track in the drain channel up to the highest
unit of that net in the column and meets the via3 of every unit of the net on
its way. It runs on Metal3 up to the top of the drain channel and on Metal4
from there, with a via3 at the change.

Bias shield
-----------

A Metal3 strip at VDD lies over the VG and VCAS straps of every core row,
from the left edge of the core to the right side of the ntap ring, where a
via2 and a via1 tie it to the ring. The Metal4 drain lines cross the straps
over the shield. Every unit's drain swings by about 0.6 V at a full-scale
step, and each crossing of a drain line over a strap coupled that step into
the bias lines. In the extraction of the macro with Metal3 drain lines over
the straps, the segment nodes carried 21.3 fF to VG and 16.5 fF to VCAS. With
the shield and the lower tap they carry 10.2 fF to each, most of it inside
the unit cells, and the hold error at ff_wcs, 125 °C and 3.0 V fell from
0.246 LSB to 0.140 LSB (see Cascode mirror). The phase-weight core needs at most 7 slots in a column. A column
that needs more than 9 stops the build with a router error, and the 9-bit
limit of the specification loader keeps every accepted shape within them.

Row straps and spines
---------------------

Every unit cell draws its VG and VCAS straps on Metal2 across its full width,
so the straps of a core row join by abutment. The router extends each row's
two straps to the left, over the left dummy column and the ntap ring, to two
Metal3 spines outside the ring, and lands each on its spine with a via2. The
VCAS spine lies 1.0 µm outside the N-well edge and the VG spine one track
pitch further out. The dummy cells hold no Metal2, so the straps cross them
freely (see Unit source and dummy cells).

The VG spine is joined to the mirror's own VG line on Metal1 by a via stack
and a Metal3 jog at the height of the lowest VG strap. The router stops with
an error if the mirror's Metal1 does not reach that height. The mirror's
Metal2 VCAS strap is extended right to the VCAS spine, which covers every
row's VCAS strap and the mirror's strap and continues upwards past the array
to the top edge, where it is the IREF pin. Where the mirror's strap comes
within 0.54 µm of a row's VG or VCAS strap (a 2 µA unit puts it level with
the first rows), it jogs beside the mirror onto the nearest VCAS strap
instead, and the mirror's supply link keeps clear of that height.
The mirror's VDD column is joined to the left side of the ntap ring by a
0.5 µm Metal2 link with a via1 on the ring, at the middle of the highest grid
row that both reach.

Channels
--------

Two channels are routed. The drain channel lies between the ntap ring and the
switch row and joins the drain lines of the core columns to the S pins of the
switch pairs. The gate channel lies between the switch row and the decoder
and joins the decoder's G and GB outputs to the gates of the switch pairs.

Each net of a channel gets one Metal2 track, which spans its terminals and is
at least 0.5 µm long. Every terminal is a Metal3 line from the track to the
terminal's end. A via2 joins the line to the track, and lines of one net
closer than a pitch are joined on Metal3 and share one via2.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Channel
     - Top terminals
     - Bottom terminals
   * - drain
     - one for each column and drain net, at its slot, ending at the net's
       highest drain via in the column
     - the S pin of each switch pair, with a via2 0.2 µm below the top of
       the pin, and a via1 from the spare's VSS track onto the VSS trunk
   * - gate
     - the G and GB pins of each switch pair, with a via2 0.2 µm above the
       bottom of the pin
     - the G and GB pins of the decoder on Metal3, ending 0.25 µm below the
       top of the pin

Tracks are assigned from the top of the channel by the left-edge rule. The
nets are sorted by the left end of their track. Each track takes, from left
to right, every remaining net that starts at least 0.6 µm past the end of
the last net on that track and whose vertical constraints are met. The
channel is as tall as its number of tracks times the pitch.

The vertical constraints keep the Metal3 lines of different nets apart. A
top terminal that lies closer than a pitch (0.6 µm) in x to a bottom terminal
of another net would overlap it on Metal3 unless the top terminal's net has
the higher track, so that net must be given its track first. The spare's via1
terminal takes no part. Two terminals of different nets on the same side
closer than a pitch are refused with an error. When a pass over the
remaining nets places none, the constraints form a cycle and the router
stops with an error, which the tiler answers by moving the switch row (see
Tiler and macro floorplan).

In the phase-weight macro the drain channel has 11 tracks, one for each of
the ten segments and one for the spare's VSS, and the gate channel packs its
20 nets into 5 tracks. These counts were read from the channel plans of the
build.

Supply trunks
-------------

Every grid row's VDD rail is drawn on Metal1 across the array and out to both
sides of the ntap ring, 0.06 µm wider on each side than the rail of the cells.
The VDD pin lands on the top side of the ring through three via1. The VDD
trunk on Metal1 runs up just right of the switch row, from the decoder's VDD
rail to the bottom side of the ntap ring, with a Metal1 bar over to the ring
when the trunk lies to the right of it. The VDD rails of the switch pairs are
joined cell to cell and out to the trunk. The switch pairs are of unequal
height, so their N-wells step and each ntap strip, with the buried layer
that its PCell draws, sits at its own height. The router draws one N-well and
one thick-oxide box over the whole row, from its lowest well bottom to its
highest top, and one nBuLay box round every ntap strip and the buried layer
that the kit's deck generates in that well (the well sized −1.5 µm, then
+0.5 µm). The row thus holds one rectangle of buried layer inside one
rectangle of well, at least 0.41 µm from its edge, whatever the widths and
order of the switches. Joint bridges as tall as the taller strip left
NBL.a, NBL.b and nmosi.d errors at a step down and an isolated p-well piece
in the extraction (review row R21). ``guard_ring.well_faults`` derives the
buried layer the same way, and the switch pair tests build five shapes at
four unary switch widths and require no fault.

The VSS trunk on Metal1 runs from the bottom side of the ptap ring up to the
drain channel's VSS track. The VSS rail of the switch pairs is bridged on
Metal1 from the trunk to past the right end of the row, and the load's ptap
joins it on Metal2 over the VDD trunk. The decoder's VSS rail drops to the
ptap ring through six Metal1 bars 1 µm wide, and the mirror's VSS pin drops
to the ring on Metal1. The VSS pin, 2 µm of Metal2 like the VDD pin, lands
on the top side of the ptap ring through three via1.

Output and edge pins
--------------------

The OUT bus runs on Metal3 over the switch row, from the left end of the row
to the right edge of the macro. Each switch pair's Metal2 OUT strap is joined
to it by about one via2 per µm of strap, and the load's OUT head by four via
stacks. The load's RTN head is joined by four via1 to a Metal2 bar out to
the right edge. The code inputs run on Metal3 straight down from the
decoder's input pins to the bottom edge. The pins are listed on the page
Tiler and macro floorplan.

Wire widths
-----------

.. list-table::
   :header-rows: 1
   :widths: 28 14 12 22 24

   * - Wire
     - Layer
     - Width (µm)
     - Largest DC current
     - Limit
   * - OUT bus
     - Metal3
     - 1.3
     - 315 µA (code 63)
     - 2.6 mA
   * - RTN
     - Metal2
     - 1.0
     - 315 µA (code 63)
     - 2.0 mA
   * - VDD pin
     - Metal2
     - 2.0
     - 330 µA
     - 4.0 mA, three via1 1.2 mA
   * - ntap ring
     - Metal1
     - 1.0
     - 330 µA
     - 1.0 mA
   * - grid-row VDD rails
     - Metal1
     - 1.06
     - 40 µA
     - 1.06 mA
   * - drain lines and drain tracks
     - Metal3, Metal2
     - 0.3
     - 40 µA
     - 0.6 mA
   * - switch-row VSS rail
     - Metal1
     - 0.66
     - 315 µA (code 0)
     - 0.66 mA
   * - VSS trunk and ptap ring
     - Metal1
     - 1.0
     - 320 µA
     - 1.0 mA
   * - VSS pin
     - Metal2
     - 2.0
     - 320 µA
     - 4.0 mA, three via1 1.2 mA

The limits are those of the kit's SG13G2 Process Specification (Rev. 1.2),
section 2.15, Maximum Current Densities, for 11 years at 105 °C. Metal1 may
carry 1 mA/µm when wider than 0.36 µm and 0.36 mA when narrower. Metal2 and
Metal3 may carry 2 mA/µm when wider than 0.3 µm and 0.6 mA at 0.2 µm to
0.3 µm. Each via1 and via2 may carry 0.4 mA and each contact 0.3 mA. The
currents are those of the schematic operating point at tt and 3.3 V on the
page Tiler and macro floorplan. The VSS wires carry the supply current less
the 10 µA that leaves through IREF, and the drain wires carry at most one
unary segment (eight units).

The table compares each width with its limit for DC currents only, and no
check in signoff or in the tests covers current density. The smallest margin is in the
switch-row VSS rail, which carries the whole dumped current at code 0, so the
router widens the rail's bridge 0.24 µm below the cells' own rails to 0.66 µm.
