===========
CI budget
===========

The times below come from whole sign-off runs of the design in the README
(``make check``), on a machine with 8 cores, where signoff gives each
ngspice run one core. All runs simulate the schematic netlists; nothing
is extracted yet.

1 Run times
===========

The whole of ``make check`` took 30.3 minutes of wall time and 219
core-minutes of user time, against the 30-minute aim of the
specification on 8 cores, so the aim is missed by about 0.3 minutes. The
run before the benches started from power-down took 20.1 minutes and 153
core-minutes; the first cut took 34 minutes and about 230 core-minutes.

The benches now raise bias_en from power-down and release run 0.4 us
later, as the sequencer does, so each analog record is longer: quad
2.4 us instead of 2 us, step 4.2 us instead of 3.6 us with the step at
2.2 us, power 1.6 us instead of 1 us, and each tune run 1.6 us instead of
1.2 us. The transient benches step at 50 ps, the trim DAC, the bias block
and the detector keep merged multi-finger devices, and the benches save
only the nodes that their figures use.

2 Against the budget
====================

The longest benches are quad (16 samples of two 2.4 us records), wake
(nine 3.2 us runs of the whole macro with the sequencer), step (six
4.2 us runs) and tune (about nine 1.6 us runs at each corner in one
ngspice process). The spec check took 1766 s of wall time (signoff's own
timing of the check); per-bench times were not taken from the logs of
this run. On a 2-core runner the same run would
take about 110 minutes, inside the 120-minute limit of CI but not the
30-minute aim.
