=====================================
Drawn core
=====================================

The core of the oscillator (subcircuit core in spice/core.spice) is drawn
in Magic by the script layout/core.tcl. It holds OTA1 and OTA2 (ota_main),
OTA3 and OTA4 (ota_damp), the eight MIM units of C1 and C2 and the hold
network. Every device comes from the sky130A kit's own Magic device
generators, and every wire is an explicit rectangle of the script. No
router and no outside generator is used.

``make layout`` draws the cell into build/layout (GDS and .mag files) and
writes the schematic that the layout is matched against, and
``make layout-png`` redraws the picture below. The sign-off configuration
signoff/core.toml (kind analog) judges the cell: DRC in Magic's full
rules and in the kit's KLayout deck, LVS, and the capacitance extraction.
signoff/macro/blocks.toml, which signoff/borquad.toml and
signoff/hot_low.toml include, gives the core its layout, so every bench
that holds the core simulates that extraction. Nothing
under build/ is committed.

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
     - Four single fingers of 6 um, in ABBA order
   * - Mirrors and legs of ota_main
     - Each NMOS copy and output leg under its PMOS partner (cp under
       Q1C, cn under Q2C, out under Q1O), the n1 mirror under Q1N and the
       n2 mirror under Q2N, the pair and its tail between them
   * - Wide single devices (MT1 and MT2 of ota_damp, xh1)
     - 3, 4 and 5 fingers
   * - C1 and C2
     - 4 by 2 units of 8.4 um in ABBA order in both rows, ringed by 16
       dummies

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

The figures below come from ``signoff run signoff/core.toml`` on the cell
as committed (drawn checks, capacitance only).

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc (Magic full rules, KLayout sky130A_mr.drc)
     - pass
   * - lvs
     - pass
   * - Cell area
     - 19,057 um2

The wiring capacitance of the main nets and of the internal nodes of
OTA1, from the same extraction, is listed below. OTA2 carries the same
figures within 3 fF.

.. list-table::
   :header-rows: 1

   * - Net
     - Total wiring capacitance
   * - v1, v2
     - 90.5 fF, 92.9 fF (2.0 fF between them)
   * - vref, vtail, vdamp
     - 66.0 fF, 87.5 fF, 51.4 fF
   * - o1, o2
     - 16.8 fF, 16.8 fF
   * - cp1, cn1 (copies of OTA1)
     - 16.9 fF, 18.3 fF
   * - d1, d2 (PMOS diode nodes of OTA1)
     - 38.9 fF, 35.1 fF (4.6 fF between them)
   * - n1, n2 (NMOS diode nodes of OTA1)
     - 21.1 fF, 23.4 fF
   * - tail node, pc, nc (OTA1)
     - 47.5 fF, 65.9 fF, 43.5 fF

Magic adds fringe capacitance between the plates of every MIM unit on
top of the device itself, which may count again part of the kit model's
perimeter term. The wiring on the internal nodes adds excess phase to
each integrator, which OTA3 and OTA4 cancel, and lowers the frequency
(Design failures, 28). The copy nets carry the detector's input swing, so
their wiring changes the regulated peak current more than the mirror
poles do (Design failures, 29).

5 Layout fault
==============

The fault c2_unit_as_c1 of signoff/core.toml applies
tests/faults/c2_unit_as_c1.patch to a copy of the project. The patch
draws one unit of C2 in the lower row of the array as a unit of C1, in a
column that holds C2 above it, a slip in the array's pattern. The riser
of that unit runs up the column past the C2 unit, so all eight units lie
on one net, v1 and v2 are shorted, and the lvs check fails.

6 Open points
=============

The cell has no LEF and no density fill, and antenna rules were not run.
The signal ports lie on their tracks inside the channels rather than at
the cell's edge. The array reaches below the lower rows, so the cell's
outline is not yet filled.
