=====================================
Drawn core
=====================================

The core of the oscillator (subcircuit core in spice/core.spice) is drawn
in Magic by the script layout/core.tcl. It holds OTA1 and OTA2 (ota_main),
OTA3 and OTA4 (ota_damp), the eight MIM units of C1 and C2 and the hold
network. Every device comes from the sky130A kit's own Magic device
generators, and every wire is an explicit rectangle of the script. No
router and no outside generator is used. This is a first cut: it passes
DRC and LVS, but its parasitics have not yet been simulated.

``make layout`` draws the cell into build/layout (GDS and .mag files),
``make layout-check`` runs both DRC decks and the LVS match (topology
and device sizes, which netgen reports as property errors), and
``make layout-png`` redraws the picture below. ``make check``, and with it
CI, runs ``make layout-check`` before the sign-off. Nothing under build/
is committed.

1 Floorplan
===========

OTA1, the hold network and OTA2 share one pair of rows, with the nmos row
below a routing channel and the pmos row above it. The MIM array hangs
under their vss rail on the cell's vertical axis. OTA3 and OTA4 sit on
either side of the array in rows of their own, upside down, so that their
nmos rows use the same vss rail. OTA2 is the mirror image of OTA1 about
the array's axis, and OTA4 that of OTA3. The hold network lies on the
axis and is not symmetric.

.. figure:: core_layout.png

   Drawn layout of the core, from build/layout/core.gds
   (``make layout-png``). The vdd rail runs along the top and the vss rail
   under the main rows.

2 Devices and matching
======================

The finger counts of the layout are its own, and only the total width of
each device is compared. The choices that matter for matching are listed
below.

.. list-table::
   :header-rows: 1

   * - Devices
     - Drawn as
   * - Input pair of ota_main
     - Each half split in two, in the order M1 M2 tail M2 M1
   * - Tail of ota_main and its bias mirror (BS)
     - Tail in two halves of 6 fingers on either side of BS
   * - pmos bias mirror of ota_main (BP, BM)
     - Single fingers, alternating BP BM BP BM BP BM
   * - Input pair of ota_damp
     - Four single fingers of 1.5 um, in ABBA order
   * - Wide single devices (MT1 and MT2 of ota_damp, xh1)
     - 3, 4 and 5 fingers
   * - C1 and C2
     - 4 by 2 units in ABBA order in both rows, ringed by 16 dummies

Each column of the MIM array holds units of one capacitor only. Its
risers in the fifth metal then cross no plate of the other capacitor,
which brought the extracted coupling between v1 and v2 from 16 fF, in a
checkerboard array, to 2 fF. The dummies have both plates on vss, and
all bottom plates share one third-metal plane.

3 Wiring
========

Each transistor's drains rise in the second metal straight to the
channel. Its sources join on a second-metal strap on the rail side and
rise beside the device, or drop onto the rail where they belong to it.
Its gate pads join in the first metal and rise on the other side. Each
net of a channel has a horizontal track in the third metal that spans its
own pins. The pmos pins cross the channel in the fourth metal, so that
they never meet the nmos pins.

In the main channel v1 takes the lowest track and v2 the highest, with an
empty track beside each. The bias and reference nets of OTA3 and OTA4
rise in the fourth metal to tracks next to the nmos row of the main
channel. C1 and C2 reach the main channel and OTA3 and OTA4 in the fifth
metal. All ports are labelled on metal in the top cell: the signals on
their tracks inside the channels, vdd and vss on the rails.

4 Results
=========

The checks below were run on the cell as committed. ``make layout-check``
runs Magic's full rule deck, the kit's KLayout deck with its front-end,
back-end and grid rules, and a netgen match of Magic's flat extraction
against a netlist of the core and both OTAs. The sign-off command's drc,
lvs and pex checks were run as well, through a configuration of kind
analog that lists only the core and is not committed.

.. list-table::
   :header-rows: 1

   * - Check
     - Run
     - Result
   * - DRC, Magic drc(full)
     - make layout-check
     - 0 errors
   * - DRC, KLayout sky130A_mr.drc
     - make layout-check
     - 0 errors
   * - LVS, netgen
     - make layout-check
     - Circuits match uniquely
   * - drc, lvs, pex
     - signoff run, drawn checks only
     - pass, 111 devices and 16 ports match
   * - Cell area
     - signoff run, lvs
     - 19,552 um2 (206.2 um by 94.8 um)

Magic names the 0.35 um high-resistance poly resistor of the hold
network by its width, so layout/netgen_setup.tcl equates that name with
the schematic's res_high_po and leaves the resistor's width out of the
comparison. The width of that one device is therefore not checked by
``make layout-check``; the sign-off's own lvs run above matched without
this setup.

The wiring capacitance of the main nets, from the sign-off's pex netlist
of the extracted layout (capacitance only), is listed below.

.. list-table::
   :header-rows: 1

   * - Net
     - Total wiring capacitance
   * - v1
     - 98.6 fF
   * - v2
     - 102.3 fF
   * - v1 to v2
     - 2.0 fF
   * - vref
     - 64.3 fF
   * - vtail
     - 86.0 fF
   * - vdamp
     - 51.5 fF
   * - o1, o2
     - 25.0 fF, 23.9 fF

Magic gives every MIM unit 9.0 fF of fringe between its plates on top of
the device itself, so that 36 fF of the figure for v1 and for v2 is this
fringe. It may count again part of the kit model's perimeter term. The
wire loads in spice/borquad_analog.spice assume 12 fF on v1 and on v2.

5 Layout fault
==============

The sign-off's fault c2_unit_as_c1 applies tests/faults/c2_unit_as_c1.patch
to a copy of the project. The patch draws one unit of C2 in the lower row
of the array as a unit of C1, in a column that holds C2 above it, a slip
in the array's pattern. The riser of that unit runs up the column past
the C2 unit, and in Magic's extraction all eight units then lie on one
net, so v1 and v2 are shorted and ``make layout-check``
fails with netlists that do not match (104 against 105 devices after
merging). Both DRC decks still pass on that layout.

6 Open points
=============

The extracted netlist has not been simulated. As a first estimate, the
sign-off deck of the wake bench at tt, 40 uA was run in ngspice with the
wire loads of v1 and v2 raised from 12 fF to the extracted 98.6 and
102.3 fF: the macro ran at 61.1 MHz against 67.3 MHz on the schematic,
with every figure of that run inside the limits of the wake rows. The Ib
values of the quad bench and the size of C1 and C2 must be set again on
the extracted view. The cell has no LEF and no density fill, and antenna
rules were not run. The signal ports lie on their tracks inside the
channels rather than at the cell's edge. The array reaches below the
lower rows, so the cell's outline is not yet filled. The cell is not yet
listed in the sign-off configuration with its layout and parasitics, and
it has no configuration of its own.
