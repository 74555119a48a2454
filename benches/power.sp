borquad power at 100 MHz
* ============================================================================
* power.sp   supply power at 100 MHz, settled, Ib source included
* ============================================================================
.include analog.spice
.param ib=58.3u

iset mirror 0 {ib}
.csparam power_vdd = {vdd}

.control
set wr_singlescale
set wr_vecnames
save v(out_i) i(vmacro) i(vibmeter)
tran 100p 1.6u 0 100p
meas tran imacro avg i(vmacro)   from=1.1u to=1.6u
meas tran ipin   avg i(vibmeter) from=1.1u to=1.6u
let p_mw = power_vdd * (imacro + ipin) * 1e3
echo "p_mw = $&p_mw"
let outi = v(out_i)
wrdata power.dat outi
.endc
.end
