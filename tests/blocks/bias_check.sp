* bias_check.sp
* ============================================================================
* bias_check.sp   bias block corner check
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup = 1.8
.param ibias = 20u
.param lift = 0.15
.param probe = 0
.param probe_on = 1
.param run0 = 1
.param t_enable = 200n
.param vtop = {vsup < 1.7 ? 1.1 : 1.2}
.include ../../build/blocks/bias.spice

* ============================================================================
* supplies and logic
* ============================================================================
Vdd      vdd      0  {vsup}
Vbench   vbench   0  {vsup}
Vrun     run      0  PULSE({run0 * vsup} {vsup} {t_enable} 1n 1n 10u 20u)
XIP1     pd       run     vbench vbench  sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
XIN1     pd       run     0      0       sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XIP2     bias_en  pd      vbench vbench  sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
XIN2     bias_en  pd      0      0       sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1

* ============================================================================
* Ib source behind a kit PMOS mirror
* ============================================================================
Iib      ib_diode 0       {ibias}
XPB1     ib_diode ib_diode vbench vbench sky130_fd_pr__pfet_01v8 L=1 W=80 nf=1 mult=1 m=1
Vpin     vbench   pin_src 0
XPB2     ib       ib_diode pin_src vbench sky130_fd_pr__pfet_01v8 L=1 W=80 nf=1 mult=1 m=1
Cpin     ib       0       0.5p

* ============================================================================
* device under test
* ============================================================================
XDUT ib bias_en iref iagc imx ibuf vref vcn vcp pd vdd 0 bias

* ============================================================================
* receiving diodes, lifted to sweep the output nodes
* ============================================================================
Vlift    lift_node 0      {lift}
Vtop     top_ref  0       {vtop}
Eref     ref_s    0       lift_node 0 1
Eagc     agc_s    0       lift_node 0 1
Emx      mx_s     0       lift_node 0 1
Ebuf     buf_s    0       lift_node 0 1
XLREF    iref     iref    ref_s  ref_s   sky130_fd_pr__nfet_01v8 L=1 W=40 nf=1 mult=1 m=1
XLAGC    iagc     iagc    agc_s  agc_s   sky130_fd_pr__nfet_01v8 L=1 W=8  nf=1 mult=1 m=1
XLMX     imx      imx     mx_s   mx_s    sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 mult=1 m=1
XLBUF    ibuf     ibuf    buf_s  buf_s   sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 mult=1 m=1

* ============================================================================
* loads on the voltages
* ============================================================================
Chold    vref     0       2p
Cvcn     vcn      0       1p
Cvcp     vcp      vdd     1p
Vprobe   probe_g  0       {probe} AC 1
Vprobe_s probe_s  0       0
XPROBE   vref     probe_g probe_s 0       sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1

* res_high_po noise reference
Irn      0        rn_top  1u AC 1
XRN      rn_top   0       0      sky130_fd_pr__res_high_po W=0.35 L=100 mult=1 m=1

* cascode and mirror probes at the shared densities
Vncd     ncas_d   0       0.8
XNCAS    ncas_d   vcn     ncas_s 0       sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 mult=1 m=1
Incas    ncas_s   0       {probe_on * ibias / 40u * 4u}
Insat    0        nsat_d  {probe_on * ibias / 40u * 4u}
XNSAT    nsat_d   nsat_d  0      0       sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 mult=1 m=1
Vpcd     pcas_d   0       0.8
XPCAS    pcas_d   vcp     pcas_s vdd     sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 mult=1 m=1
Ipcas    vbench   pcas_s  {probe_on * ibias / 40u * 4u}
Ipsat    psat_d   0       {probe_on * ibias / 40u * 2u}
XPSAT    psat_d   psat_d  vbench vbench  sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 mult=1 m=1
Btemp    temp_ref 0       V = temper

.control
set num_threads=1
foreach ibv 20u 80u
  alterparam ibias = $ibv
  alterparam run0 = 1
  alterparam t_enable = 200n
  alterparam probe = 0
  alterparam probe_on = 1
  reset

  * operating point
  op
  let ipin = i(Vpin)
  let ncas_src = v(ncas_s)
  let pcas_src = v(vdd) - v(pcas_s)
  let nsat_vdsat = @m.xnsat.msky130_fd_pr__nfet_01v8[vdsat]
  let psat_vdsat = abs(@m.xpsat.msky130_fd_pr__pfet_01v8[vdsat])
  let iout = i(Eref) + i(Eagc) + i(Emx) + i(Ebuf)
  let iown = -i(Vdd) - iout
  let vrf = v(vref)
  echo "ib_$ibv = $&ipin"
  echo "pin_voltage_$ibv = $&v(ib)"
  echo "vref_$ibv = $&vrf"
  echo "vcn_$ibv = $&v(vcn)"
  echo "vcp_$ibv = $&v(vcp)"
  echo "ncas_source_$ibv = $&ncas_src"
  echo "pcas_source_$ibv = $&pcas_src"
  echo "nmirror_vdsat_$ibv = $&nsat_vdsat"
  echo "pmirror_vdsat_$ibv = $&psat_vdsat"
  echo "own_current_$ibv = $&iown"
  if (vrf lt 0.95) + (vrf gt 1.15)
    echo "FAIL vref_$ibv"
  end
  if (ncas_src lt 0.22) + (ncas_src lt nsat_vdsat + 0.05)
    echo "FAIL ncas_source_$ibv"
  end
  if (pcas_src lt 0.22) + (pcas_src lt psat_vdsat + 0.05)
    echo "FAIL pcas_source_$ibv"
  end
  set own_$ibv = "$&iown"
  let rres = v(rn_top) / 1u
  let nexp = sqrt(4 * 1.380649e-23 * (v(temp_ref) + 273.15) * rres)
  set nexp_text = "$&nexp"
  destroy all

  * output ratios over the receiving node range
  dc Vlift -0.45 0.65 0.01
  let ipin = i(Vpin)
  let vtop = v(top_ref)[0]
  let ideal_ref = 1
  let ideal_agc = 0.2
  let ideal_mx = 0.5
  let ideal_buf = 0.25
  foreach out ref agc mx buf
    let node = v(i$out)
    let inrange = (node ge 0.4) * (node le vtop)
    let err = (i(E$out) / ipin / ideal_$out - 1) * 100 * inrange
    let errmax = vecmax(err)
    let errmin = vecmin(err)
    echo "i{$out}_error_max_pct_$ibv = $&errmax"
    echo "i{$out}_error_min_pct_$ibv = $&errmin"
    if (errmax gt 2) + (errmin lt -2)
      echo "FAIL i{$out}_error_$ibv"
    end
  end
  destroy all

  * vref impedance, at 1 kHz and its largest value up to 1 GHz, hold caps off
  alterparam probe = 0.6
  reset
  alter Chold c = 1f
  ac dec 20 1k 1g
  let zref = mag(v(vref) / i(Vprobe_s))
  let zdc = zref[0]
  let zpeak = vecmax(zref)
  echo "vref_impedance_dc_$ibv = $&zdc"
  echo "vref_impedance_peak_$ibv = $&zpeak"
  if zpeak gt 2200
    echo "FAIL vref_impedance_$ibv"
  end
  destroy all

  * vref noise, and the noise of a res_high_po against 4kTR
  alterparam probe = 0
  reset
  foreach f 1meg 10meg 100meg
    noise v(vref) Vprobe lin 1 $f $f
    let nref = onoise_spectrum
    echo "vref_noise_{$f}_$ibv = $&nref"
    destroy all
  end
  noise v(rn_top) Irn lin 1 1meg 1meg
  let nres = onoise_spectrum / $nexp_text
  echo "res_noise_over_4ktr_$ibv = $&nres"
  if (nres lt 0.9) + (nres gt 1.1)
    echo "FAIL res_noise_$ibv"
  end
  destroy all

  * enable settling; currents judged on the receiving diode voltage
  alterparam run0 = 1
  reset
  op
  let tol = 0.01 * i(Eref) / @m.xlref.msky130_fd_pr__nfet_01v8[gm]
  set tol_iref = "$&tol"
  let tol = 0.01 * i(Eagc) / @m.xlagc.msky130_fd_pr__nfet_01v8[gm]
  set tol_iagc = "$&tol"
  let tol = 0.01 * i(Emx) / @m.xlmx.msky130_fd_pr__nfet_01v8[gm]
  set tol_imx = "$&tol"
  let tol = 0.01 * i(Ebuf) / @m.xlbuf.msky130_fd_pr__nfet_01v8[gm]
  set tol_ibuf = "$&tol"
  * the input diode is 10 units of the probe device
  let tol = 0.001 * i(Vpin) / @m.xnsat.msky130_fd_pr__nfet_01v8[gm]
  set tol_ibnode = "$&tol"
  destroy all
  alterparam run0 = 0
  reset
  tran 0.5n 1.2u
  let ten = 200n
  let s_vref = v(vref)
  let s_vcn = v(vcn)
  let s_vcp = v(vdd) - v(vcp)
  let s_pin = v(ib)
  let s_ibnode = v(xdut.ngate)
  let s_iref = v(iref)
  let s_iagc = v(iagc)
  let s_imx = v(imx)
  let s_ibuf = v(ibuf)
  let tl_ibnode = $tol_ibnode
  let tl_iref = $tol_iref
  let tl_iagc = $tol_iagc
  let tl_imx = $tol_imx
  let tl_ibuf = $tol_ibuf
  foreach sig vref vcn vcp pin
    let x = s_$sig
    let xf = x[length(x) - 1]
    let e = abs(x - xf) - 0.01 * abs(xf)
    meas tran tlast when e=0 fall=last
    let ts = tlast - ten
    echo "settle_{$sig}_$ibv = $&ts"
    if ts gt 0.3u
      echo "FAIL settle_{$sig}_$ibv"
    end
  end
  foreach sig ibnode iref iagc imx ibuf
    let x = s_$sig
    let xf = x[length(x) - 1]
    let e = abs(x - xf) - tl_$sig
    meas tran tlast when e=0 fall=last
    let ts = tlast - ten
    echo "settle_{$sig}_$ibv = $&ts"
    if ts gt 0.3u
      echo "FAIL settle_{$sig}_$ibv"
    end
  end
  destroy all

  * power-down current with Ib applied
  alterparam t_enable = 100u
  alterparam probe_on = 0
  reset
  tran 1n 2u
  meas tran ipd_vdd avg i(Vdd) from=1u to=2u
  meas tran ipd_pin avg i(Vpin) from=1u to=2u
  let ipdv = -ipd_vdd
  let ipdp = ipd_pin
  echo "pd_current_vdd_$ibv = $&ipdv"
  echo "pd_current_pin_$ibv = $&ipdp"
  if abs(ipdv) + abs(ipdp) gt 0.3u
    echo "FAIL pd_current_$ibv"
  end
  destroy all
end

* own consumption at Ib = 65 uA, interpolated
let own65 = $own_20u + ($own_80u - $own_20u) * 0.75
echo "own_current_65u = $&own65"
if own65 gt 120u
  echo "FAIL own_current_65u"
end
.endc
.end
