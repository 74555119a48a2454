seq wake-up check
* ============================================================================
* wake.spice   sequencer wake-up times and short en-low restart
* ============================================================================
.param vdd = 1.8
.temp 27
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include seq_shell.spice

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
* clk rises at 25 ns past each 100 ns, clear of the en edges
vdd     vdd     0  {vdd}
vclk    clk     0  pulse(0 {vdd} 25n 1n 1n 49n 100n)
vrst_n  rst_n   0  {vdd}
ven     en      0  pwl(0 0  100n 0  101n {vdd}  1800n {vdd}  1801n 0  1850n 0  1851n {vdd})

xseq    clk rst_n en bias_en run ready vdd 0 seq

cbias_en bias_en 0 10f
crun     run     0 10f
cready   ready   0 10f

* ----------------------------------------------------------------------------
* Run and checks
* ----------------------------------------------------------------------------
.control
set num_threads = 1
save v(vdd) v(en) v(bias_en) v(run) v(ready)
* Steps capped at 1 ns: with the bridges in the cosim shell, a 0.1 ns cap
* ends in "timestep too small" at a source corner after an output edge.
tran 0.1n 2.5u 0 1n

let half     = v(vdd)[0] / 2
let end_time = time[length(time) - 1]
let failures = 0

* first wake-up
let en_rise       = -1
let bias_en_rise  = -1
let run_rise      = -1
let ready_rise    = -1
meas tran en_rise      when v(en)=$&half      rise=1
meas tran bias_en_rise when v(bias_en)=$&half rise=1
meas tran run_rise     when v(run)=$&half     rise=1
meas tran ready_rise   when v(ready)=$&half   rise=1
let bias_en_us = (bias_en_rise - en_rise) * 1e6
let run_us     = (run_rise - en_rise) * 1e6
let ready_us   = (ready_rise - en_rise) * 1e6
print bias_en_us run_us ready_us

* 50 ns en-low pulse after ready
let en_fall      = -1
let en_return    = -1
let bias_en_fall = -1
let run_fall     = -1
let ready_fall   = -1
meas tran en_fall      when v(en)=$&half      fall=1
meas tran en_return    when v(en)=$&half      rise=2
meas tran bias_en_fall when v(bias_en)=$&half fall=1
meas tran run_fall     when v(run)=$&half     fall=1
meas tran ready_fall   when v(ready)=$&half   fall=1
let clear_ns = (bias_en_fall - en_fall) * 1e9
if run_fall - en_fall > clear_ns * 1e-9
  let clear_ns = (run_fall - en_fall) * 1e9
end
if ready_fall - en_fall > clear_ns * 1e-9
  let clear_ns = (ready_fall - en_fall) * 1e9
end
if bias_en_fall < en_fall | run_fall < en_fall | ready_fall < en_fall
  let clear_ns = -1
end

* restart after the pulse
let restart_bias_en = -1
let restart_run     = -1
meas tran restart_bias_en when v(bias_en)=$&half rise=2
meas tran restart_run     when v(run)=$&half     rise=2
meas tran ready_after max v(ready) from=1.86u to=2.5u
let restart_bias_en_us = (restart_bias_en - en_return) * 1e6
let restart_run_us     = (restart_run - en_return) * 1e6
print clear_ns restart_bias_en_us restart_run_us

* limits: bias_en one to two clk periods after en, run 3 and ready 12 more
if end_time < 2.499u
  echo "FAIL transient stopped early"
  let failures = failures + 1
end
if bias_en_us < 0.1 | bias_en_us > 0.22
  echo "FAIL bias_en_us outside 0.1 to 0.22"
  let failures = failures + 1
end
if abs(run_us - bias_en_us - 0.3) > 0.01
  echo "FAIL run not 3 clk periods after bias_en"
  let failures = failures + 1
end
if abs(ready_us - run_us - 1.2) > 0.01
  echo "FAIL ready not 12 clk periods after run"
  let failures = failures + 1
end
if clear_ns < 0 | clear_ns > 10
  echo "FAIL outputs not cleared within 10 ns of en falling"
  let failures = failures + 1
end
if restart_bias_en_us < 0.1 | restart_bias_en_us > 0.22
  echo "FAIL bias_en did not restart one to two clk periods after en"
  let failures = failures + 1
end
if abs(restart_run_us - restart_bias_en_us - 0.3) > 0.01
  echo "FAIL run did not restart 3 clk periods after bias_en"
  let failures = failures + 1
end
if ready_after > half
  echo "FAIL ready returned before a full restart"
  let failures = failures + 1
end

print failures
if failures > 0
  quit 1
end
quit 0
.endc

.end
