=============================
OTA excess phase attempts
=============================

The project row ota_excess_phase holds the excess phase of the main
output of ota_main, at its own gm/C frequency with 0.9 pF, between 3 and
8 degrees (ota bench, 20, 40 and 80 uA, code 35). The first cut had about
4.3 degrees at 100 MHz with L = 0.15 um mirrors whose copies carried a
DC of up to 3.2 uA. Each attempt below gives its change and the figures
of the ota bench (signoff sim, schematic).

1 PMOS mirrors W = 12 um, L = 0.3 um
====================================

This is the design in the product. Mirrors at L = 0.3 um match well
enough for the copy rows (copy DC at most 0.88% of Ib, copy peak within
1.2% at every corner), but each PMOS diode node carries four gates and
the main output lags 10.2 to 13.9 degrees (10.6 to 13.3 at tt). The
damping range of OTA3 and OTA4 was widened three times to cover it
(Design failures, section 19).

2 PMOS mirrors W = 6 um, L = 0.3 um
===================================

Narrower mirrors lower the diode capacitance, but the excess phase only
fell to about 10 degrees, and at ss, 1.62 V, -20 C, 80 uA and code 63 the
mirrors need 1.26 V of source-gate voltage, which pushes the input pair
into triode and makes gm at code 63 lower than at code 35 (Design
failures, section 11).

3 PMOS mirrors W = 8 um, L = 0.15 um
====================================

Shorter mirrors give 7.5 to 9.5 degrees at the gm/C frequency (7.6, 8.2
and 9.2 at tt for 20, 40 and 80 uA), still above 8 degrees at 80 uA, and
the copy DC rises to 1.1 to 1.4% of Ib at tt and to 2.9% at ff_hot,
80 uA, over the copy-output range of 0.5 V to vdd - 0.4 V. That misses
the copy row, so this variant was not taken.

4 Analysis
==========

The excess phase comes from the PMOS diode poles, which carry the main
output, one copy and the feed of the NMOS mirror of the other sign. The
copy rows want long mirrors and the phase wants small ones. A mirror with
the copies fed from a separate, smaller diode, or copies at a lower
ratio in front of the detector, would unload the main diode nodes. The
row stays open at 10.2 to 13.9 degrees over corners and Ib, and
the loop is designed for the present phase.
