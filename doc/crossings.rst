====================
Corner crossings
====================

The sign-off corners are tt, ss_cold (ss, 1.62 V, -20 C, high resistors
and capacitors) and ff_hot (ff, 1.98 V, 85 C, low resistors and
capacitors). The specification's ranges of process, supply, temperature
and passive corner also allow the five crossings below. The shortest
bench of each block, and the wake bench of the whole macro, were run
once at each crossing, outside CI. Each run is ``signoff sim`` of one
bench on the crossings configuration at one crossing with
``--schematic -j 3``, the command that ``make crossings`` repeats over
the benches and crossings. No layout exists yet, so every figure comes
from the schematic netlists. Each table holds the runs (signoff sim,
BENCH, schematic, crossing) of the bench named in its section, one
column for each crossing.

1 Crossings
===========

The crossings are defined in signoff/crossings/borquad_crossings.toml,
which includes the sign-off configuration and adds the corners below.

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

2 Benches run
=============

The benches below were run one at a time on 3 cores at each of the five
crossings. Between them they hold every cell of the macro. The wall
times were taken while other simulations shared the machine. The tune
bench was run at two crossings (section 8). The step, quad, power and
pdn benches were not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Bench
     - Cells held
     - Simulations per crossing
     - Wall time per crossing
   * - ota
     - ota_main, bias, trimdac
     - 3 (Ib of 20, 40 and 80 uA)
     - 3 to 5 s
   * - maxdet
     - maxdet, ota_main, bias, trimdac
     - 1 (four cases in one deck)
     - 37 to 45 s
   * - startup
     - every analog cell
     - 1
     - 10 to 11 s
   * - dac
     - trimdac, ota_main, bias
     - 18 (20 and 80 uA, 16 mismatch samples at 20 uA)
     - 4.9 to 11.3 min
   * - wake
     - the whole macro with the sequencer
     - 3 (Ib of 20, 40 and 80 uA)
     - 3.4 to 4.3 min

3 OTA1 copies and excess phase
==============================

The ota bench gave the figures below. Both copy rows are met at every
crossing. The excess phase misses at every crossing and every Ib, by
1.4 to 5.9 degrees above its 8 degree bound, as it does at the sign-off
corners (10.0 to 13.9 degrees in the sign-off run).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot_low
     - ff_cold_high
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - copy_dc_pct, 20 uA
     - at most 1
     - 0.43
     - 0.84
     - 0.56
     - 0.44
     - 0.82
   * - copy_dc_pct, 40 uA
     - at most 1
     - 0.34
     - 0.64
     - 0.45
     - 0.32
     - 0.66
   * - copy_dc_pct, 80 uA
     - at most 1
     - 0.52
     - 0.51
     - 0.61
     - 0.26
     - 0.82
   * - copy_peak_err_pct, 20 uA
     - at most 2
     - 0.74
     - 0.60
     - 0.54
     - 0.70
     - 0.61
   * - copy_peak_err_pct, 40 uA
     - at most 2
     - 0.89
     - 0.68
     - 0.64
     - 0.83
     - 0.68
   * - copy_peak_err_pct, 80 uA
     - at most 2
     - 1.53
     - 0.79
     - 0.84
     - 1.06
     - 0.80
   * - phase_deg, 20 uA
     - 3 to 8
     - 10.4
     - 11.2
     - 9.4
     - 11.0
     - 10.0
   * - phase_deg, 40 uA
     - 3 to 8
     - 11.7
     - 12.2
     - 10.1
     - 12.2
     - 11.0
   * - phase_deg, 80 uA
     - 3 to 8
     - 13.5
     - 13.6
     - 11.1
     - 13.9
     - 12.3
   * - ota_copy_dc
     -
     - met
     - met
     - met
     - met
     - met
   * - ota_copy_peak
     -
     - met
     - met
     - met
     - met
     - met
   * - ota_excess_phase
     -
     - missed
     - missed
     - missed
     - missed
     - missed

4 MAX detector
==============

The maxdet bench gave the figures below. Each case drives the four
copies at the stated Ib and frequency with the peak copy current of the
bench (4.4 uA at 20 uA and 18 uA at 80 uA). The first two cases are the
operating ones, 20 uA at 50 MHz and 80 uA at 100 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot_low
     - ff_cold_high
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - mean_ratio, imax, 20 uA, 50 MHz
     - 0.95 to 1.05
     - 0.934
     - 1.055
     - 0.963
     - 0.988
     - 0.994
   * - mean_ratio, imaxm, 20 uA, 50 MHz
     - 0.95 to 1.05
     - 0.937
     - 1.054
     - 0.962
     - 0.992
     - 0.993
   * - mean_ratio, imax, 80 uA, 100 MHz
     - 0.95 to 1.05
     - 0.995
     - 1.074
     - 1.015
     - 1.018
     - 1.047
   * - mean_ratio, imaxm, 80 uA, 100 MHz
     - 0.95 to 1.05
     - 0.995
     - 1.070
     - 1.012
     - 1.020
     - 1.044
   * - mean_ratio, imax, 20 uA, 100 MHz
     - 0.95 to 1.05
     - 0.819
     - 0.970
     - 0.845
     - 0.901
     - 0.869
   * - mean_ratio, imaxm, 20 uA, 100 MHz
     - 0.95 to 1.05
     - 0.820
     - 0.966
     - 0.843
     - 0.902
     - 0.866
   * - mean_ratio, imax, 80 uA, 50 MHz
     - 0.95 to 1.05
     - 1.061
     - 1.074
     - 1.049
     - 1.061
     - 1.066
   * - mean_ratio, imaxm, 80 uA, 50 MHz
     - 0.95 to 1.05
     - 1.064
     - 1.073
     - 1.049
     - 1.065
     - 1.066
   * - zero_ratio, 20 uA
     - at most 0.02
     - 0.028
     - 0.056
     - 0.033
     - 0.035
     - 0.040
   * - zero_ratio, 80 uA
     - at most 0.02
     - 0.028
     - 0.049
     - 0.031
     - 0.030
     - 0.039
   * - maxdet_mean
     -
     - missed
     - missed
     - missed
     - missed
     - missed
   * - maxdet_zero
     -
     - missed
     - missed
     - missed
     - missed
     - missed

Both detector rows miss at every crossing, as at the sign-off corners.
At the crossings the misses reach further than there. The mean reading
falls to 0.819 at ss_hot_low, 20 uA, 100 MHz, against 0.87 in the
sign-off run. It also leaves the band in an operating case, which it
does not in the sign-off run. ss_hot_low reads 0.934 at 20 uA,
50 MHz, and ff_cold_high reads 1.054 to 1.074 in both operating cases.
The reading with no signal is highest at ff_cold_high, 0.056 Ib against
0.02 Ib and against 0.030 to 0.040 Ib in the sign-off run.

5 Bias and trim DAC start-up
============================

The startup bench gave the figures below. Both rows are met at every
crossing. The slowest crossing, ss_hot_low, settles in 0.317 us, 83 ns
before run follows at 0.4 us. The ringing is largest at ss_rc_low.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot_low
     - ff_cold_high
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - settle_us
     - at most 0.39
     - 0.317
     - 0.219
     - 0.261
     - 0.268
     - 0.306
   * - ringing_pct
     - at most 20
     - 0.48
     - 0.51
     - 0.55
     - 3.42
     - 0.55
   * - vref_v
     -
     - 1.098
     - 1.019
     - 1.061
     - 1.042
     - 1.071
   * - vcn_v
     -
     - 1.046
     - 0.983
     - 1.008
     - 1.008
     - 1.018
   * - vcp_v
     -
     - 0.271
     - 0.558
     - 0.303
     - 0.206
     - 0.626
   * - vtail_v
     -
     - 0.575
     - 0.613
     - 0.545
     - 0.643
     - 0.545
   * - bias_settle
     -
     - met
     - met
     - met
     - met
     - met
   * - bias_ringing
     -
     - met
     - met
     - met
     - met
     - met

6 Trim DAC
==========

The dac bench gave the figures below, at 20 and 80 uA and over its
16-sample mismatch run at 20 uA.
Every DAC row is met at every crossing. The smallest span is 35.3%
(down, ff_cold_high, 80 uA), the largest step 1.78% (one mismatch
sample at ss_rc_low) and the smallest step 0.28% (one mismatch sample at
ff_cold_high), so the DAC stays monotonic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot_low
     - ff_cold_high
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - span_up_pct, 20 uA
     - at least 30
     - 48.4
     - 46.1
     - 46.4
     - 46.4
     - 47.7
   * - span_up_pct, 80 uA
     - at least 30
     - 39.6
     - 37.6
     - 39.6
     - 35.6
     - 40.6
   * - span_up_pct, 20 uA, 16 samples
     - at least 30
     - 47.6 to 50.4
     - 44.7 to 48.8
     - 45.5 to 48.3
     - 45.2 to 49.0
     - 46.8 to 49.6
   * - span_down_pct, 20 uA
     - at least 30
     - 39.8
     - 39.0
     - 39.1
     - 38.8
     - 39.7
   * - span_down_pct, 80 uA
     - at least 30
     - 37.4
     - 35.3
     - 36.1
     - 35.7
     - 36.7
   * - span_down_pct, 20 uA, 16 samples
     - at least 30
     - 39.3 to 40.7
     - 38.2 to 40.3
     - 38.5 to 40.0
     - 38.0 to 40.1
     - 39.2 to 40.6
   * - step_max_pct, 20 uA
     - at most 2
     - 1.65
     - 1.65
     - 1.65
     - 1.60
     - 1.68
   * - step_max_pct, 80 uA
     - at most 2
     - 1.57
     - 1.47
     - 1.50
     - 1.49
     - 1.53
   * - step_max_pct, 20 uA, 16 samples
     - at most 2
     - 1.64 to 1.75
     - 1.59 to 1.74
     - 1.60 to 1.69
     - 1.59 to 1.78
     - 1.63 to 1.72
   * - step_min_pct, 20 uA
     - at least 0
     - 0.94
     - 0.78
     - 0.80
     - 0.89
     - 0.82
   * - step_min_pct, 80 uA
     - at least 0
     - 0.78
     - 0.69
     - 0.72
     - 0.62
     - 0.74
   * - step_min_pct, 20 uA, 16 samples
     - at least 0
     - 0.55 to 1.22
     - 0.28 to 1.26
     - 0.42 to 1.22
     - 0.43 to 1.18
     - 0.43 to 1.25
   * - dac_span_up
     -
     - met
     - met
     - met
     - met
     - met
   * - dac_span_down
     -
     - met
     - met
     - met
     - met
     - met
   * - dac_step
     -
     - met
     - met
     - met
     - met
     - met
   * - dac_monotonic
     -
     - met
     - met
     - met
     - met
     - met
   * - dac_step_mc
     -
     - met
     - met
     - met
     - met
     - met
   * - dac_monotonic_mc
     -
     - met
     - met
     - met
     - met
     - met

7 Wake-up of the macro
======================

The wake bench starts the whole macro from power-down with the sequencer
acting, at the untrimmed code 35, and gave the figures below. They were
taken again after the proportional path of the AGC was doubled (AGC step
overshoot attempts, section 2), on 2 cores a run. Every wake row is met
at every crossing. The slowest amplitude settling is 1.30 us at
ff_rc_high, 20 uA, and ready rises at least 0.43 us after amplitude and
frequency have settled. The row function_tt was judged there too,
on the same figure as function, and is met.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot_low
     - ff_cold_high
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - ready_ratio, 40 uA
     - 0.85 to 1.15
     - 1.065
     - 0.995
     - 0.995
     - 1.080
     - 1.013
   * - ipk_ratio, 20 uA
     - 0.85 to 1.15
     - 1.073 to 1.078
     - 0.977 to 0.985
     - 0.995 to 1.005
     - 1.072 to 1.080
     - 1.001 to 1.007
   * - ipk_ratio, 40 uA
     - 0.85 to 1.15
     - 1.062 to 1.068
     - 0.991 to 1.000
     - 0.990 to 0.999
     - 1.074 to 1.084
     - 1.010 to 1.016
   * - ipk_ratio, 80 uA
     - 0.85 to 1.15
     - 1.025 to 1.033
     - 0.991 to 1.002
     - 0.964 to 0.973
     - 1.069 to 1.082
     - 0.998 to 1.005
   * - t_amp_us, 20 uA
     - at most 2
     - 0.85
     - 0.71
     - 0.88
     - 0.67
     - 1.30
   * - t_amp_us, 40 uA
     - at most 2
     - 0.80
     - 0.70
     - 0.72
     - 0.67
     - 0.98
   * - t_amp_us, 80 uA
     - at most 2
     - 0.77
     - 0.64
     - 0.71
     - 0.85
     - 0.87
   * - t_freq_us, 20 uA
     - at most 2
     - 0.79
     - 0.62
     - 0.77
     - 0.54
     - 1.17
   * - t_freq_us, 40 uA
     - at most 2
     - 0.63
     - 0.58
     - 0.62
     - 0.60
     - 0.95
   * - t_freq_us, 80 uA
     - at most 2
     - 0.53
     - 0.55
     - 0.53
     - 0.91
     - 0.78
   * - ready_us, 20 uA
     - at most 2
     - 1.73
     - 1.73
     - 1.73
     - 1.73
     - 1.73
   * - ready_us, 40 uA
     - at most 2
     - 1.73
     - 1.73
     - 1.73
     - 1.73
     - 1.73
   * - ready_us, 80 uA
     - at most 2
     - 1.73
     - 1.73
     - 1.73
     - 1.73
     - 1.73
   * - ready_margin_us, 20 uA
     - at least 0
     - 0.88
     - 1.02
     - 0.85
     - 1.06
     - 0.43
   * - ready_margin_us, 40 uA
     - at least 0
     - 0.93
     - 1.03
     - 1.00
     - 1.06
     - 0.75
   * - ready_margin_us, 80 uA
     - at least 0
     - 0.96
     - 1.09
     - 1.02
     - 0.82
     - 0.86
   * - freq_mhz, 20 uA
     -
     - 28.4
     - 50.5
     - 35.2
     - 45.4
     - 30.5
   * - freq_mhz, 40 uA
     -
     - 52.4
     - 90.3
     - 62.4
     - 81.9
     - 55.1
   * - freq_mhz, 80 uA
     -
     - 92.7
     - 153.8
     - 106.7
     - 139.8
     - 95.9
   * - function
     -
     - met
     - met
     - met
     - met
     - met
   * - ipk
     -
     - met
     - met
     - met
     - met
     - met
   * - wake_amp
     -
     - met
     - met
     - met
     - met
     - met
   * - wake_freq
     -
     - met
     - met
     - met
     - met
     - met
   * - ready_time
     -
     - met
     - met
     - met
     - met
     - met
   * - ready_after_settling
     -
     - met
     - met
     - met
     - met
     - met

The untrimmed frequency at 40 uA runs from 52.4 MHz (ss_hot_low) to
90.3 MHz (ff_cold_high). Trimming it to 70.7 MHz takes 35% up at
ss_hot_low, where the dac bench gives a span up of 48.4% at 20 uA and
39.6% at 80 uA, and 22% down at ff_cold_high, against a span down of
35.3 to 39.0%. The tune bench, which runs the trim, is in section 8.

8 Trimmed frequency
===================

The tune bench was run, after the AGC change, at the two crossings that
bound the trimmed frequency: ss_hot_low, with the lowest gm, for
freq_high, and ff_cold_high, with the highest, for freq_low (signoff
sim, tune, schematic). Both rows are met with margin, as the table
below gives.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot_low
     - ff_cold_high
   * - code at 40 uA
     -
     - 57
     - 17
   * - f_trim_mhz, 40 uA
     -
     - 70.86
     - 71.06
   * - f_low_mhz, 20 uA
     - at most 50
     - 38.86
     - 39.19
   * - f_high_mhz, 80 uA
     - at least 100
     - 119.03
     - 123.64
   * - untrimmed_err_pct
     -
     - -25.96
     - 27.70

The tune bench was not run at the other three crossings, and step, quad,
power and pdn were not run at any crossing.

9 Rows missed
=============

The rows below miss at one crossing or more. Each entry gives the worst
figure at that crossing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_hot_low
     - ff_cold_high
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - ota_excess_phase
     - 3 to 8 degrees
     - 13.5 (80 uA)
     - 13.6 (80 uA)
     - 11.1 (80 uA)
     - 13.9 (80 uA)
     - 12.3 (80 uA)
   * - maxdet_mean
     - 0.95 to 1.05
     - 0.819 (20 uA, 100 MHz)
     - 1.074 (80 uA, 100 MHz)
     - 0.843 (20 uA, 100 MHz)
     - 0.901 (20 uA, 100 MHz)
     - 0.866 (20 uA, 100 MHz)
   * - maxdet_zero
     - at most 0.02
     - 0.028 (20 uA)
     - 0.056 (20 uA)
     - 0.033 (20 uA)
     - 0.035 (20 uA)
     - 0.040 (20 uA)

All other rows of the five benches are met at every crossing, and the
tune rows at the two crossings where it ran.

The crossings do not count as closed. Three block rows miss at every
crossing, and the step and quad benches were not run there.
