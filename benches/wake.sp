borquad wake-up from power-down
* ============================================================================
* wake.sp   wake-up from power-down with the sequencer acting
* ============================================================================
.include ../spice/core.spice
.include ../spice/borquad_analog.spice
.include ../spice/borquad.spice
.include ../spice/seq_cosim.spice
.include fixture.spice
.param ib=40u

* ----------------------------------------------------------------------------
* Supply through 1 ohm
* ----------------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply vdd 1
vmacro  vdd vmacro 0

* ----------------------------------------------------------------------------
* Ib from a PMOS mirror on the bench supply, 0.5 pF of pin
* ----------------------------------------------------------------------------
iset     mirror 0 {ib}
xsource  mirror ibpin vdd ib_mirror
vibmeter ibpin ib 0

* ----------------------------------------------------------------------------
* Digital pins through kit buffers
* ----------------------------------------------------------------------------
vclk    clk_source   0 pulse(0 {vdd} 25n 0.5n 0.5n 49.5n 100n)
ven     en_source    0 pwl(0 0 100n 0 100.5n {vdd})
vrst    rst_source   0 pwl(0 0 20n 0 20.5n {vdd})
vhigh   high_source  0 {vdd}
vlow    low_source   0 0
xclk    clk_source   0 0 vdd vdd clk   sky130_fd_sc_hd__buf_2
xen     en_source    0 0 vdd vdd en    sky130_fd_sc_hd__buf_2
xrst    rst_source   0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xhigh   high_source  0 0 vdd vdd tie1  sky130_fd_sc_hd__buf_2
xlow    low_source   0 0 vdd vdd tie0  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Macro, untrimmed code 35, outputs loaded by 100 fF
* ----------------------------------------------------------------------------
xdut ib clk rst_n en tie1 tie1 tie0 tie0 tie0 tie1 out_i out_q ready vmacro 0 borquad
cload_i out_i 0 100f
cload_q out_q 0 100f

.control
set wr_singlescale
set wr_vecnames
save v(en) v(ready) v(out_i) v(out_q) v(xdut.xana.v1) v(xdut.xana.vref) i(vibmeter)
+ @r.xdut.xana.rstrap1[i] @r.xdut.xana.rstrap2[i] @r.xdut.xana.rstrapp1[i]
+ @r.xdut.xana.rstrapn1[i] @r.xdut.xana.rstrapp2[i] @r.xdut.xana.rstrapn2[i]
tran 100p 3.2u 0 100p
let io1  = @r.xdut.xana.rstrap1[i]
let io2  = @r.xdut.xana.rstrap2[i]
let icp1 = @r.xdut.xana.rstrapp1[i]
let icn1 = @r.xdut.xana.rstrapn1[i]
let icp2 = @r.xdut.xana.rstrapp2[i]
let icn2 = @r.xdut.xana.rstrapn2[i]
let v1   = v(xdut.xana.v1)
let vref = v(xdut.xana.vref)
let outi = v(out_i)
let outq = v(out_q)
let iib  = i(vibmeter)
wrdata wake.dat en ready io1 io2 icp1 icn1 icp2 icn2 v1 vref outi outq iib
.endc
.end
