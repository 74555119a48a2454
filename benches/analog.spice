* ============================================================================
* analog.spice   borquad_analog started from its hold state
* ============================================================================
.include ../spice/core.spice
.include ../spice/borquad_analog.spice
.include fixture.spice

* supply through 1 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 1
vmacro  vdd vmacro 0

* Ib source and pin
xsource  mirror ibpin vdd ib_mirror
vibmeter ibpin ib 0

* bias_en rises from power-down at 10 ns and run follows 0.4 us later,
* both through kit buffers, as the sequencer releases them. With bias_en
* high from the operating point, ss_cold settles in a second bias state
* with vcn at vdd (Design failures, section 21).
.param en0=0 trun=0.41u
vhigh   high_source 0 pwl(0 {en0} 10n {en0} 10.5n {vdd})
vrun    run_source  0 pwl(0 0 {trun} 0 {trun + 0.5n} {vdd})
xenable high_source 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2
xrun    run_source  0 0 vdd vdd run    sky130_fd_sc_hd__buf_2
vcode0  code0 0 {vdd}
vcode1  code1 0 {vdd}
vcode2  code2 0 0
vcode3  code3 0 0
vcode4  code4 0 0
vcode5  code5 0 {vdd}
xtrim0  code0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xtrim1  code1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xtrim2  code2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xtrim3  code3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xtrim4  code4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xtrim5  code5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2

* macro, outputs loaded by 100 fF
xdut ib enable run trim0 trim1 trim2 trim3 trim4 trim5 out_i out_q vmacro 0 borquad_analog
cload_i out_i 0 100f
cload_q out_q 0 100f
