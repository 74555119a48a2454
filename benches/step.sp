borquad AGC step response
* ============================================================================
* step.sp   Ib stepped from ib to 2 ib, amplitude settling
* ============================================================================
.include analog.spice
.param ib=20u
* The wake bench settles within 1.0 us of run at every corner, so the
* step at 2.2 us comes from a settled state and the 0.6 us before it is
* checked flat.

iset mirror 0 pwl(0 {ib} 2.2u {ib} 2.21u {2*ib})

.control
set wr_singlescale
set wr_vecnames
save i(vibmeter) @r.xdut.rstrap1[i] @r.xdut.rstrap2[i]
tran 100p 4.2u 0 100p
let io1 = @r.xdut.rstrap1[i]
let io2 = @r.xdut.rstrap2[i]
let iib = i(vibmeter)
wrdata step.dat io1 io2 iib
.endc
.end
