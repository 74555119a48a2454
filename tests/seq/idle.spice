seq power-down current check
* ============================================================================
* idle.spice   sequencer supply current in power-down, fast corner
* ============================================================================
.param vdd = 1.98
.temp 85
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include seq_shell.spice

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
vdd     vdd     0  {vdd}
vclk    clk     0  pulse(0 {vdd} 25n 1n 1n 49n 100n)
vrst_n  rst_n   0  {vdd}
ven     en      0  0

xseq    clk rst_n en bias_en run ready vdd 0 seq

cbias_en bias_en 0 10f
crun     run     0 10f
cready   ready   0 10f

* ----------------------------------------------------------------------------
* Run and checks
* ----------------------------------------------------------------------------
* The mean comes from a transient: a failed operating point would go on
* silently as a transient one, and would hide the switching of the clk buffer.
.control
set num_threads = 1
save v(vdd) i(vdd) v(xseq.gated_clk) v(bias_en) v(run) v(ready)
tran 0.1n 1u 0 1n

let failures = 0
let end_time = time[length(time) - 1]
let idd_mean = 0
meas tran idd_mean avg i(vdd) from=0 to=1u
let idd_ua   = -idd_mean * 1e6
let half     = v(vdd)[0] / 2
let gated    = vecmax(v(xseq.gated_clk))
let outputs  = vecmax(v(bias_en))
if vecmax(v(run)) > outputs
  let outputs = vecmax(v(run))
end
if vecmax(v(ready)) > outputs
  let outputs = vecmax(v(ready))
end
print idd_ua gated outputs

* limit: a quarter of the macro's 2 uA power-down budget
if end_time < 0.999u
  echo "FAIL transient stopped early"
  let failures = failures + 1
end
if idd_ua > 0.5
  echo "FAIL idd_ua above 0.5"
  let failures = failures + 1
end
if gated > half / 5
  echo "FAIL gated clock moves in power-down"
  let failures = failures + 1
end
if outputs > half / 5
  echo "FAIL an output high in power-down"
  let failures = failures + 1
end

print failures
if failures > 0
  quit 1
end
quit 0
.endc

.end
