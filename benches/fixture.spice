* ============================================================================
* fixture.spice   bench-side sources of Ib
* ============================================================================

* ib pin fed from a PMOS mirror on the bench supply, 0.5 pF of pin.
* W = 32 um, L = 4 um: 128 um2 a device keeps the bench source's own
* mismatch near 0.5%; at W = 8 um, L = 1 um it moved Ib by 3% in quad
* sample 13, which is not the macro's error
.subckt ib_mirror mirror ib vdd
xmirror1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xmirror2 ib     mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
cpin     ib     0      0.5p
.ends ib_mirror
