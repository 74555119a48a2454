==================
borquad datasheet
==================

1 Description
=============

borquad is a quadrature sine oscillator hard macro for SKY130, tunable
from 50 to 100 MHz by a bias current Ib of 20 to 80 uA and trimmed by a
6-bit code. Two OTA-C integrators in a loop give two sines 90 degrees
apart. A current-mode AGC holds the peak output current of the
integrators at 0.222 Ib through a four-phase MAX detector, and a wake-up
sequencer brings the macro from power-down to a settled output and
asserts ready. The figures in sections 3 to 5 come from the drawn core's
extraction (section 6) with the other blocks as schematics, and the rows
that are still open are listed in the README.

2 Pins
======

The macro has the following pins. Digital pins are 1.8 V CMOS levels.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - ib
     - current input
     - Frequency-setting current, 20 to 80 uA sunk into the macro; the
       pin is cut off in power-down
   * - clk
     - input
     - Sequencer clock, 10 MHz; may keep running in power-down
   * - rst_n
     - input
     - Asynchronous reset, active low
   * - en
     - input
     - High wakes the macro; low powers it down at once. en must stay low
       until vdd is within 1.62 to 1.98 V
   * - trim0 to trim5
     - input
     - gm/C trim code, trim5 the MSB, static
   * - out_i, out_q
     - output
     - Buffered quadrature sines, about 0.35 V DC at the typical corner
       (0.25 to 0.47 V over the corners, wake bench, extracted core), for
       loads up to 100 fF;
       out_q leads out_i by 90 degrees
   * - ready
     - output
     - High once amplitude and frequency have settled

3 Operation
===========

With en low the sequencer is cleared, its clock is gated off, every bias
in the macro is off and the ib pin draws no current. A rising edge of en
is synchronised to clk. The sequencer then raises the bias enable, waits
4 clock cycles (0.4 us at 10 MHz) for the bias, vref and the OTA tails to
settle, and releases the core and the AGC together. Until then C1 and C2
are held near vref. The hold bench gives v2 - v1 of -14.5 to +3.5 mV
over the corners at 20 and 80 uA (extracted core), smaller than the
regulated amplitude, and the oscillation grows from it after the
release. ready rises 12 clock cycles
after the release, 1.73 us after en at 10 MHz. en must stay low until
vdd is within 1.62 to 1.98 V. A low pulse on en restarts the sequence
from the beginning. A glitch shorter than the reset pulse width of the
flip-flops may be ignored, and then leaves the outputs unchanged.

The frequency is gm/C of the integrators. It grows as about Ib to the
power 0.8, from 40.8 MHz at 20 uA to 128.4 MHz at 80 uA at the untrimmed
code 35 (wake bench, tt, extracted core).

4 Production trim
=================

The trim code is found once per part at Ib = 40 uA. The code is found at
the supply and temperature of use. The 50 to 100 MHz range is met with a
code found at each corner, and a code found at one supply and
temperature is not characterised at another. Step the code by
successive approximation from the MSB, keeping each bit whose frequency
is at or below 70.7 MHz. Then measure the final code and the next one up,
and keep the one nearer 70.7 MHz. The code is static and is applied on
trim0 to trim5 before en rises. The segmented DAC changes gm/C by about
0.8 to 1.6% per LSB at 20 uA and stays monotonic at tt (dac bench,
16 mismatch samples, schematic). The tune bench runs this procedure and
enables the bias from power-down, releases run 0.4 us later as the
sequencer does, and reads each search frequency from 1.2 to 1.6 us, once
that window is flat. At the code found it runs 20, 60 and 80 uA and
reads frequency and peak current from 1.4 to 2.0 us. The codes found are
32 at tt, 34 at ss_cold, 30 at ff_hot and 50 at ss, 1.62 V, 85 C, which
give 38.6 to 39.3 MHz at 20 uA and 119.9 to 123.2 MHz at 80 uA (sign-off
run, extracted core).

5 Characteristics
=================

The figures below come from the sign-off run of the README (.ci/run on a
clean clone) on the extracted core, at the typical corner (tt, 1.8 V,
27 C) and the untrimmed code 35 unless the row says otherwise.
The limits and the worst figures over the corners are in the README.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Conditions
   * - Peak output current at ready, over 0.222 Ib
     - 1.108 (1.097 at ss_cold, 1.090 at ff_hot)
     - 40 uA
   * - Settled peak output current, over 0.222 Ib
     - 1.09 to 1.12 (1.05 to 1.12 over the corners)
     - 20, 40, 80 uA
   * - Settled peak output current at the trimmed code, over 0.222 Ib
     - 1.07 to 1.11 (1.04 to 1.11 over the corners)
     - 20, 60, 80 uA
   * - Frequency at the untrimmed code
     - 40.8, 73.6, 128.4 MHz
     - 20, 40, 80 uA
   * - Quadrature error at out_i, out_q
     - 0.93, 1.17, 1.62 deg
     - 20, 40, 80 uA, no mismatch
   * - Enable to amplitude settled within 10%
     - 0.71, 0.55, 0.62 us (at most 0.76 us over the corners)
     - 20, 40, 80 uA
   * - Power at 100 MHz
     - 2.09 mW
     - Ib = 58.3 uA (100.1 MHz), Ib included
   * - Power-down current
     - 0.39 uA, without the junction leakage of the kit's logic cells,
       whose library netlists carry no junction areas
     - ff, 1.98 V, 85 C, clk running, Ib applied

Over 16 mismatch samples at tt the quadrature error is at most
3.15 degrees at 50 MHz and 3.27 degrees at 100 MHz in the 11 samples
that run within 5% of those frequencies at 26.6 and 60.7 uA. Five samples
run 47.1 to 54.5 MHz at 26.6 uA, so these rows are open (see the
README). At ss, 1.62 V, 85 C the settled peak current at the trimmed
code is 1.18 to 1.20 at 20 uA and 1.15 to 1.18 at 60 uA, above the
limit of 1.15 (signoff/hot_low.toml). After an Ib step from 20 or 40 uA
to twice that the amplitude overshoots by at most 0.26% of the step
(ss_cold, 40 uA) and settles within 0.40 us.

6 Layout
========

The core (OTA1 to OTA4, C1, C2 and the hold network) is drawn in Magic
from the kit's devices by layout/core.tcl, in 19,057 um2. C1 and C2 are
eight MIM units in a common-centroid array ringed by dummies, and OTA2
and OTA4 are the mirror images of OTA1 and OTA3 about the array's axis.
The sign-off configuration signoff/core.toml checks the layout (DRC in
Magic and in the kit's KLayout deck, LVS), and every bench that holds
the core simulates its capacitance extraction. Its extraction adds
wiring to v1 and v2 and to the internal nodes of OTA1 and OTA2, which
lowers the frequency and adds excess phase. Raising the v1 and v2 loads
of the schematic is not a stand-in for it. The rest of the macro (bias,
trim DAC, detector, AGC, buffers and sequencer) is not drawn.

.. figure:: core_layout.png

   Drawn core (``make layout-png``).
