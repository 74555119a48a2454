borquad AGC step response
* ============================================================================
* step.sp   Ib stepped from ib to 2 ib, amplitude settling
* ============================================================================
.include analog.spice
.param ib=20u

iset mirror 0 pwl(0 {ib} 1.2u {ib} 1.21u {2*ib})

.control
set wr_singlescale
set wr_vecnames
save i(vibmeter) @r.xdut.rstrap1[i] @r.xdut.rstrap2[i]
tran 50p 3.6u 0 50p
let io1 = @r.xdut.rstrap1[i]
let io2 = @r.xdut.rstrap2[i]
let iib = i(vibmeter)
wrdata step.dat io1 io2 iib
.endc
.end
