==================
Design failures
==================

Each failure met while designing borquad is kept here with its cause and
its fix. Figures come from schematic runs at the corner named.

1 Kit parameters hidden by deck parameters
==========================================

A sizing deck that named its own parameters ``wn`` and ``ln`` stopped with
``Undefined parameter [swx_nrds]``. The kit's transistor subcircuits use
those names internally, so the deck's values shadowed them. Fix: no deck or
block defines ``wn`` or ``ln``.

2 Output copy of the MAX detector read 11% low
==============================================

With the input devices at L = 1 um, the winner carried 8.88 uA with its
drain at 1.29 V while the output copy, cascoded to 0.29 V, gave 7.95 uA
(tt, static inputs). Channel-length modulation of the sky130 nfet is still
about 10% per volt at that length. Fix, first cut: the output devices are
sized for the loop's regulated reading at tt, 40 uA (see 5).

3 Damping OTA without headroom
==============================

OTA3 and OTA4 first used a W = 0.42 um, L = 3 um pair for a low gm/Id.
At 10 uA per side its Vgs was about 1.2 V, above vref, so the tail sat in
triode, the damping OTAs carried no current and the AGC ran into its bound
with 300 mV peak to peak on C1 (tt, 40 uA). Fix: a W = 1 um, L = 1 um pair,
whose Vgs is near 0.65 V at 5 uA.

4 Integrator clamped where the damping is off
=============================================

With the AGC integrator clamped where OTA3 and OTA4 just start to
conduct, the loop grew from the hold offset with a time constant near
30 ns and reached 130 mV peak to peak before the proportional path could
act, which had a gain of one quarter on a one-to-four tail. Fix: a
proportional gain of one half onto a one-to-one damping tail, and the
clamp set where the damping tails carry Ib/10, the typical regulated
level.

5 MAX detector too slow at 66 MHz
=================================

In the oscillator at tt, 40 uA, the detector's average reading was 0.41
of the ideal four-phase maximum. Its input nodes swing about 0.2 V
between winning and losing on some 70 fF, and its regulator wants a gate
voltage above vdd, so it is pinned there. The first cut sizes the output
devices 2.2 times the input device, which sets the peak output current to
1.00 times 0.222 Ib at 40 uA but gives 0.64 at 20 uA and 1.38 at 80 uA.
After the real bias block replaced the stand-in, the same sizing read 1.28
at 40 uA, so the output devices went to 2.86 times the input device: 1.05
at 40 uA, 0.73 at 20 uA and 0.98 at 80 uA (signoff sim, wake, tt,
schematic). Open: the detector has to be made faster, so that its reading
no longer moves with frequency (see signoff/pending).

6 Oscillation stops at the fast corner and in mismatch samples
==============================================================

At ff, 1.98 V, 85 C the oscillation dies after release at 20, 40 and 80 uA,
and 9 of 16 mismatch samples at tt stop at 50 MHz (sign-off run, wake,
step, tune and quad, schematic). The regulator's pull-ups (W = 4 um,
L = 0.15 um, gates at vdd because the regulator wants a voltage above
vdd) feed the detector's input devices even with no signal, so the
detector reports an amplitude at zero amplitude and the AGC keeps the
damping on. With pull-ups of W = 0.42 um, L = 1 um the oscillator ran at
all three corners at 40 uA, with ready_ratio 1.50 at tt, 2.05 at ss_cold
and 0.66 at ff_hot (signoff sim, wake, schematic). That change is not in
this cut, because the detector's spread over corners stays the same and
it needs the faster detector of section 5. Open.

7 Wake-up runs of 25 minutes
============================

The trim DAC was drawn from 605 unit devices and the bias block from 223,
each unit a separate instance. The whole-circuit wake bench then had not
finished after 25 minutes at tt, against about 7 minutes before. Fix:
units that share all four nets are one multi-finger device of the same
total width (53 devices in the DAC, 66 in the bias block). Note that the
kit's multi-finger model carries 2 to 7% more current than the same
fingers as separate devices, which the OTA tails showed, and that a
merged group takes one mismatch draw of its whole area. The trim DAC's
diode copy of the tail and the OTA tails are now the same multi-finger
devices, so the 1:1 ratio holds.

8 Step bench started from the 40 uA state
=========================================

The step bench first started from an .ic of C1, C2 and the AGC node taken
at 40 uA. At 20 uA the damping was then far too strong, the amplitude fell
to 1.3 uA peak to peak and had not recovered when Ib stepped, so the post
script found no cycle before the step. Fix: the analog benches start
from the macro's own hold state (run low for 50 ns), so the AGC starts
from its clamp level as it does at wake-up. Section 21 later moved the
release to 0.4 us after a bias enable from power-down.

9 DAC span lost at the slow corner and 80 uA
============================================

At ss, 1.62 V, -20 C and 80 uA the gm of OTA1 rose only 12% from code
35 to code 63 and one step was -0.31% (signoff sim, dac, schematic). The
tail current reaches 1.53 Ib, 122 uA, and the tail cascode and input pair
run out of headroom under vref. Fix: one tail device of W = 120 um,
L = 1 um (Vdsat 0.08 V at 120 uA, drain at 0.23 V) and the same device
in the DAC's tail copy. The span up is now 36.5% there.

10 Copy offset from fixed cascode gates
=======================================


With the mirrors at L = 0.3 um and their cascode gates on the shared vcn
and vcp, a copy held at 0.5 V or at vdd - 0.4 V carried up to 10% of Ib
at ff, 1.98 V, 85 C (block deck, code 35). vcn stays near 1.0 V and vcp
between 0.17 and 0.67 V over the corners, while the branch current in
ota_main moves 4:1 with Ib and 2.7:1 with the code, so no cascode size
keeps both the mirrors and the cascodes saturated over that range. Fix:
ota_main biases its own cascode gates from a leg of 1/12 of the tail
(pc through a weak PMOS diode, nc through a weak NMOS diode), so the
gates track the branch current. The worst copy DC is now 0.9% of Ib.

11 Input pair in triode with narrow PMOS mirrors
================================================

PMOS mirrors of W = 6 um, L = 0.3 um need 1.26 V of Vsg at ss, 1.62 V,
-20 C and 62 uA a side, which puts the pair drains at 0.36 V over a tail
node at 0.23 V. gm at code 63 then fell below its value at code 35 at
80 uA (block deck). Fix: W = 12 um, which lifts the drains to 0.38 V at
code 63 and gives 36% of span there.

12 Excess phase of the L = 0.3 um mirrors
=========================================

At L = 0.3 um the PMOS diode nodes carry four gates each, and the main
output lags 12 to 13 degrees at 100 MHz (tt, 68 uA), against 4.3 for the
first cut at L = 0.15 um. Narrower PMOS mirrors do not help (10 degrees
at W = 6 um, with the pair in triode, see 11). PMOS mirrors at
W = 8 um, L = 0.15 um give 7 to 9 degrees, but the copy DC at vdd - 0.4 V
then reaches 1.4% of Ib at ff, 1.98 V, 85 C. Open (signoff/pending).

13 Amplitude not regulated with the slower OTA
==============================================

With the ota_main of 10 to 14 degrees of excess phase, the wake bench
settles at 2.7 to 4.4 times 0.222 Ib at tt and 2.9 to 3.9 times at
ss_cold (signoff sim, wake, schematic). At tt and 80 uA vdamp climbs to
0.85 V and stays there while v1 swings 235 mV about vref, so OTA3 and
OTA4 at their bound cannot cancel the negative damping that the excess
phase adds (about tan 13 degrees, 0.23 of gm1). Open: the damping range
of OTA3 and OTA4 must grow about threefold, or the OTA must get faster.

14 Integrator reference off by up to 21% over corners
=====================================================

The Ib/50 reference into the integrator came from a ten-finger diode
(W = 10 um, nf = 10, L = 2 um) and a one-finger copy of the same finger
size. At a drain voltage matched to the diode the copy carried 0.79 of
its nominal share at ss, 1.62 V, -20 C and 80 uA, and 1.04 at ff, 1.98 V,
85 C and 20 uA (DC runs of the mirror alone). The kit's multi-finger model
does not scale with nf, so a finger ratio is not a current ratio. Fix: the
integrator compares 0.5 M with Ib/10, taken from a diode of two
single-finger units and a copy of one unit. The reference then reads 0.94
to 1.02 of nominal over corners and Ib in the agc block bench.

15 Damping lost for 20 ns at an Ib step
=======================================

With the Ib/10 offset of the proportional path sunk from vdamp by an NMOS
on the iagc diode, and the source that it cancels fed through a long PMOS
mirror, the sink followed an Ib step in a few nanoseconds and the source
in about 25 ns. The damping tails fell to zero in between, and the
amplitude grew by 2.2 times within two cycles of a step from 40 to 80 uA
(tt, agc block bench). Fix: vdamp carries no Ib-scaled sink. A fixed
PMOS source of 1.5 Ib/10 and the proportional current feed it, and the
integral transconductor takes current away from it.

16 PMOS diodes on the detector outputs below 0.6 V
==================================================

A W = 2 um, L = 0.5 um PMOS diode carrying 4 uA sits at 0.43 V at ss,
1.62 V, -20 C, below the 0.6 V that the detector outputs need. The
threshold of the kit's pfet drops at short length. Fix: the imax diode is
W = 2 um, L = 0.2 um, and the integrator node on imaxm is held by an NMOS
gate and its degeneration, at 0.6 V or more.

17 Integral zero too close to the crossover
===========================================

Moving the integrator from 0.1 M to 0.5 M raised its gain five times,
and with CA at 1 pF and a 10 kOhm degeneration the amplitude overshot
its final value by 27% of a 20 to 40 uA step in the agc block bench, and
by 24 to 26% of the step on the whole circuit (tt, signoff sim step).
The loop's response to a 10% cut of the regulated level overshot by 19%
at 40 uA. Fix: CA of 1.8 pF and 15 kOhm, which brought the overshoot
of the 20 uA step to 5% in the block bench.

18 Finger ratios off by up to 17% at the ss and ff corners
==========================================================


A trial MAX detector set its output ratios 0.1 and 0.5 by finger count
(1 and 5 fingers against a 10-finger diode, W = 1 um, L = 0.5 um a
finger). At tt the outputs agreed within 0.1%, but at ss, -20 C they read
0.85 and 0.95 of nominal and at ff, 85 C 1.20 and 1.09 (DC, ideal
inputs). A DC run of single devices shows that with the same finger a
5-finger device carries 1.15 times five single fingers at ss and 0.91
times at ff, and a 10-finger device 1.17 and 0.90 times, so the kit's
corner shift depends on the size of the instance. Fix: a ratio that must
hold over corners is built from equal instances. The bias outputs and the
trim DAC still use finger ratios and are judged by their own benches at
every corner (startup, dac).

19 Damping range too small for the slower OTA
=============================================

OTA3 and OTA4 and the AGC were sized for the first ota_main, whose excess
phase was about 4.3 degrees, so the damping that the loop could set ended
near a third of what the present ota_main needs (gm3 near 0.2 to 0.25 of
gm1, see 13). The agc block bench also hid the fault, because it drove the
OTA1 and OTA2 tails from a diode of W = 40 um, nf = 8, left over from the
earlier tail device. Against the present tail of W = 120 um, nf = 12 the
core ran at about three times its Ib.

Fix: the OTA3 and OTA4 tails run at three times the current of the agc
diode (W = 15 um against 5 um, pair and loads three times wider, so gm/Id
and the peak-to-tail ratio stay as they were). The plant gain of the
amplitude loop then grows three times, so the proportional mirror drops
from 5 to 5/3 of the imax diode and CA grows from 1.8 to 5.4 pF, which
keeps the crossover and the integral zero where they were. The bound
source grows to 2.25 Ib/10, which bounds the damping tails near 0.78 Ib
against 0.49 Ib at ss, 1.62 V, -20 C and 80 uA (agc block bench). The
preset replica runs at a lower current, so that the damping at release
comes closer to the level that each Ib needs.

An Ib step doubles the bound source at once while the integrator holds
its current, so a step from 20 to 40 uA first adds about twice the
damping that 40 uA needs and the oscillation nearly stops (74% overshoot
on the step bench at tt). Half of the bound source now follows Ib through
a low-pass of about 0.15 us, which is shorted while run is low. The step
bench then gave the figures below (signoff sim, step, schematic, before
the clamp and preset change of the next paragraph).

==============  =============  ==============
Corner, Ib      Settling (us)  Overshoot (%)
==============  =============  ==============
tt, 20 uA       0.44           26.5
tt, 40 uA       0.38           20.1
ss_cold, 20 uA  no figure      no figure
ss_cold, 40 uA  0.39           2.2
ff_hot, 20 uA   0.33           13.6
ff_hot, 40 uA   0.38           61.3
==============  =============  ==============

At 20 uA the whole circuit still bursts to about five times its final
amplitude after release. The integrator then winds down, the oscillation
stops, and it restarts only after CA has recharged (about 2 us with
5.4 pF and Ib/10). An NMOS clamp from vcn now holds CA near the level
where XMGT turns off, and the preset replica runs at 1.75 Ib/10. The wake
bench then gave the figures below (signoff sim, wake, schematic). The
80 uA figures were taken before the clamp and preset change and were not
repeated.

==============  =========  =========  ==========
Corner, Ib      ipk_ratio  t_amp_us   t_freq_us
==============  =========  =========  ==========
tt, 20 uA       1.06-1.07  2.07       1.84
ss_cold, 20 uA  no figure  no figure  no figure
ff_hot, 20 uA   1.04-1.05  1.61       1.54
tt, 80 uA       1.04-1.05  0.84       0.76
ss_cold, 80 uA  1.02-1.03  1.16       1.15
ff_hot, 80 uA   1.03-1.04  0.76       0.65
==============  =========  =========  ==========

Open: the burst at release at 20 uA, which leaves wake_amp at 2.07 us at
tt and no settled window at ss_cold (the oscillation restarts near
2.4 us). A step from 40 to 80 uA at ff needs more damping at once than
the fast half of the bound source gives, and a step from 20 to 40 uA
needs less. At ss_cold and 20 uA the step bench releases the core 50 ns
after the bias and the same burst leaves the state before the step
unsettled (5.9% between the halves of the window).

The wake rows at 20 uA were met after the changes of sections 20 and 21.
The overshoot
after an Ib step stayed above 30% until the proportional path was doubled
(AGC step overshoot attempts, section 2), which gave at most 16.8% at the
three corners.

20 Held core runs away before release at 20 uA
==============================================

The burst of section 19 starts before run rises. At tt, 20 uA the OTA
tails come up about 0.27 us after the bias enable, and from then on v1
and v2 drift away from their hold levels with a time constant near 20 ns,
so that OTA1 is at full output and v1 is 0.1 V from vref when run rises
0.4 us after the bias enable (signoff sim, wake, with v2, vhold, vdamp,
CA and vtail saved). The hold switches were 2 um wide and v2 was held
through 12 kOhm. Lowering the hold impedance to about 2.5 kOhm (6 um
switches, 2 kOhm to vref, the offset sink scaled with the tail) did not
change the burst, so the held nodes are driven by more than the hold
impedance allows for.

Cause, found with the nodes inside OTA1 and OTA2 saved (signoff sim,
wake, tt, 20 uA, 0.66 us): the local cascode bias legs of ota_main ran at
1/12 of the tail. pc starts at 1.38 V with the PMOS cascodes off and nc
near 0.2 V with the NMOS cascodes off, so when the tail current arrives
it pulls d1, d2 and the tail node to ground, the PMOS mirrors turn fully
on, and every output of OTA1 and OTA2 (out, cp, cn) sources the same
common-mode current of 12 to 20 uA from 0.54 us. pc then needs about
0.2 us to slew over the 0.7 pF of seven PMOS cascode gates (five NMOS
cascode gates on nc likewise), and it had not settled when run rose.
The hold network cannot sink a common-mode current of that size.

Fix: the legs run at 1/4 of the tail at the same current density (XBS
three tail fingers; XBP, XBM and XBN three fingers each of the earlier
legs), so pc and nc keep their levels and settle about 3 times faster.
Single fingers of three times the width put the copy DC at 1.11% of Ib at
ff_hot, 80 uA (signoff run, ota), through narrow-width effects on pc and
nc; in fingers it is 0.82% at worst (signoff sim, ota, ff_hot). At tt, 20 uA v1 now
sits 5 mV from vref when run rises. At ss_cold the trim DAC and the AGC
preset were still too slow for the 0.4 us between bias enable and run
(section 21).

21 Trim DAC and AGC preset slower than the hold
===============================================

With section 20 fixed, ss_cold, 20 uA still gave no settled window on the
wake bench: after release the oscillation decayed, stopped near 0.8 us
and restarted near 1.8 us with a burst (signoff sim, wake, ss_cold,
20 uA, with the DAC and AGC nodes saved). Two nodes were too slow:

- The DAC's vtail stayed near 0.1 V until 0.56 us (bias enable at
  0.24 us, run at 0.63 us). Its PMOS mirror gate pgate (about 2000 um2
  of L = 4 um gates) is pulled down only by the segment currents, and
  vcp_local, the cascode gate of the PMOS outputs, by 4 NMOS units
  (Ib/17).
- The AGC integrator capacitor CA (5.4 pF) was preset through one
  replica unit at 1.75 Ib/10 and a minimum-size hold switch, so it
  reached 0.64 V at release against a replica level of 0.76 V and a
  final level of 0.85 V; the integrator then needed 1.2 us to take the
  damping down.

Fix: a start kick on pgate (one PMOS unit senses the pgate current
against a quarter NMOS unit and pulls pgate down until the PMOS unit
conducts; held off in power-down), the vcp_local leg at 16 units, the
preset replica four units wide at the same current density with the pa
reference at Ib/5, and hold switches of 4 um. vtail is then up 0.12 us
after the bias enable at ss_cold, 20 uA, and CA reaches the replica level
before run. The wake bench then gave (signoff sim, wake, schematic, with
the preset replica still four units wide):

==============  =========  ===========  ========  =========
Corner, Ib      ipk_ratio  ready_ratio  t_amp_us  t_freq_us
==============  =========  ===========  ========  =========
tt, 20 uA       1.06       1.06         1.10      1.08
tt, 80 uA       1.04-1.05  1.05         0.84      0.53
ss_cold, 20 uA  1.04       1.03         1.49      1.25
ss_cold, 80 uA  1.03-1.04  1.03         0.87      0.91
ff_hot, 20 uA   1.03       1.03         1.40      1.25
ff_hot, 80 uA   1.02-1.03  1.03         0.76      0.53
==============  =========  ===========  ========  =========

The final CA level still lay 0.08 to 0.10 V above the replica level at
every corner and Ib of that table. On the quad bench (signoff sim, quad,
tt, 16 samples) 5 samples then gave no figure: after release they sat at
a DC point with v1 up to 18 mV from vref and 2 uA from each copy, which
the detector reads as amplitude, so the integrator raised the damping
further and the oscillation did not start (sample 12) or started after
1 us with a burst. The replica now runs at twice the current density
(two units wide at the same 7 Ib/10), which puts the preset within
0.01 V of the final CA level in samples 12 and 14 (ngspice on the
sign-off decks of those samples), and both oscillate from release.

The step bench released run at 50 ns with bias_en high from the
operating point. At ss_cold that operating point has vcn at vdd and vref
at 1.56 V, a second state of the bias that the transient keeps while
bias_en stays high; the core never oscillated. The step bench now raises
bias_en from power-down at 10 ns and releases run 0.4 us later, as the
sequencer does, and steps Ib at 2.2 us. The bias state with vcn at vdd is
not reached from power-down on the startup and wake benches at any
corner run; it is open whether a supply ramp with bias_en high reaches
it.

Open: with the start kick in the trim DAC, mismatch sample 6 of the dac
bench (DC, 64 codes, tt, 20 uA) reads one code with a gm step of 1415%
and the next at -93% (signoff run, dac_step_mc and dac_monotonic_mc);
the other 15 samples and the corner runs are as before. A DC solution
with the kick partly on at that code was the first suspect. Section 23
gives the cause and the fix.

22 Mismatch samples off frequency through the Ib chain
======================================================

With section 21 in place, quad samples 13 and 15 (signoff sim, quad, tt,
16 samples) ran at 54.3 and 53.9 MHz at the 50 MHz Ib, more than 5% from
50 MHz. Device currents of sample 13 against sample 14 at 0.59 us
(ngspice on the sign-off decks) showed the bench's Ib mirror 3% high and
the chain from the ib pin to the OTA tails 2% high, with the rest in the
OTA pairs. The bias carried Ib/5 through 2 NMOS units into a PMOS
reference of 4 units, the smallest devices in that chain, and the bench
mirror was W = 8 um, L = 1 um.

The bench mirror is now W = 32 um, L = 4 um; in the sign-off run after
it, samples 13, 15 and 16 still ran at 53.6, 54.1 and 52.7 MHz, so the
bench mirror was not the main cause. A bias reference at Ib
(10 NMOS units, as the input diode, and 20 PMOS units) brought sample 15
to 52.3 MHz (sample 13 stayed at 54.3 MHz, before the bench mirror
change), but the whole sign-off run with it gave t_amp_us = 1.94 at
ss_cold, 20 uA against 1.06 without it (signoff sim, wake, ss_cold,
20 uA, each change alone), and the tune and step benches lost their
settled window there. Its cause is not found, and the reference is back
at Ib/5.

Open: in sample 12 the amplitude loop rings at about 1 MHz, decaying by
about 8% a cycle, around a peak near half the regulated one, so its
window is not flat by 2.4 us. The detector's reading with no signal
(maxdet_zero) and its mean (maxdet_mean) are the open detector rows; the
redesigned detector of the MAX detector attempts is the planned fix.

23 Trim DAC start kick closed in DC
===================================

With the start kick of section 21, mismatch sample 6 of the dac bench
(signoff sim, dac, schematic, tt, 20 uA, 16 samples) read a gm of 8.6 uS
at code 4 against 126 and 131 uS at codes 3 and 5, a step of 1415% and
then -93%. Code 33 in the same sample read 39.6% low. The other 15
samples gave 1.59 to 1.75%. At exactly those three operating points the
run log shows that Newton, gmin stepping and source stepping all failed,
and ngspice fell back to its transient operating point without a mark in
the figures. The nodes of that state and of the normal one are listed
below (ngspice on the sign-off deck of sample 6, +1 mV input).

======================  ==========  ==========
Node or device          Code 3      Code 4
======================  ==========  ==========
pgate                   0.738 V     0.664 V
kick_sense              1.780 V     1.690 V
kick_pull               0.000 V     0.000 V
vcp_local               0.457 V     0.048 V
vtail                   0.544 V     0.762 V
iref                    0.601 V     0.801 V
vcp (bias)              0.490 V     0.032 V
vref (bias)             0.968 V     0.601 V
XM1, DAC input          20.5 uA     40.5 uA
XM314, PMOS diode       11.7 uA     33.0 uA
XM586, tail copy        12.4 uA     80.6 uA
XM606, sense unit       76 nA       0.53 uA
XM611, kick pull-down   0.1 pA      0.1 pA
======================  ==========  ==========

The kick is off in both, so no partial kick and no second state of the
DAC is involved. At code 4 the bias is caught in its start-up, with the
PTAT core near zero current (ptat_n at 0.18 V against 0.57 V), the cascode
gate vcp near ground and twice the reference current. That point is not
a DC solution. A transient from it returns to the normal state after
about 35 us, and an operating point with nodesets at it converges to the
normal state.

The cause is the kick loop itself (pgate, the sense unit XM606,
kick_sense, the inverter XM609 and XM610, XM611), which has a very high
gain and stays closed in every DC state. It made the operating point fail
far more often (gmin stepping failed in 107 of the 128 operating points of
sample 6 and in 62 of the nominal run). With the gate of XM611 tied to vss
in the same deck, so that every device and mismatch draw stays, all
operating points at codes 3, 4, 5, 32, 33 and 34 converged by gmin
stepping, and codes 4 and 33 read steps of 1.68% and 1.63%.

Fix: the kick and its sense work only inside a window. XM613 charges
kick_window (XC1, 6 by 6 um MIM, about 80 fF) to vdd in power-down, and
XM614, a tail copy at 1/120 of XM586, discharges it once vtail carries
current. XM612 in series with XM611 and XM615 in series with the sense
sink XM607 are switched by kick_window. In every DC state the window is
shut, the kick is off and kick_sense rests at vdd. A window on XM611 alone
still left one operating point of the redrawn sample 6 on the transient
fallback, so the sense is switched too. At ss_cold the window falls
through 0.4 V 0.54 us after the bias enable, 0.45 us after vtail passes
0.3 V (ngspice on the startup deck, 40 uA). The start speed is kept. The
startup bench at ss_cold (its Ib of 40 uA) gave bias_settle 0.313 us
before and after the fix, with vtail within 1% 0.135 us after the bias enable before and
0.134 us after.

The new devices redraw every mismatch sample, so sample numbers do not
carry over. With the fix no operating point fell back to the transient
one in any of the runs below (signoff sim, dac, schematic).

=======================  ===========  =============  ============  ============
Corner, Ib, samples      span_up (%)  span_down (%)  step_max (%)  step_min (%)
=======================  ===========  =============  ============  ============
tt, 20 uA, nominal       46.67        39.11          1.64          0.86
tt, 20 uA, 16 samples    45.59-48.97  38.43-40.20    1.60-2.02     0.42-1.25
ss_cold, 20 uA, nominal  46.37        38.81          1.60          0.89
ss_cold, 20 uA, 16       45.22-49.03  38.01-40.10    1.59-1.78     0.43-1.19
ss_cold, 80 uA           36.16        35.82          1.49          0.63
ff_hot, 20 uA            47.64        39.67          1.68          0.82
ff_hot, 80 uA            40.57        36.63          1.53          0.74
=======================  ===========  =============  ============  ============

Sample 15 of the tt run read 2.02% from code 16 to 17, above the
2% of dac_step_mc. There the tail copy grows 1.78% from code 16 to 17 and
1.83% from 17 to 18, while gm grows 2.02% and then 1.68%, and vtail at
code 16 differs by 45 uV between the +1 mV and the -1 mV operating points.
The figure carries a solver error at ngspice's default reltol of 1e-3.
With reltol at 1e-4 (ngspice on the sign-off deck of sample 15, codes 16
to 18) both operating points at code 16 give the same vtail and the steps
read 1.64% and 1.68%. With reltol at 1e-6 the operating points at codes 16
and 18 failed and fell back to the transient one, in the start-up state of
the bias described above. The dac bench now sets reltol to 1e-4.
Its 16-sample run at tt, 20 uA (signoff sim, dac, schematic) then gave
step_max_pct of 1.600 to 1.729% and step_min_pct of 0.4205 to 1.2475%,
so dac_step_mc and dac_monotonic_mc are met. The slow start of the PTAT core from that state, which the
transient fallback reaches like a supply ramp with bias_en high, is also
open.

24 Lazzaro common node too heavy for the cell nodes
===================================================

The folded detector of the MAX detector attempts (section 4) rings in its
own loop. The cell nodes carry about 6 fF and the common node about
0.35 pF of T1 and copy gates, so by hand the loop rings near 250 MHz with
a Q near 3, on the 4f ripple of the maximum. Its mean reading then moves
with small changes. At ss_cold, 20 uA, 100 MHz imaxm read 0.96, 0.92 and
0.81 for three netlists that differed only in two unconnected bias
devices, the drain and source resistance entries that the kit symbols
add and the order of the devices (signoff sim and ngspice on the
maxdet bench). Smaller T1 units, a larger or smaller tail and wider common
gates were tried at tt and ss_cold and none gave a reading within 5% at
both. Open: the rows maxdet_mean at ss_cold, which needs a common node
about 20 times lighter for the same cell node, or a damped loop.

25 Label on a wire joins two nets in xschem
===========================================

A first netlist of xschem/maxdet.tcl had the NMOS diode of the imax mirror
joined to vcn. The vcn label of a cascode gate ended on the middle of the
vertical wire that fed the diode gates, and xschem joins a label or a pin
that lies on a wire even where the wire has no end point there. The
netlist was read device by device, the gate lane was moved left of the
label, and the second netlist matched the circuit.

26 Copy offsets stop a mismatch sample at 50 MHz
================================================

With the quad bench at 28.2 uA, the Ib that gives 50 MHz at tt, mismatch
sample 5 does not oscillate at 50 MHz (signoff sim, quad, tt, schematic).
After release the oscillation decays, grows to about 40 mV near 1.8 us
and decays again. It oscillated at the earlier 28.8 uA. At 1.3 us, with
no oscillation left, the copies of OTA1 carry -3.5 uA (cp1) and +4.3 uA
(cn1) into the detector, while the main output carries -1.45 uA into the
damping (ngspice on the sign-off deck of sample 5, currents of the strap
resistors). The copies are therefore 2 to 3 uA off the main output, and
the detector reads the larger copy as 0.15 Ib of amplitude against a
regulated mean near 0.2 Ib. The amplitude loop is left with almost no
range, and it winds the damping between growth and decay.

Open: the copy mirrors of ota_main (W = 12 um, L = 0.3 um and W = 4 um,
L = 0.3 um) must match the main output to about 1% of Ib, which needs
about four times their gate area (Quadrature samples off frequency,
section 3) or a detector that does not read DC (MAX detector reading
attempts, section 4, still carries the copies' DC).

27 LVS passed with a device of the wrong width
==============================================

``make layout-check`` passed when the drawn width of one output leg of
ota_main (p1o) was changed from 12 um to 10 um in layout/core.tcl. netgen
then reports "Circuits match uniquely" and, on the next line, "Property
errors were found", and the check looked only for the first line. Fix:
the check also fails on property errors. The same change then fails it,
and the committed layout still passes. That check has since been removed, and the lvs
check of signoff/core.toml judges the drawn core.

28 Amplitude loop lost on the drawn core above about 80 MHz
===========================================================

With the core's extraction in the macro, the AGC lost control from about
50 uA up at the code that the production trim picks. At tt, 80 uA, code
52 the settled peak output current was 3.95 and 4.05 times 0.222 Ib at
109.5 MHz, with vdamp at its top (0.82 V) and OTA1 and OTA2 limiting
(ngspice on the sign-off deck of a 2.4 us run of borquad_analog, peaks
over 2.0 to 2.4 us). Scaling the extracted wiring capacitance on the
internal nodes of OTA1 and OTA2 in the same run showed the cause:

================  =========  ============
Internal wiring   Frequency  OTA1, OTA2
================  =========  ============
whole             109.5 MHz  3.95, 4.05
half              120.1 MHz  3.13, 3.18
a quarter         125.7 MHz  2.42, 2.45
none              130.8 MHz  1.43, 1.45
================  =========  ============

The wiring on d1, d2, n1, n2, the tail node and the cascode gates adds
excess phase to each integrator, and the negative damping that it makes
needs more gm in OTA3 and OTA4 than their W = 3 um, L = 1 um pair gave at
the top of vdamp. Even with no internal wiring the pair ran out at
130 MHz, so the damping range had no margin for the trim codes that the
slow, hot corners need.

Fix: the damping pair is W = 12 um, L = 1 um (four times the width, for
about twice the gm at the same tail current). The same run then settles
at 1.10 and 1.14 with vdamp at 0.72 V, and at 20 and 60 uA at 1.11 and
1.14 and 1.11 and 1.14. A pair of twice the width settled at 1.10 and
1.13 with vdamp at 0.76 V, too close to its top to leave room at the
corners.

The drawn wiring and the wider pair also lowered the frequency: at code
32 and 40 uA the macro ran at 55.2 MHz at tt and 43.1 MHz at ss, 1.62 V,
85 C (tune bench, extracted core), so the trim would have needed codes
above 52 at tt and run out of range at the slow, hot corner. The MIM
units are now 8.4 um (146 fF) instead of 9.7 um (194 fF), which puts the
trimmed code near 34 at tt and 53 at ss, 1.62 V, 85 C. The NMOS row of
OTA1 and OTA2 was reordered as well (29). The trimmed runs at every
corner are in the README.

29 Shorter mirror nets, longer copy nets
========================================

A floorplan of OTA1 and OTA2 with each mirror grouped beside its diode
(the n1 devices under the d1 devices on one side of the pair, the n2
devices under the d2 devices on the other) cut the extracted wiring of
n1 and n2 from 34 and 36 fF to 20 and 21 fF and that of d1 from 42 to
36 fF, and raised the frequency at tt, 20 uA, code 52 from 40.0 to
42.1 MHz. The copies cp and cn and the main output then crossed the whole
OTA, and the settled peak output current rose from 1.11 and 1.14 to 1.17
and 1.19 times 0.222 Ib (ngspice on the sign-off deck, damping pair
W = 12 um). The copies carry the detector's input swing, so their wiring
and coupling change what the detector reads more than the mirror poles
change the damping. That floorplan was not kept. The floorplan taken
keeps the PMOS row and puts each NMOS copy and output leg under its PMOS
partner and each NMOS mirror under the PMOS leg that feeds it, which
shortens the copy nets to about 17 fF and n1 and n2 to 21 and 23 fF
together (Trimmed peak current at low Ib attempts, section 4).

30 Hold offset smaller than planned
===================================

The hold network was sized to hold v1 at vref and v2 about 10 mV (20 uA)
to 40 mV (80 uA) below it, by estimate. The hold bench of
signoff/core.toml, the first run of it, gives v2 - v1 of -3.3 and
+2.3 mV at tt, +2.1 and +3.5 mV at ss_cold and -10.2 and -14.5 mV at
ff_hot, at 20 and 80 uA (signoff sim, extracted core). OTA1 and OTA2
keep driving v1 and v2 while they are held, so each capacitor sits off
its hold level by the OTA's current times the switch resistance, and
v1 lies 1 to 10 mV below vref. The oscillation still starts from that
offset at every corner of the wake bench, but not from a defined one.
Open: the row hold_offset.

31 Trimmed peak above its limit at low Ib at ss, 1.62 V, 85 C
=============================================================

The wake bench judges the peak output current at the untrimmed code 35
only, where ss, 1.62 V, 85 C, 20 uA gave 1.07 to 1.08 times 0.222 Ib
(signoff sim, wake, crossing ss_hot_low, schematic). At the code that
the production trim picks at that corner the regulated peak is higher.
Before the mend of section 28 the trim picked code 63 there, and a 2.0
to 2.4 us run of borquad_analog at 20 uA read 1.155 and 1.162 on the
schematic core and 1.187 and 1.211 on the extraction (ngspice on the
sign-off deck). In
the sign-off run of the README (tune bench, signoff/hot_low.toml,
extracted core, code 50) it reads 1.179 and 1.204 at 20 uA, 1.146 and
1.177 at 60 uA and 1.100 and 1.134 at 80 uA.

Cause: the AGC holds the detector's reading of the four copies at its
set level, and at this corner and 20 uA the detector reads about 0.86 of
the copies' mean, a loss that grows with the frequency and so with the
trim code. The main outputs sit a further 5% above the copies.

Fix: none yet. The tune bench runs 20, 60 and 80 uA at the trimmed code,
and hot_low.toml judges them at this corner. Three changes were tried and
none was taken (Trimmed peak current at low Ib attempts). Open: rows
hot_low_ipk_low and hot_low_ipk_mid.
