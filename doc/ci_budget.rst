===========
CI budget
===========

The times below come from one run of .ci/run on a clean clone of the
design in the README, on a machine with 8 cores, where signoff gives each
ngspice run one core. All benches simulate the schematic netlists; the
drawn core is checked for DRC and LVS but its extraction is not
simulated.

1 Run times
===========

The whole of .ci/run took 26.7 minutes of wall time and 194 core-minutes
of user time, inside the 30-minute aim of the specification on 8 cores.
The spec check took 1482 s of that (signoff's own timing), the faults
24 s, and the build, the tests, the OpenROAD flow of the sequencer and
``make layout-check`` the rest. The previous whole run took 30.3 minutes.
The quad and power benches now step at 100 ps instead of 50 ps. On
sample 3 of the quad bench the frequency and the error at 100 ps agreed
with the 50 ps run within 0.09 degrees, and the run took 149 s instead of
286 s (ngspice on the sign-off deck).

The table below gives each bench's share, read from the times of its run
folders in the same run. The span runs from the first run's deck to the
last run's log, with the other benches sharing the cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - Span
   * - tune (three corners, about nine 1.6 us runs each in one process)
     - 3
     - 16.7 min
     - 16.7 min
   * - wake (three corners, three Ib)
     - 9
     - 4.7 min
     - 18.7 min
   * - quad (16 samples, two 2.4 us records each)
     - 16
     - 2.9 min
     - 12.1 min
   * - step (three corners, two Ib)
     - 6
     - 4.6 min
     - 6.5 min
   * - dac (corners and 16 samples)
     - 22
     - 2.2 min
     - 8.0 min
   * - maxdet, power, pdn, ota, startup
     - 17
     - 0.7 min
     - 1.0 min or less each
   * - seq, flow (figures of the build)
     - 2
     - under 0.1 min
     - under 0.1 min

2 Against the budget
====================

The tune bench at one corner is the longest single job, because its
trim search runs its steps one after the other in one ngspice process.
It sets the critical path of the spec check together with the wake
runs. On a 2-core runner the same work of 194 core-minutes would take
about 100 minutes, inside the 120-minute limit of CI but not the
30-minute aim.
