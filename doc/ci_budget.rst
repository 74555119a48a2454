===========
CI budget
===========

The times below come from whole sign-off runs of the design in the README
(``make check``), on a machine with 8 cores, where signoff gives each
ngspice run one core. All runs simulate the schematic netlists; nothing
is extracted yet.

1 Run times
===========

The whole of ``make check`` took 20.1 minutes of wall time and 153
core-minutes of user time, against the 30-minute aim of the
specification on 8 cores. The first cut took 34 minutes and about 230
core-minutes.

Three changes brought the time down. The transient benches step at
50 ps instead of 20 ps, which moved the peak current by 0.03%, the
period by 0.003% and the quadrature phase by 0.001 degree at tt, 40 uA,
and halved each run. The trim DAC, the bias block and the detector keep
merged multi-finger devices. The benches save only the nodes that their
figures use.

2 Against the budget
====================

The longest benches are quad (16 samples of two 2 us records), wake (nine
3.2 us runs of the whole macro with the sequencer), step (six 3.6 us
runs) and tune (about ten 1.2 us runs at each corner in one ngspice
process). On a 2-core runner the same run would take about 80 minutes,
inside the 120-minute limit of CI but not the 30-minute aim.
