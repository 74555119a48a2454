=====================
Design review record
=====================

1 Review of the architecture
============================

The architecture was reviewed before design work against the
specification alone, by calculation and without circuit simulation. A
second reading of the plan added three cases (rows S1 to S3). Each row
gives the failing case that was shown, its severity, the fix that the
design carries, and the test or run that covers it. The last column says
whether that run has been made on the first cut.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - 1
     - A linear 6-bit tail law misses either the 30% span at 80 uA or the
       2% step at 20 uA.
     - critical
     - Segmented multiplying DAC: two MSBs scale the reference by about
       1.29 per segment, four LSBs add 1.8% of the segment base each.
     - dac bench at 20 and 80 uA at every corner, 16 mismatch samples at
       20 uA
     - yes
   * - 2
     - Wake-up from rail-held capacitors starts on a saturated orbit and
       the AGC integrator winds up, so amplitude settles after 2 us.
     - critical
     - v1 held at vref and v2 20 mV from it while run is low, core and AGC
       released together, integrator clamped at a set damping level,
       damping tail bounded at Ib/2.
     - wake bench at 20 and 80 uA at every corner (t_amp_us, v1_dev_mv)
     - yes
   * - 3
     - With m times imax added as DC to the damping tails the AGC zero
       lies above crossover and the loop has about 10 degrees of margin.
     - major
     - Proportional path m (imax - Ib/5) with no DC in the tails, integrator
       on a tenth of the error, degenerated PMOS transconductor.
     - step bench at 20 and 40 uA at every corner
     - yes
   * - 4
     - An Ib step of +25% starts the amplitude inside the 10% band, so a
       loop ten times too slow still passes agc_settle.
     - major
     - The step rows double Ib.
     - step bench; planted fault with a ten times larger integrator
       capacitor
     - step yes, fault no
   * - 5
     - Peak current read on the regulated copies cannot see a copy leg
       that is 20% strong.
     - major
     - Main outputs o1 and o2 reach v1 and v2 through metal straps whose
       currents the benches read; ratios use the measured ib pin current;
       copy_ratio is printed apart.
     - wake bench (ipk_ratio, copy_ratio)
     - yes
   * - 6
     - Ib keeps flowing into the input diode in power-down, 80 uA at ff.
     - major
     - ib input switch opened in power-down; benches feed ib from a PMOS
       mirror on the bench supply and count the pin current.
     - pdn bench at ff, 1.98 V, 85 C with Ib applied
     - yes
   * - 7
     - A short en-low pulse between clock edges skips the sequence and
       ready claims a settled oscillator that is restarting.
     - minor
     - en low clears the whole sequencer asynchronously, synchroniser and
       counters included; its release is synchronised.
     - seq bench (pulses shorter than a clock period in every state)
     - yes
   * - 8
     - DAC matching is never judged, so a 0.5 LSB DNL sigma passes.
     - minor
     - Rows dac_step_mc and dac_monotonic_mc over 16 fixed-seed samples.
     - dac bench with mismatch; planted undersized unit cells
     - bench yes, fault no
   * - 9
     - The plan's 150 core-minutes do not fit a 2-core runner.
     - major
     - Analog benches start from the macro's own hold state, the trim
       search runs in one ngspice process, wake lasts 3.2 us.
     - timed sign-off run (CI budget): 230 core-minutes, 34 minutes on
       8 cores; a 2-core runner would not fit
     - yes
   * - 10
     - 0.222 Ib gives 18 to 26 mV on C1 and C2, not 25 to 50 mV, and the
       budget left out the synchroniser.
     - minor
     - OTA3 and OTA4 sized at the real amplitude; synchroniser counted.
     - wake bench prints the v1 excursion
     - yes
   * - S1
     - Frequency and quadrature are judged on the schematic core, although
       the specification binds them on the extracted core.
     - major
     - tune and quad will instantiate the core extracted in the same
       build, with mismatch on its devices, and fail without it.
     - not built: the core has no layout yet (signoff/pending)
     - no
   * - S2
     - ready can rise before the output settles, or after 2 us, with every
       row met.
     - major
     - Project rows ready_time (at most 2 us) and ready_after_settling
       (ready no earlier than t_amp_us and t_freq_us), at 20 and 80 uA.
     - wake bench
     - yes
   * - S3
     - With clk running in power-down the clock tree switches and the
       macro exceeds 2 uA, while the pdn bench stops clk.
     - major
     - A kit clock gate closed while en is low; pdn runs with clk at
       10 MHz.
     - pdn bench; sequencer idle check (0.23 uA at ff, 1.98 V, 85 C)
     - yes

2 Review of the first cut
=========================

The first cut was read against the specification with the waveforms of
its wake bench at tt. Its ten findings are numbered as in that review.
Each row gives the failing case, its severity, the fix that the design
now carries, the test or run that covers it, and whether that run has
been made on the current design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - 11
     - Settling judged against a final value that is still moving: at tt,
       80 uA the amplitude fell with a 1.33 us time constant and entered
       its band 2.9 us after en while the bench printed 1.88 us.
     - critical
     - A final window counts only if its two halves differ by less than a
       fifth of the band (wake and step over 1 us, 0.6 us before the
       step, the trim search over its window); a cycle longer than 1.5
       periods counts as out of band; the step comes at 2.2 us.
     - tests flat-1 to flat-5, settling-4, wake-8, step-7, step-8, quad-8,
       power-3, tune fail-8; wake and step at every corner
     - yes
   * - 12
     - AGC integral path five times too weak and preset fitted to 40 uA,
       so a 0.7 to 1.3 us tail follows every release and step.
     - critical
     - PI loop with the integrator on imaxm (1.8 pF, 15 kOhm degenerated
       transconductor), proportional path 0.5 M into vdamp, reference
       Ib/10 from equal units, preset that grows faster than Ib.
     - agc block bench (make agc-check); step and wake at every corner
     - yes
   * - 13
     - The detector reads a signal at zero amplitude through pull-ups on
       vdd, which kills the oscillation at ff and in 9 of 16 samples.
     - critical
     - Regulator gate kept below vdd by level-shifting the input nodes one
       PMOS follower below the common node.
     - maxdet bench (row maxdet_zero); quad with 16 samples
     - yes, maxdet_zero missed (MAX detector reading attempts)
   * - 14
     - The detector reads 0.41 of the true maximum and a fitted output
       ratio hides it at one point.
     - critical
     - Output ratios 0.1 and 0.5 with no fitted factor.
     - maxdet bench at 50 and 100 MHz, 4.4 and 18 uA (row maxdet_mean)
     - yes, missed off the operating cases (MAX detector reading attempts)
   * - 15
     - OTA tail and copies out of headroom at ss, 1.62 V, -20 C, 80 uA,
       code 63.
     - major
     - One tail device of W = 120 um, L = 1 um in the OTA and in the DAC's
       replica; PMOS mirrors W = 12 um, L = 0.3 um; cascode gates biased
       inside ota_main from a leg of the tail.
     - dac bench at every corner; ota bench (copy DC at 0.5 V, vref and
       vdd - 0.4 V)
     - yes
   * - 16
     - Quadrature and power taken at an unchecked frequency, in an
       unsettled window, with the sign of the error folded.
     - major
     - quad and power fail a run more than 5% from 50 or 100 MHz or with
       an amplitude that is not flat; the error is taken against out_q
       leading out_i, so swapped outputs read 180 degrees.
     - tests quad-6, quad-7, quad-8, power-1 to power-4, quadrature-1 to
       quadrature-3
     - yes
   * - 17
     - Trim search reads the frequency before it settles.
     - major
     - The search's window must pass the flatness test, and the chosen
       code must lie within 5% of 70.7 MHz.
     - tests fail-7, fail-8 of tune.test; tune at every corner
     - yes
   * - 18
     - function_tt met by a one-point calibration.
     - major
     - The fitted output factor is gone (finding 14); wake runs at 20, 40
       and 80 uA at every corner.
     - wake bench
     - yes
   * - 19
     - Start-up and stability of the bias block and the DAC not shown.
     - minor
     - startup bench: bias and DAC from power-down with every block that
       they feed, then a charge step on vref, vcn and vcp in turn; rows
       bias_settle and bias_ringing.
     - startup bench at every corner and at the five crossings
     - yes
   * - 20
     - Wire loads on ten nets only.
     - minor
     - Estimated loads on every net between blocks in borquad_analog.
     - reading the netlist
     - yes

3 Faults found on the drawn core
================================

These faults were found by running the whole macro on the core's
extraction. Each row gives the failing case, its severity, the fix that
the design carries, and the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - D1
     - With the extracted wiring of OTA1 and OTA2 the AGC saturates above
       about 80 MHz at the trimmed code: peak output current up to 4 times
       0.222 Ib at tt, 80 uA.
     - critical
     - Damping pair W = 12 um, L = 1 um; MIM units of 8.4 um so that the
       trim centres near mid-code at every corner; NMOS legs of OTA1 and
       OTA2 under their PMOS partners.
     - tune bench rows ipk_trimmed_low, _mid and _high; hot_low.toml
     - yes
   * - D2
     - Regulated peak above 1.15 at ss, 1.62 V, 85 C, trimmed code:
       1.20 at 20 uA, 1.18 at 60 uA.
     - minor
     - None; the detector reads the copies low. Three attempts
       recorded.
     - hot_low.toml rows hot_low_ipk_low, _mid
     - yes
