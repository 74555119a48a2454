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
asserts ready. The figures in section 5 come from the schematic netlists.
The core is drawn (section 6) but its extraction is not yet simulated,
and the rows that are still open are listed in the README.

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
     - Buffered quadrature sines, about 0.35 V DC, for loads up to 100 fF;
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
power 0.8, from 38 MHz at 20 uA to 114 MHz at 80 uA at the untrimmed
code 35 (wake bench, tt, schematic).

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
sequencer does, and reads each frequency from 1.2 to 1.6 us, once that
window is flat: it then gives 38.8 to 39.4 MHz at 20 uA and 119.7 to
123.0 MHz at 80 uA at the three corners (sign-off run, schematic).

5 Characteristics
=================

The figures below come from the sign-off run of the README (.ci/run on a
clean clone) on the schematic netlists, at the typical corner (tt, 1.8 V,
27 C) unless the row says otherwise.
The limits and the worst figures over the corners are in the README.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Conditions
   * - Peak output current at ready, over 0.222 Ib
     - 1.053 (1.039 at ss_cold, 1.037 at ff_hot)
     - 40 uA
   * - Settled peak output current, over 0.222 Ib
     - 1.06, 1.06, 1.05
     - 20, 40, 80 uA
   * - Frequency at the untrimmed code
     - 37.1, 67.3, 118.2 MHz
     - 20, 40, 80 uA
   * - Quadrature error at out_i, out_q
     - 0.03 to 0.12 deg
     - 20 to 80 uA, no mismatch
   * - Enable to amplitude settled within 10%
     - 0.75, 0.71, 0.54 us (at most 1.09 us over the corners)
     - 20, 40, 80 uA
   * - Power at 100 MHz
     - 2.31 mW
     - Ib = 64.8 uA (100.0 MHz), Ib included
   * - Power-down current
     - 0.39 uA
     - ff, 1.98 V, 85 C, clk running, Ib applied

Over 16 mismatch samples at tt the quadrature error is at most
2.28 degrees at 50 MHz and 1.86 degrees at 100 MHz in the 11 samples
that give a figure. Four samples run more than 5% from 50 MHz at the
untrimmed Ib and one does not oscillate at 50 MHz, so these rows are
open (see the README). After an Ib step from 20 or 40 uA to twice that
the amplitude overshoots by at most 16.8% of the step (ff_hot, 40 uA)
and settles within 0.38 us.

6 Layout
========

The core (OTA1 to OTA4, C1, C2 and the hold network) is drawn in Magic
from the kit's devices by layout/core.tcl. It measures 206.2 by 94.8 um
(19,552 um2). C1 and C2 are eight MIM units in a common-centroid array
ringed by dummies, and OTA2 and OTA4 are the mirror images of OTA1 and
OTA3 about the array's axis. The layout is clean in Magic's full rules
and in the kit's KLayout deck and matches the schematic in netgen
(``make layout-check``, run by ``make check``). Its extraction puts about
100 fF of wiring on each of v1 and v2, against 12 fF in the schematic's
wire loads, which lowers the frequency by about 9% at tt, 40 uA by a
first estimate (Drawn core, section 6). The rest of the macro (bias,
trim DAC, detector, AGC, buffers and sequencer) is not drawn.

.. figure:: core_layout.png

   Drawn core (``make layout-png``).
