borquad quadrature at 50 and 100 MHz
* ============================================================================
* quad.sp   quadrature error of out_i and out_q, one mismatch sample
* ============================================================================
.include analog.spice
.param ib=40u ib50=26.6u ib100=60.7u

iset mirror 0 {ib50}
.csparam quad_ib100 = {ib100}

.control
set wr_singlescale
set wr_vecnames
save v(out_i) v(out_q)
tran 100p 2.4u 0 100p
let outi = v(out_i)
let outq = v(out_q)
wrdata quad50.dat outi outq
alter iset dc = $&quad_ib100
tran 100p 2.4u 0 100p
let outi = v(out_i)
let outq = v(out_q)
wrdata quad100.dat outi outq
.endc
.end
