====================
Corner crossings
====================

The sign-off corners are tt, ss_cold (ss, 1.62 V, -20 C, high resistors
and capacitors) and ff_hot (ff, 1.98 V, 85 C, low resistors and
capacitors). The specification's ranges also allow the crossings below,
which the block benches were run at once, outside CI, with
``make crossings`` on the design of the README (signoff sim, schematic).

1 Crossings
===========

The crossings are defined in signoff/crossings/borquad_crossings.toml.

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot_low
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_cold_high
     - ff
     - 1.98 V
     - -20 C
     - low
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_rc_low
     - ss
     - 1.62 V
     - -20 C
     - low
   * - ff_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high

2 Bias and trim DAC start-up
============================

The startup bench gave the figures below at every crossing. Both rows are
met everywhere; the slowest crossing, ss_rc_low, settles 40 ns before run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - settle_us (at most 0.39)
     - ringing_pct (at most 20)
     - vref, V
     - vcp, V
   * - ss_hot_low
     - 0.321
     - 0.66
     - 1.098
     - 0.271
   * - ff_cold_high
     - 0.262
     - 0.47
     - 1.018
     - 0.558
   * - ff_hot_low
     - 0.286
     - 0.28
     - 1.059
     - 0.304
   * - ss_rc_low
     - 0.350
     - 4.58
     - 1.042
     - 0.207
   * - ff_rc_high
     - 0.303
     - 0.62
     - 1.070
     - 0.626

3 Trim DAC
==========

The dac bench ran at ss_hot_low and ff_cold_high, each with its
16-sample mismatch run at 20 uA, and every DAC row is met there. The run
was stopped before the other three crossings, and the ota and maxdet
benches were not run at any crossing.

.. list-table::
   :header-rows: 1

   * - Crossing, Ib
     - span up, %
     - span down, %
     - largest step, %
     - smallest step, %
   * - ss_hot_low, 20 uA
     - 48.5
     - 39.8
     - 1.65
     - 0.94
   * - ss_hot_low, 80 uA
     - 39.9
     - 37.5
     - 1.57
     - 0.78
   * - ss_hot_low, 20 uA, 16 samples
     - 47.1 to 50.1
     - 38.9 to 40.3
     - 1.61 to 1.73
     - 0.54 to 1.18
   * - ff_cold_high, 20 uA
     - 46.1
     - 39.0
     - 1.65
     - 0.78
   * - ff_cold_high, 80 uA
     - 37.7
     - 35.3
     - 1.47
     - 0.69
   * - ff_cold_high, 20 uA, 16 samples
     - 44.5 to 48.4
     - 37.9 to 39.9
     - 1.59 to 1.73
     - 0.28 to 1.19

The whole-circuit benches (wake, step, tune, quad) were not run at any
crossing. The crossings do not yet count as closed.
