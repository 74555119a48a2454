====================================
Quadrature samples off frequency
====================================

The quad bench reads quadrature at the Ib values that give 50 and 100 MHz
at tt with the untrimmed code, and a run more than 5% from its target
gives no figure. In the sign-off runs of the schematic at tt, samples 13,
15 and 16 of 16 ran 5.3 to 8.1% above 50 MHz, so rows quad_50 and
quad_100 miss on those samples (and on sample 12, whose amplitude loop
rings, see Design failures, section 22). This record holds the analysis
and the attempts on the frequency spread. The runs named below are
ngspice runs of the sign-off decks of those samples (schematic, tt, the
same fixed seeds), with only the named devices changed in their netlists.

1 Analysis
==========

An operating point of each sample with bias_en high and run low gives the
current of every stage. Two sources carry the spread, in about equal
parts.

- The bias reference. Ib/5 runs through an NMOS mirror of W = 8 um,
  L = 1 um and a PMOS diode of W = 16 um, L = 1 um, both in weak
  inversion. The kit's threshold mismatch is 5.86 mV um for the pfet and
  3.36 mV um for the nfet over the square root of the gate area, so iref
  differs from the pin current by +5.8% (sample 15), +2.5% (13), -0.4%
  (16) and -3.6% (1).
- The OTA mirrors. The output current of ota_main is the PMOS copy of one
  drain less the NMOS copy of the PMOS copy of the other, through devices
  of W = 12 um, L = 0.3 um and W = 4 um, L = 0.3 um. Their current ratios
  spread by about 5% sigma (0.867 to 1.101 over samples 1, 3, 13, 15 and
  16), and the mean of the two paths sets the effective gm of each
  integrator (0.937 to 1.126 of nominal).

Frequency goes as the square root of the two integrators' effective gm
and as the tail current to the power 0.80 to 0.86 (from nominal runs at
28.1 and 28.8 uA, and at 64.2 and 65.6 uA). The two parts add to within
2.4% of the measured deviation of each of the five samples from the
nominal frequency. The
spread is about 3.5% sigma, where all 16 samples inside 5% need about
1.5%.

The nominal circuit ran at 50.94 MHz at the bench's 28.8 uA, so the quad
bench now uses 28.2 uA and 64.8 uA, the values that give 50.0 and
100.0 MHz at tt with the untrimmed code. Centred, sample 16 moves inside
5% and sample 1 (48.17 MHz at 28.8 uA) moves out.

2 Bias reference at four times the area
=======================================

The reference NMOS went to W = 32 um and the PMOS diode to W = 64 um,
with their cascodes, at the same current density, so every bias output
keeps its value and the reference branch carries 4 Ib/5. The iref error
became +2.6% (sample 15), +2.3% (13), -0.6% (16) and -2.7% (1). Sample
13 keeps its error because most of it lies in the output device of the
PMOS mirror. An earlier reference at Ib, with the same current density,
made the wake bench settle late at ss_cold, 20 uA (t_amp_us 1.94 against
1.06, Design failures, section 22), and its cause is not known. This
change was not taken into the product.

3 OTA mirrors at four times the area
====================================

All PMOS mirror devices of ota_main went to W = 24 um, L = 0.6 um and the
NMOS mirror devices to W = 8 um, L = 0.6 um, which keeps W/L and halves
the threshold mismatch. At 28.8 uA the nominal circuit ran at 44.65 MHz
instead of 50.94 MHz, because the larger diode nodes add to the excess
phase, which already misses its row (OTA excess phase attempts). Relative
to nominal, samples 15, 13 and 16 moved from +6.1, +5.3 and +3.4% to
+4.7, +4.3 and +1.4%. This change was not taken into the product.

4 Both changes together
=======================

With both changes, samples 15, 13 and 16 ran +2.1, +4.1 and +0.8% from
the nominal 44.65 MHz. The spread then fits the 5% window on these
samples, at the cost of 12% of gm/C and more excess phase in every
integrator. Neither change is in the product. The row stays unmet until
the OTA mirrors match better without slower diode nodes, for instance
with source degeneration or with the copies fed from a separate diode,
as the OTA excess phase attempts conclude.

5 Figures at the centred Ib
===========================

The quad bench at 28.2 uA and 64.8 uA (signoff sim, quad, tt, 16 samples,
schematic) gave the figures below. Eleven samples gave a figure, with
errors up to 2.35 degrees at 50 MHz and 1.87 degrees at 100 MHz, both in
sample 16. Samples 1, 8, 10 and 13 ran 5.0 to 9.5% from 50 MHz, and
sample 5 did not oscillate at 50 MHz (Design failures, section 26).

======  ==========  ===========  ==========  ===========
Sample  f50 (MHz)   err50 (deg)  f100 (MHz)  err100 (deg)
======  ==========  ===========  ==========  ===========
1       47.24       no figure    not read    no figure
2       51.54       0.04         102.17      0.12
3       48.82       1.63         98.62       1.37
4       47.88       0.62         97.50       0.58
5       no cycles   no figure    not read    no figure
6       49.73       1.31         99.43       1.23
7       48.24       0.58         97.02       0.50
8       47.49       no figure    not read    no figure
9       50.10       1.69         100.38      1.05
10      45.27       no figure    not read    no figure
11      50.82       2.24         100.79      1.87
12      50.13       1.06         100.35      0.43
13      53.05       no figure    not read    no figure
14      50.92       1.37         100.65      1.08
15      52.05       1.04         103.24      0.87
16      50.36       2.35         100.85      1.87
======  ==========  ===========  ==========  ===========

The post script reads the 100 MHz record only after the 50 MHz record of
the same sample passes. Sample 12, whose amplitude loop rang at
28.8 uA, settles at 28.2 uA.

The whole sign-off run after the AGC change of the AGC step overshoot
attempts (.ci/run on a clean clone, schematic) gave the same five
samples without a figure and errors up to 2.28 degrees at 50 MHz
(sample 16) and 1.86 degrees at 100 MHz (sample 11).
