borquad power-down current
* ============================================================================
* pdn.sp   power-down supply current, clock running, Ib applied
* ============================================================================
.include ../spice/core.spice
.include ../spice/borquad_analog.spice
.include ../spice/borquad.spice
.include ../build/seq/seq_cells.spice
.include fixture.spice
.param ib=80u

* supply through 1 ohm, macro current metered
vsupply supply 0 {vdd}
rsupply supply vdd 1
vmacro  vdd vmacro 0

* Ib applied
iset     mirror 0 {ib}
xsource  mirror ibpin vdd ib_mirror
vibmeter ibpin ib 0

* en low, clock running at 10 MHz
vclk    clk_source  0 pulse(0 {vdd} 25n 0.5n 0.5n 49.5n 100n)
vhigh   high_source 0 {vdd}
vlow    low_source  0 0
xclk    clk_source  0 0 vdd vdd clk  sky130_fd_sc_hd__buf_2
xhigh   high_source 0 0 vdd vdd tie1 sky130_fd_sc_hd__buf_2
xlow    low_source  0 0 vdd vdd tie0 sky130_fd_sc_hd__buf_2

xdut ib clk tie1 tie0 tie1 tie1 tie0 tie0 tie0 tie1 out_i out_q ready vmacro 0 borquad
cload_i out_i 0 100f
cload_q out_q 0 100f

.tran 1n 2u
.meas tran imacro avg i(vmacro)   from=1u to=2u
.meas tran ipin   avg i(vibmeter) from=1u to=2u
.meas tran idd_ua param='(imacro + ipin)*1e6'
.end
