===============================
MAX detector reading attempts
===============================

The rows maxdet_mean (0.95 to 1.05 of the ideal four-phase mean) and
maxdet_zero (below 0.02 Ib with no signal) are project rows on the
detector alone, judged by the maxdet bench from two OTA copies. Each
attempt below gives its change and the figures that the bench printed.

1 Level-shifted Lazzaro detector
================================

The detector in the product is a Lazzaro winner-take-all whose input
nodes sit one PMOS source follower below the common node, so that its
regulator gate stays under vdd, with 168 devices. On the maxdet bench
(signoff sim, tt, ss_cold and ff_hot, schematic, ota_main with L = 0.3 um
mirrors) it reads 0.985 to 0.995 at 20 uA, 50 MHz and 1.02 to 1.05 at
80 uA, 100 MHz, but 0.87 to 0.90 at 20 uA, 100 MHz and 1.06 to 1.07 at
80 uA, 50 MHz. With no signal it reads 0.030 to 0.040 Ib, because its
regulator pull-ups still conduct at a tie. Both rows are missed.

2 Standing current with a subtracted replica
============================================

A second detector of 59 devices put a standing current of Ib/8 on each
input, copied the winner's current, took the standing current off and
fed the difference into a cascoded diode with imax and imaxm as one and
five equal units. Its reading with no signal was 1e-6 Ib at tt and
ss_cold and 0.006 to 0.011 Ib at ff_hot, but 0.09 to 0.26 Ib in a
16-sample mismatch run at tt, which followed the random DC of the copies.
Its mean reading was 0.91 to 0.94 at tt on the operating cases, 0.21 to
0.68 at ss_cold and up to 1.05 at ff_hot, and 0.59 at tt, 20 uA, 100 MHz.
The losing input nodes swing 0.2 to 0.4 V on the copies' capacitance,
and the regulator gate needs the common node plus two NMOS Vgs, which is
above 1.62 V at ss_cold, so the regulator pins at vdd. This detector was
not taken into the product.

Two facts came out of it. A finger-ratioed mirror is off by up to 17% at
the ss and ff corners in this kit (see Design failures, section 18), and
the copies of ota_main deliver their nominal current only near 0.8 V.

3 Analysis
==========

Both detectors charge the input node capacitance of the copies (about
40 fF each) at every change of winner, and that charge is a large share
of what the winner carries in a quarter period at 20 uA and 100 MHz. A
low-impedance input stage (a folded common-gate stage holding each input
near 0.8 V) would keep the copy nodes still, remove the regulator's
headroom problem and let the zero reading come from a subtracted replica.
That is the next attempt; it has not been built.
