===========
CI budget
===========

The times below come from one run of .ci/run on a clean clone of the
design in the README, on a machine with 8 cores, where signoff gives each
ngspice run one core. Every bench that holds the core simulates its
extraction, whose separate fingers and wiring capacitors slow a
whole-macro transient: 2.4 us at 50 ps took 578 s at tt on the
extraction (ngspice on the sign-off deck), where the previous run's
3.2 us wake record on the schematic core took 4.7 minutes at most. The wake and step
benches now step at 100 ps, as quad, power and the trim search do,
which halves their time.

1 Run times
===========

The whole of .ci/run took 93 minutes of wall time and 704 core-minutes
of user time, three times the previous run's 194 core-minutes and far
past the 30-minute aim of the specification. The three configurations
run at once. signoff/borquad.toml took 5360 s for its spec check,
signoff/hot_low.toml 3297 s and signoff/core.toml about 2 minutes.

The table below gives each bench's share, read from the times of its run
folders in the same run. The span runs from the first run's deck to the
last run's log, with the other benches sharing the cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - Span
   * - tune (three corners, eleven runs each in one process)
     - 3
     - 55.6 min
     - 55.6 min
   * - tune of signoff/hot_low.toml
     - 1
     - 54.9 min
     - 54.9 min
   * - wake (three corners, three Ib)
     - 9
     - 14.1 min
     - 71.0 min
   * - quad (16 samples, two 2.4 us records each)
     - 16
     - 17.1 min
     - 59.0 min
   * - step (three corners, two Ib)
     - 6
     - 14.0 min
     - 21.7 min
   * - dac (corners and 16 samples)
     - 22
     - 6.5 min
     - 21.5 min
   * - power, pdn, maxdet, startup, ota
     - 17
     - 4.5 min
     - 4.5 min or less each
   * - hold of signoff/core.toml
     - 6
     - 1.0 min
     - 1.0 min
   * - seq, flow (figures of the build)
     - 2
     - under 0.1 min
     - under 0.1 min

2 Against the budget
====================

The trim search runs its steps one after the other in one ngspice
process, so each tune run of about 55 minutes sets the critical path. On
a 2-core runner the same 704 core-minutes would take about six hours,
and on a machine 2.7 times slower each tune run would outlast its
150-minute time-out. The budget is not met. Splitting the search so that
its runs share the cores, and fewer quad and wake records, are open.
