* ============================================================================
* fixture.spice   bench-side sources of Ib
* ============================================================================

* ib pin fed from a PMOS mirror on the bench supply, 0.5 pF of pin
.subckt ib_mirror mirror ib vdd
xmirror1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror2 ib     mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cpin     ib     0      0.5p
.ends ib_mirror
