===========
CI budget
===========

The times below come from one whole sign-off run of the first cut
(``signoff run signoff/borquad.toml`` inside ``make check``, on a clean
clone), on a machine with 8 cores, where signoff gives each ngspice run
one core. Core-minutes are the sums of the run folders' wall times. All
runs simulate the schematic netlists; nothing is extracted yet.

1 Run times
===========

The table lists each bench against its share of the 110 core-minute
budget of the architecture.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes
     - Longest run, minutes
     - Budget, core-minutes
   * - wake
     - 9
     - 70.4
     - 8.8
     - 30
   * - quad
     - 16
     - 63.8
     - 5.0
     - 32
   * - step
     - 6
     - 44.2
     - 8.2
     - 12
   * - tune
     - 3
     - 23.6
     - 11.2
     - 15
   * - dac
     - 22
     - 25.4
     - 1.7
     - 5 (with power and pdn)
   * - power
     - 1
     - 2.0
     - 2.0
     -
   * - pdn
     - 1
     - 0.6
     - 0.6
     -
   * - seq
     - 1
     - 0.1
     - 0.1
     - 6 (with the flow)
   * - planted fault (pdn)
     - 1
     - 0.3
     - 0.3
     - 6

The spec check took 1795 s of wall time, and the whole of ``make check``
about 34 minutes, of which the build and the tcltest tests take about 3.

2 Against the budget
====================

The run needs about 230 core-minutes, twice the architecture's 110. The
whole circuit holds about 330 transistors, kit buffers included, against
about 250 planned, and the step bench runs 3.2 us, not 2 us. On 8 cores the run
fits the 30-minute aim. On a 2-core runner it would take about two hours
and miss the 120-minute limit, so the wake, step and quad records must be
shortened, or the model must take over the step bench, before CI moves to
such a machine.

The trim DAC and the bias block were first drawn with every unit device
as its own instance (828 devices). With those, one wake run had not
finished after 25 minutes, so parallel units are now multi-finger devices
(see Design failures, section 7).
