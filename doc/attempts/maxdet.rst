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
Section 4 is that attempt.

4 Folded common-gate detector with a subtracted replica
=======================================================

4.1 Design
----------

The detector of this attempt (71 devices, drawn by a generator script in
the same way as the product's trim DAC) holds each copy node with a common-gate NMOS over a
standing sink of Ib/3 (two NMOS units of W = 4 um, L = 2 um, mirrored from
the imx diode). The copy nodes sit at 0.41 to 0.54 V over the three
corners, where the copies' DC is within 0.3% of Ib on the bench, and they
move by tens of millivolts along a period. The PMOS common gate of the
plan cannot be used because the kit's pfet_01v8 needs 0.7 to 1.1 V of Vsg,
which would put its gate below ground. The NMOS common gate passes Is - i
up to its cell node y, so the Lazzaro cells take the smallest of the four
folded currents, which belongs to the largest phase current.

Each cell has two PMOS units (W = 2 um, L = 1.5 um) from the common node s
as T1, an NMOS follower as T2 and an NMOS clamp from vdd that holds a
losing y about 0.25 V below the winner. The followers and clamps are
nfet_01v8 with bulk tied to source (deep n-well), so that the winner's y
stays low enough for the clamp gate. The clamp gate vreg is set by two
replica diodes above s and a weak PMOS source, and rests near vdd at tt
and ff. A fifth cell, the regulator branch, is a replica input stage with
no copy and an offset source near Ib/250, so it wins at zero amplitude and
no four-way tie occurs there.

The outputs read the winner against a replica of the standing current,
both from equal units. imaxm is one T1 unit against one sink unit, which
sits under a common gate as the inputs do. imax takes the same half
reading into five PMOS diode units and copies one unit through a cascoded
NMOS mirror, so both ratios are nominal, with no fitted factor.

4.2 Results
-----------

The maxdet bench (signoff sim, maxdet, schematic, one run per corner)
printed the figures below. Each entry gives the imax and the imaxm ratio.

=================  ===============  ===============  ===============
Case               tt               ss_cold          ff_hot
=================  ===============  ===============  ===============
20 uA, 50 MHz      1.033 / 1.045    0.949 / 0.981    1.039 / 1.046
80 uA, 100 MHz     1.040 / 1.041    0.997 / 1.034    1.016 / 1.007
20 uA, 100 MHz     0.972 / 0.976    0.841 / 0.806    0.976 / 0.961
80 uA, 50 MHz      0.958 / 0.975    0.918 / 0.968    0.959 / 0.978
Zero, 20 uA (Ib)   0.0033           0.0017           0.0071
Zero, 80 uA (Ib)   0.0043           0.0052           0.0078
=================  ===============  ===============  ===============

A later run of the same bench at ss_cold, with the bias block and trim DAC
of the product at that time (signoff sim, maxdet, ss_cold), read 0.917 and
0.927 in the 20 uA, 100 MHz case and 0.918 and 0.968 at 80 uA, 50 MHz, and
0.0017 to 0.0052 Ib with no signal.

maxdet_zero is met at the three corners and maxdet_mean at tt and ff_hot.
maxdet_mean is missed at ss_cold, in the 20 uA, 100 MHz case on both
outputs and on imax at 20 uA, 50 MHz and 80 uA, 50 MHz.

The zero reading was also taken in four mismatch samples at tt (seeds 1
to 4, ngspice on the sign-off deck with the mismatch switch on, 150 ns of
transient with no signal). The table gives the reading of imax and the
largest DC of the four copies over Ib, which the detector reads as
amplitude.

======  ==============  ===================  ==============  ===================
Seed    Zero, 20 uA     Largest copy DC      Zero, 80 uA     Largest copy DC
======  ==============  ===================  ==============  ===================
1       0.053           0.060                0.033           0.040
2       0.024           0.026                0.024           0.027
3       0.181           0.159                0.120           0.117
4       0.064           0.056                0.041           0.039
======  ==============  ===================  ==============  ===================

The worst zero reading is 0.181 Ib (seed 3, 20 uA). The detector's own
part, the reading less the largest copy DC, stays within -0.008 to
+0.022 Ib, but the copies of ota_main carry random DC of up to 0.16 Ib in
these samples, against 0.2% at the corners. A zero row in mismatch
therefore needs better-matched copies as well.

4.3 Limits
----------

The miss at ss_cold comes from the Lazzaro loop itself. A cell node y
carries about 6 fF and integrates the difference of its folded current
and T1, while s carries about 0.35 pF of T1 and copy gates behind a
follower. By hand, the loop crosses unity near 0.8 GHz with the s pole
near 80 MHz, so it rings near 250 MHz with a Q near 3, which lies on the 4f
ripple of the maximum at 50 to 100 MHz. The reading then swings by up to
four times the ripple, and its mean moves by several percent with small
changes. Removing two unconnected bias devices from a trial netlist moved
the ss_cold, 20 uA, 100 MHz reading of imaxm from 0.96 to 0.92, and the
drawn schematic gives 0.81. By the same estimate, a well damped loop
needs about 20 times less gate on s for the same y, which the matching of T1 does not
allow with these units, or a much larger y, which brings back the charge
at every change of winner. Neither was found within this attempt.

At ss_cold and 80 uA with no signal, T1 carries the whole standing
current and s falls to 0.04 V, so the tail leaves saturation. The zero
reading stays at 0.005 Ib there, but T1 has no margin left.

4.4 In the whole circuit
------------------------

The detector of this attempt was also run in the whole circuit (signoff
sim, wake at tt, ss_cold and ff_hot and quad at tt, schematic). The wake
rows were met at tt and ss_cold, with the peak over 0.222 Ib at 0.887 at
tt and 0.866 at ss_cold, 40 uA, against 1.053 with the product's
detector. At 40 uA the core runs near 65 MHz, where the detector's ring
lies near four times the frequency, and a run of the maxdet bench at
ss_cold, 40 uA, 65 MHz read 1.077 on imax. At ff_hot, 20 uA the regulated
peak moved by about 6% from cycle to cycle, so wake_amp read 2.65 us
against 2 us and ready rose 0.92 us before the amplitude settled.

In the 16-sample quad run every sample oscillated, where the product's
detector lets sample 5 stop at 50 MHz (Design failures, section 26).
Samples 1, 8 and 13 ran 5.02 to 6.06% from 50 MHz, samples 10 and 12 had
no flat window (2.27% and 2.9% between the halves against 2%), and the
other 11 samples gave errors up to 2.11 degrees at 50 MHz and 1.58 degrees
at 100 MHz.

The attempt meets maxdet_zero at the three corners but misses maxdet_mean
at ss_cold, and in the whole circuit it loses wake_amp at ff_hot. It was
not taken into the product. The ring of section 4.3 must be damped before
this detector can replace the product's one.
