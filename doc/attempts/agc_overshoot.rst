==============================
AGC step overshoot attempts
==============================

The row agc_overshoot holds the amplitude overshoot after an Ib step from
ib to 2 ib at 30% of the step or less (step bench, ib = 20 and 40 uA, tt,
ss_cold and ff_hot). The row agc_settle (2 us) was met. The sign-off run
on the schematic before these attempts gave 61.8% at ss_cold, 20 uA,
44.7% at ff_hot, 40 uA and 34.9% at tt, 20 uA. Section 1 gives the cause,
and each later section gives one attempt with its change and figures.

1 Cause
=======

The agc block sets the current of the damping tail diode XMD1, and with
it the OTA3 and OTA4 tails, as the sum of four currents on vdamp. The
fast half of the bound source (XMKD) follows Ib at once, the slow half
(XMK) follows it through the 0.15 us low-pass, the proportional mirror
XMX2 adds a multiple of the detector current imax, and the integral
transconductor XMGT takes current away as the charge on CA sets it. The
step bench was run with these currents saved (ngspice on the sign-off
decks of the step bench, schematic, same figures as signoff sim). They
are given below in units of the initial Ib/10, before the step and 0.6 us
after it.

================  ======  ======  ===========  ===========  ============
Corner, Ib        Bound   XMX2    XMGT before  XMGT after   XMD1 before,
                                                            after
================  ======  ======  ===========  ===========  ============
ss_cold, 20 uA    2.20    0.28    1.88         3.33         0.59, 1.50
ff_hot, 20 uA     2.26    0.45    2.18         3.72         0.53, 1.59
ff_hot, 40 uA     2.24    0.41    1.86         2.22         0.80, 2.99
================  ======  ======  ===========  ===========  ============

The tail current that a doubled Ib needs is 2.5 to 3.7 times the one
before, more where the frequency is higher, because the excess phase that
OTA3 and OTA4 cancel grows with frequency. The damping is the small
difference of the bound source and XMGT, so a few tenths of a unit
decide whether the oscillation grows or dies. The two failing cases go
opposite ways.

- At ss_cold, 20 uA XMD1 reaches 1.65 to 1.75 units within 0.1 us of the
  step, with the slow half about halfway up, against the 1.50 that 40 uA
  needs. The oscillation at ss_cold decays to 0.34 of its initial peak.
  The integrator, whose reference has doubled with Ib, charges CA at full
  rate, reaches 0.99 V against a final 0.976 V, and the amplitude then
  grows to 2.77 times 0.222 Ib against a final 2.12 before the
  proportional path catches it (62%).
- At ff_hot, 40 uA XMD1 reaches only 2.31 units within 0.06 us of the
  step against the 2.99 that 80 uA needs. The amplitude grows from the gm step alone
  and overshoots to 2.68 against a final 2.23 (45%) before the slow half
  has arrived.

No split of the bound source serves both. With XMX2 and XMGT held, XMD1
would start at its final value if the bound rose at once by about 0.3 to
0.4 of its initial value at 20 uA, but by 0.85 of it at ff_hot, 40 uA. In both cases the overshoot is a burst that the
proportional path, at 0.28 to 0.45 units of DC, is too weak to hold
within the first cycles, while the integrator is far too slow for it.

2 Proportional gain doubled
===========================

XMX2 is widened from 3.3 to 6.6 um (10/3 of the imax diode XMX1 instead
of 5/3), so the proportional path into vdamp doubles. The bound source,
its low-pass, CA, XMGT and the preset are unchanged. The DC of XMX2 grows
by 0.2 to 0.6 units and the integrator takes the same current back
through XMGT. By the scaling of Design failures, section 19, the
crossover of the amplitude loop moves to about twice its earlier
frequency. No loop-gain run was made.

The step bench first gave the figures below (ngspice on the sign-off
decks of the step bench, schematic, the agc netlist edited to the new
width).

================  ================  ==============  =================
Corner, Ib        Overshoot before  Overshoot (%)   Settling (us)
                  (%)
================  ================  ==============  =================
ss_cold, 20 uA    61.9              5.4             0.37
ss_cold, 40 uA    not run           0.5             0.38
tt, 20 uA         34.9              0.0             0.36
tt, 40 uA         not run           0.0             0.38
ff_hot, 20 uA     26.2              0.0             0.34
ff_hot, 40 uA     44.7              16.8            0.35
================  ================  ==============  =================

The cause of section 1 is still there, and the stronger proportional
path catches its effect. At ss_cold, 20 uA the oscillation still dips
to 0.42 of its initial peak, but XMX2 rises from 0.21 to 0.83 units as
the amplitude recovers and holds the peak at 2.17 times 0.222 Ib against
a final 2.11. At ff_hot, 40 uA the peak is 2.40 against a final 2.23,
where it was 2.68.

The change was then run through signoff sim on the schematic netlists
redrawn by the agc generator: the step bench at tt, ss_cold and ff_hot
gave the same figures as the table above, and the row is met at all six
points (worst 16.8% at ff_hot, 40 uA, settling at most 0.38 us). The
wake bench at the same corners gave the figures below, and every wake
row is met (signoff sim, wake, schematic, at 40 uA for function and at
20 and 80 uA for the others).

==============  ============  ===============  ========  =========  ============
Corner          ready_ratio   ipk_ratio,       t_amp_us  t_freq_us  ready margin
                (40 uA)       20 / 80 uA       20 / 80   20 / 80    20 / 80 (us)
==============  ============  ===============  ========  =========  ============
tt              1.053         1.055-1.061 /    0.75 /    0.62 /     0.98 / 1.19
                              1.039-1.049      0.54      0.53
ss_cold         1.039         1.034-1.040 /    1.09 /    0.99 /     0.64 / 0.87
                              1.025-1.034      0.67      0.86
ff_hot          1.037         1.025-1.033 /    0.84 /    0.72 /     0.88 / 1.13
                              1.022-1.032      0.60      0.54
==============  ============  ===============  ========  =========  ============

ready rose 1.73 us after en in every run. The change is in the product.
The whole sign-off run after it and the wake and tune benches at the
crossings (Corner crossings, sections 7 and 8) ran with it.

3 Loop damping
==============

The agc block check (make agc-check, outside CI) runs the amplitude loop
on the core with a stand-in detector that reads the four-phase maximum
about 2 ns late, and cuts the regulated level by 10%. The overshoot of
that small step stands in for the loop's phase margin, and the check
fails above 15%. The table below gives it before and after the change
(ngspice through make agc-check, tt, ss and ff corners of the check).

========  ================  ================  ================
Corner    20 uA before,     40 uA before,     80 uA before,
          after (%)         after (%)         after (%)
========  ================  ================  ================
tt        12.4, 0.02        8.3, 0.02         9.7, 0.32
ss        23.9, 2.3         15.3, 1.3         14.5, 2.5
ff        0.02, 0.29        1.4, 0.07         3.8, 0.07
========  ================  ================  ================

The doubled proportional path puts the crossover further above the
integral zero, where the phase is higher, and the detector's delay is
still small against it. No loop gain was simulated. The same check's Ib
step case, which doubles every bias current of its ideal stand-in bias
at once, fails before and after the change (99 to 248% overshoot, and
the vdamp range at ff, 20 uA); the step bench on the whole circuit,
with the real bias block, meets the row.
