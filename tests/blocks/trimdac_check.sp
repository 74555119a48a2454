* trimdac_check.sp
* ============================================================================
* trimdac_check.sp   trim DAC law, steps and power-down
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup = 1.8
.param ibias = 20u
.param mc_mm_switch = 0
.param run0 = 1
.param t_enable = 200n
.include ../../build/blocks/bias.spice
.include ../../build/blocks/trimdac.spice

* ============================================================================
* supplies and logic
* ============================================================================
Vdd      vdd      0  {vsup}
Vdac     vdd_dac  0  {vsup}
Vbench   vbench   0  {vsup}
Vrun     run      0  PULSE({run0 * vsup} {vsup} {t_enable} 1n 1n 10u 20u)
XIP1     pd       run     vbench vbench  sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
XIN1     pd       run     0      0       sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XIP2     bias_en  pd      vbench vbench  sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
XIN2     bias_en  pd      0      0       sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1

* trim code through kit buffers, code 35 here
.subckt buffer in out vdd
XP1      mid      in      vdd    vdd     sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
XN1      mid      in      0      0       sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XP2      out      mid     vdd    vdd     sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
XN2      out      mid     0      0       sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
.ends
Vt0      t0       0  {vsup}
Vt1      t1       0  {vsup}
Vt2      t2       0  0
Vt3      t3       0  0
Vt4      t4       0  0
Vt5      t5       0  {vsup}
XB0      t0       trim0   vbench  buffer
XB1      t1       trim1   vbench  buffer
XB2      t2       trim2   vbench  buffer
XB3      t3       trim3   vbench  buffer
XB4      t4       trim4   vbench  buffer
XB5      t5       trim5   vbench  buffer

* ============================================================================
* Ib behind a kit PMOS mirror, bias block feeding the DAC
* ============================================================================
Iib      ib_diode 0       {ibias}
XPB1     ib_diode ib_diode vbench vbench sky130_fd_pr__pfet_01v8 L=1 W=80 nf=1 mult=1 m=1
Vpin     vbench   pin_src 0
XPB2     ib       ib_diode pin_src vbench sky130_fd_pr__pfet_01v8 L=1 W=80 nf=1 mult=1 m=1
Cpin     ib       0       0.5p
XBIAS    ib bias_en iref iagc imx ibuf vref vcn vcp pd vdd 0 bias
XLAGC    iagc     iagc    0      0       sky130_fd_pr__nfet_01v8 L=1 W=8  nf=1 mult=1 m=1
XLMX     imx      imx     0      0       sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 mult=1 m=1
XLBUF    ibuf     ibuf    0      0       sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 mult=1 m=1

* ============================================================================
* device under test and one core tail device, its drain at the tail node level
* ============================================================================
XDUT     iref trim0 trim1 trim2 trim3 trim4 trim5 vtail vcn pd vdd_dac 0 trimdac
Vtail_d  tail_d   0       0.3
XT       tail_d vtail 0 0    sky130_fd_pr__nfet_01v8 L=1 W=120 nf=12 mult=1 m=1

.control
set num_threads=1
setplot const
let idac = vector(64)
let step = vector(63)
let vs = @vbench[dc]

* runs 0 and 1 nominal at 20u and 80u, runs 2 and 3 mismatch samples at 20u
let run = 0
while run < 4
  if run = 0
    alterparam ibias = 20u
    alterparam mc_mm_switch = 0
    set tag = "20u"
  end
  if run = 1
    alterparam ibias = 80u
    set tag = "80u"
  end
  if run = 2
    alterparam ibias = 20u
    alterparam mc_mm_switch = 1
    setseed 1
    set tag = "mm1_20u"
  end
  if run = 3
    setseed 2
    set tag = "mm2_20u"
  end
  alterparam run0 = 1
  alterparam t_enable = 200n
  reset

  * all 64 codes
  let code = 0
  while code < 64
    let rest = code
    let bit = 0
    while bit < 6
      let b = rest - 2 * floor(rest / 2)
      let rest = floor(rest / 2)
      let vb = b * vs
      alter Vt$&bit dc = $&vb
      let bit = bit + 1
    end
    op
    let ival = -i(Vtail_d)
    let ipv = i(Vpin)
    let vt = v(vtail)
    setplot const
    let idac[code] = op1.ival
    if code = 35
      let ipin = op1.ipv
      let vtail35 = op1.vt
    end
    destroy op1
    let code = code + 1
  end
  let k = 0
  while k < 63
    let step[k] = (idac[k + 1] / idac[k] - 1) * 100
    let k = k + 1
  end
  let smax = vecmax(step)
  let smin = vecmin(step)
  let s15 = step[15]
  let s31 = step[31]
  let s47 = step[47]
  let i35 = idac[35] / ipin
  let i0 = idac[0] / idac[35]
  let i63 = idac[63] / idac[35]
  let i63u = idac[63]
  let g63 = i63 ^ 0.7
  let g0 = i0 ^ 0.7
  echo "idac35_over_ib_$tag = $&i35"
  echo "idac63_$tag = $&i63u"
  echo "span_63_over_35_$tag = $&i63"
  echo "span_0_over_35_$tag = $&i0"
  echo "gm_63_over_35_p07_$tag = $&g63"
  echo "gm_0_over_35_p07_$tag = $&g0"
  echo "step_max_pct_$tag = $&smax"
  echo "step_min_pct_$tag = $&smin"
  echo "step_15_16_pct_$tag = $&s15"
  echo "step_31_32_pct_$tag = $&s31"
  echo "step_47_48_pct_$tag = $&s47"
  echo "vtail35_$tag = $&vtail35"
  if (smin le 0) + (smax gt 2)
    echo "FAIL steps_$tag"
  end
  if run < 2
    if (i35 lt 0.96) + (i35 gt 1.02)
      echo "FAIL idac35_$tag"
    end
    if (g63 lt 1.3) + (g0 gt 0.7)
      echo "FAIL span_$tag"
    end
  end
  let run = run + 1
end

* settling of vtail after enable at code 35, 1 % of the tail current
alterparam mc_mm_switch = 0
alterparam ibias = 20u
alterparam run0 = 1
reset
foreach bit 0 1 5
  alter Vt$bit dc = $&vs
end
foreach bit 2 3 4
  alter Vt$bit dc = 0
end
op
let tol = 0.01 * i(Vtail_d) / @m.xt.msky130_fd_pr__nfet_01v8[gm]
set tol_vtail = "$&tol"
destroy all
alterparam run0 = 0
reset
tran 0.5n 2u
let x = v(vtail)
let xf = x[length(x) - 1]
let e = abs(x - xf) - abs($tol_vtail)
meas tran tlast when e=0 fall=last
let ts = tlast - 200n
echo "settle_vtail_20u = $&ts"
destroy all

* power-down current of the DAC, with Ib applied and code 63
alterparam run0 = 0
alterparam t_enable = 100u
reset
foreach bit 0 1 2 3 4 5
  alter Vt$bit dc = $&vs
end
tran 1n 2u
meas tran ipd avg i(Vdac) from=1u to=2u
let ipdv = -ipd
echo "pd_current_vdd = $&ipdv"
if abs(ipdv) gt 0.2u
  echo "FAIL pd_current"
end
.endc
.end
