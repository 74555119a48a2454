borquad hold offset of the core
* ============================================================================
* hold.sp   offset of C2 against C1 while run is low
* ============================================================================
.include analog.spice
.param ib=20u trun=10u

iset mirror 0 {ib}

.control
set wr_singlescale
set wr_vecnames
save v(xdut.v1) v(xdut.v2) v(xdut.vref)
tran 1n 1.2u 0 1n
let v1   = v(xdut.v1)
let v2   = v(xdut.v2)
let vref = v(xdut.vref)
wrdata hold.dat v1 v2 vref
.endc
.end
