borquad power at 100 MHz
* ============================================================================
* power.sp   supply power at 100 MHz, settled, Ib source included
* ============================================================================
.include analog.spice
.param ib=68u

iset mirror 0 {ib}

.tran 20p 1u 0 20p
.meas tran imacro avg i(vmacro)   from=0.5u to=1u
.meas tran ipin   avg i(vibmeter) from=0.5u to=1u
.meas tran p_mw param='vdd*(imacro + ipin)*1e3'
.end
