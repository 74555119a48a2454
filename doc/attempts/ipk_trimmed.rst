=======================================
Trimmed peak current at low Ib attempts
=======================================

The row hot_low_ipk_low of signoff/hot_low.toml holds the settled peak
output current of OTA1 and OTA2 at 0.85 to 1.15 times 0.222 Ib at 20 uA,
at ss, 1.62 V, 85 C, with the code that the production trim finds there.
Each attempt below gives its change and the figures of a 2.0 us run of
borquad_analog at 20 uA on the core's extraction (ngspice on the
sign-off deck of the hot_low tune bench, peaks over 1.6 to 2.0 us). The
figures of the design before the attempts are 1.217 and 1.257 at code 56
and 40.8 MHz, with the copies at 1.11 (cp) and 1.20 to 1.22 (cn).

1 Cause
=======

The AGC holds the detector's reading of the four copies at Ib/5. At this
corner and code the copies settle 11 to 22% above the level of an exact
reading, so the detector reads about 0.86 of the four-phase mean of what
it receives, and the main outputs sit a further 5% above the copies. The
detector's input nodes swing by several tenths of a volt as the winner
changes, and at 20 uA its follower pull-ups carry Ib/16, so the reading
falls as the frequency rises with the trim code. The same loss shows on
the detector's own bench as the pending row maxdet_mean.

2 Follower pull-ups at Ib/4
===========================

MF0 to MF3 at W = 64 um (four times the width), the replica MFR left at
W = 16 um. The oscillation died after release: io1 stayed below 0.2 uA,
with vdamp at 0.66 V. The stronger followers raise the reading with no
signal, and without the replica following them nothing subtracts it.
Not taken.

3 Follower pull-ups at Ib/8, replica included
=============================================

MF0 to MF3 and MFR at W = 32 um. The run gave 1.196 and 1.235 (copies
1.09 to 1.20), 0.02 lower. On the maxdet bench (signoff sim, tt, ss_cold
and ff_hot, schematic) maxdet_mean read 0.906 to 1.082 against 0.866 to
1.067 before, and maxdet_zero 0.031 to 0.041 Ib against 0.030 to
0.040 Ib. The upper maxdet_mean figure moved from 0.017 to 0.032 past its
limit, more than a tenth worse, so the change was left out.

4 Copy legs under their PMOS halves
===================================

The NMOS row of OTA1 and OTA2 reordered so that each copy and output leg
lies under its PMOS partner and each NMOS mirror under the PMOS leg that
feeds it (Drawn core, section 2). The copy nets fell from about 30 to
17 fF and n1 and n2 from 34 and 36 to 21 and 23 fF. At code 53 the run
gave 1.193 and 1.219 (copies 1.11 to 1.16), and at 80 uA 1.105 and 1.139
against 1.112 and 1.163. This floorplan is taken for the 80 uA case; the
20 uA case stays above 1.15.

In the sign-off run of the README the trim found code 50 at this corner
with the floorplan of section 4, and the tune bench read 1.179 and 1.204
at 20 uA, 1.146 and 1.177 at 60 uA and 1.100 and 1.134 at 80 uA. The
rows at 20 and 60 uA stay open.

5 Analysis
==========

The figures below come from the runs of sections 1 to 4 and from the
sign-off run of the README; no further run was made for them. The main
outputs settle about 5% above the copies, and the copies settle where
the detector's reading meets its set level. At 20 uA and code 50 the
worse main output, 1.204, puts the copies near 1.15 and the detector's
reading near 0.87 of an exact one; the row needs the copies at or below
1.095, a reading of about 0.91.

Doubling the follower pull-ups with their replica (section 3) lowered
the peak by about 0.02, where the row needs 0.054 at code 50, and moved
the upper maxdet_mean figure 0.015 further past its limit. If each
doubling gained as much, an estimate that was not run, the followers
would need six to seven times their present current, and maxdet_mean
would move further out in step. Without the replica the loop does not
start (section 2). The shorter copy nets of section 4 lowered the 20 uA
figures by 0.02 and 0.04, part of it through the lower code. None of the
three levers reaches the row alone; the rows at 20 and 60 uA stay unmet
with the sign-off figures given at the end of section 4.
