* obuf_check.sp
* ============================================================================
* obuf_check.sp   output buffer bandwidth, delay match and power-down
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup = 1.8
.param ibias = 20u
.param mc_mm_switch = 0
.param run0 = 1
.param t_enable = 200n
.param fsig = 100meg
.param vpk = 26m
.param ccouple = 50f
.param cint = 0.9p
.param ac1 = 1
.param ac2 = 1
.include ../../build/blocks/bias.spice
.include ../../build/blocks/obuf.spice

* ============================================================================
* supplies and logic
* ============================================================================
Vdd      vdd      0  {vsup}
Vbuf     vdd_buf  0  {vsup}
Vbench   vbench   0  {vsup}
Vrun     run      0  PULSE({run0 * vsup} {vsup} {t_enable} 1n 1n 10u 20u)
XIP1     pd       run     vbench vbench  sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
XIN1     pd       run     0      0       sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XIP2     bias_en  pd      vbench vbench  sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
XIN2     bias_en  pd      0      0       sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1

* ============================================================================
* Ib behind a kit PMOS mirror, bias block for ibuf and vref
* ============================================================================
Iib      ib_diode 0       {ibias}
XPB1     ib_diode ib_diode vbench vbench sky130_fd_pr__pfet_01v8 L=1 W=80 nf=1 mult=1 m=1
Vpin     vbench   pin_src 0
XPB2     ib       ib_diode pin_src vbench sky130_fd_pr__pfet_01v8 L=1 W=80 nf=1 mult=1 m=1
Cpin     ib       0       0.5p
XBIAS    ib bias_en iref iagc imx ibuf vref vcn vcp pd vdd 0 bias
XLREF    iref     iref    0      0       sky130_fd_pr__nfet_01v8 L=1 W=40 nf=1 mult=1 m=1
XLAGC    iagc     iagc    0      0       sky130_fd_pr__nfet_01v8 L=1 W=8  nf=1 mult=1 m=1
XLMX     imx      imx     0      0       sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 mult=1 m=1

* ============================================================================
* integrating capacitor nodes at vref, driven in quadrature through 50 fF
* ============================================================================
.param vdrive = {vpk * (ccouple + cint) / ccouple}
Vsig1    sig1     0       SIN(0 {vdrive} {fsig} 0 0 0) AC {ac1}
Vsig2    sig2     0       SIN(0 {vdrive} {fsig} 0 0 -90) AC {ac2} -90
Cc1      sig1     v1      {ccouple}
Cc2      sig2     v2      {ccouple}
C1       v1       0       {cint}
C2       v2       0       {cint}
XR1      vref     v1      0      sky130_fd_pr__res_high_po W=0.35 L=100 mult=1 m=1
XR2      vref     v2      0      sky130_fd_pr__res_high_po W=0.35 L=100 mult=1 m=1

* ============================================================================
* device under test, 100 fF off-macro loads
* ============================================================================
XDUT     v1 v2 ibuf out_i out_q pd vdd_buf 0 obuf
Coi      out_i    0       100f
Coq      out_q    0       100f

.control
set num_threads=1
let pi = 3.14159265
* coupling and integrating capacitors of the bench, as in the parameters above
let cc = 50e-15
let ci = 0.9e-12
foreach ibv 20u 80u
  alterparam ibias = $ibv
  alterparam mc_mm_switch = 0
  alterparam run0 = 1
  alterparam t_enable = 200n
  reset

  * operating point
  op
  let iblock = -i(Vbuf) + i(Vpin) / 4
  echo "out_i_dc_$ibv = $&v(out_i)"
  echo "out_q_dc_$ibv = $&v(out_q)"
  echo "v1_dc_$ibv = $&v(v1)"
  echo "block_current_$ibv = $&iblock"
  set block_$ibv = "$&iblock"
  let bwmin = 180e6 + (i(Vpin) gt 50u) * 220e6
  set bwmin_text = "$&bwmin"
  if (v(out_i) lt 0.25) + (v(out_i) gt 0.5)
    echo "FAIL out_dc_$ibv"
  end
  destroy all

  * small signal: gain, phase, bandwidth, input capacitance
  ac dec 40 1meg 20g
  let hi = v(out_i) / v(v1)
  let hq = v(out_q) / v(v2)
  let gi = mag(hi)
  let gq = mag(hq)
  let g0 = gi[0]
  let g3 = g0 / sqrt(2)
  meas ac bw_i when gi=g3 fall=1
  meas ac bw_q when gq=g3 fall=1
  echo "gain_lf_$ibv = $&g0"
  echo "bandwidth_i_$ibv = $&bw_i"
  echo "bandwidth_q_$ibv = $&bw_q"
  * at least 3.5 times the oscillation frequency expected at this Ib
  if (bw_i lt $bwmin_text) + (bw_q lt $bwmin_text)
    echo "FAIL bandwidth_$ibv"
  end
  destroy all
  foreach f 50meg 100meg
    ac lin 1 $f $f
    let pi_deg = ph(v(out_i) / v(v1)) * 180 / pi
    let pq_deg = ph(v(out_q) / v(v2)) * 180 / pi
    let ddeg = pi_deg - pq_deg
    let gain = mag(v(out_i) / v(v1))
    echo "gain_{$f}_$ibv = $&gain"
    echo "phase_i_{$f}_deg_$ibv = $&pi_deg"
    echo "phase_q_{$f}_deg_$ibv = $&pq_deg"
    echo "quad_error_{$f}_deg_$ibv = $&ddeg"
    if abs(ddeg) gt 0.5
      echo "FAIL quad_error_{$f}_$ibv"
    end
    destroy all
  end

  * input capacitance, one side driven at a time
  alterparam ac2 = 0
  reset
  ac lin 1 100meg 100meg
  let cin1 = cc * real(v(sig1) / v(v1)) - cc - ci
  set cin1_text = "$&cin1"
  destroy all
  alterparam ac1 = 0
  alterparam ac2 = 1
  reset
  ac lin 1 100meg 100meg
  let cin2 = cc * real(v(sig2) / v(v2)) - cc - ci
  let cin1 = $cin1_text
  echo "cin_i_$ibv = $&cin1"
  echo "cin_q_$ibv = $&cin2"
  if (cin1 gt 15f) + (abs(cin1 - cin2) gt 1f)
    echo "FAIL cin_$ibv"
  end
  destroy all
  alterparam ac1 = 1
  reset

  * large signal at 26 mV peak in quadrature
  foreach f 50meg 100meg
    alterparam fsig = $f
    reset
    let per = 1 / $f
    let tstop = 20 * per + 1u
    let tstep = per / 200
    tran $&tstep $&tstop 1u
    let t0 = tstop - 4 * per
    meas tran m1 avg v(v1) from=$&t0 to=$&tstop
    meas tran m2 avg v(v2) from=$&t0 to=$&tstop
    meas tran mi avg v(out_i) from=$&t0 to=$&tstop
    meas tran mq avg v(out_q) from=$&t0 to=$&tstop
    meas tran ai pp v(out_i) from=$&t0 to=$&tstop
    meas tran a1 pp v(v1) from=$&t0 to=$&tstop
    let d1 = v(v1) - m1
    let d2 = v(v2) - m2
    let di = v(out_i) - mi
    let dq = v(out_q) - mq
    meas tran t1 when d1=0 rise=last
    meas tran t2 when d2=0 rise=last
    meas tran ti when di=0 rise=last
    meas tran tq when dq=0 rise=last
    let delay_i = ti - t1
    let delay_q = tq - t2
    if delay_i < 0
      let delay_i = delay_i + per
    end
    if delay_q < 0
      let delay_q = delay_q + per
    end
    let qerr = (delay_i - delay_q) * $f * 360
    let gtr = ai / a1
    echo "tran_gain_{$f}_$ibv = $&gtr"
    echo "delay_i_{$f}_$ibv = $&delay_i"
    echo "delay_q_{$f}_$ibv = $&delay_q"
    echo "tran_quad_error_{$f}_deg_$ibv = $&qerr"
    if abs(qerr) gt 0.5
      echo "FAIL tran_quad_error_{$f}_$ibv"
    end
    destroy all
  end
  alterparam fsig = 100meg

  * mismatch samples, phase difference at 100 MHz
  alterparam mc_mm_switch = 1
  foreach seed 1 2 3 4
    setseed $seed
    reset
    ac lin 1 100meg 100meg
    let ddeg = (ph(v(out_i) / v(v1)) - ph(v(out_q) / v(v2))) * 180 / pi
    echo "mm{$seed}_quad_error_100meg_deg_$ibv = $&ddeg"
    if abs(ddeg) gt 1
      echo "FAIL mm{$seed}_quad_error_$ibv"
    end
    destroy all
  end
  alterparam mc_mm_switch = 0

  * power-down current
  alterparam run0 = 0
  alterparam t_enable = 100u
  reset
  tran 1n 2u
  meas tran ipd avg i(Vbuf) from=1u to=2u
  let ipdv = -ipd
  echo "pd_current_vdd_$ibv = $&ipdv"
  if abs(ipdv) gt 0.1u
    echo "FAIL pd_current_$ibv"
  end
  destroy all
end

* block current with ibuf at Ib = 65 uA, interpolated
let i65 = $block_20u + ($block_80u - $block_20u) * 0.75
echo "block_current_65u = $&i65"
if i65 gt 70u
  echo "FAIL block_current_65u"
end
.endc
.end
