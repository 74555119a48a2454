maxdet corner check
* ============================================================================
* maxdet_check.sp   MAX detector reading, node range and delay
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup = 1.8
.param ibias = 40u
.param fosc = 66e6
.param amp = 26m
.param tsw = 1
.include ../../build/maxdet/ota_main.spice
.include ../../build/maxdet/maxdet.spice

* ============================================================================
* ideal bias as in the oscillator bench, scaled with ibias
* ============================================================================
Vdd      vdd      0       {vsup}
Vpd      pd       0       0
Itd      vdd      vtail   {0.99 * ibias}
XTDA     tb       vtail   0       0       sky130_fd_pr__nfet_01v8 L=1 W=40 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 mult=1 m=1
XTDB     vtail    vcn     tb      0       sky130_fd_pr__nfet_01v8 L=0.5 W=64 nf=8
+ ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.00453 nrs=0.00453 mult=1 m=1
In1      vdd      vcn     {ibias / 2}
XRN      vcn      vcn     sn      0       sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 mult=1 m=1
Vsn      sn       0       0.3
Ip1      vcp      0       {ibias / 4}
XRP      vcp      vcp     sp      vdd     sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 mult=1 m=1
Vsp      sp       0       {vsup - 0.3}
Vref     vref     0       1.05
Iimx     vdd      imx     {ibias / 2}

* ============================================================================
* OTA1 and OTA2 in quadrature, amplitude stepped by 20% at tsw
* ============================================================================
B1       a1       0       V = 1.05 + amp * (1 + 0.2 * (time > tsw)) * sin(2 * pi * fosc * time)
B2       a2       0       V = 1.05 + amp * (1 + 0.2 * (time > tsw)) * cos(2 * pi * fosc * time)
XO1      a1 vref vref cp1 cn1 vtail vcn vcp vdd 0 ota_main
XO2      a2 vref vref cp2 cn2 vtail vcn vcp vdd 0 ota_main
Va       cp1      in0     0
Vb       cp2      in90    0
Vc       cn1      in180   0
Vd       cn2      in270   0

* ============================================================================
* device under test, outputs held at mid-range AGC node voltages
* ============================================================================
XDUT     in0 in90 in180 in270 imax imaxm imx vcn pd vdd 0 maxdet
Vimax    vimax    0       0.8
Vmx      vimax    imax    0
Vimaxm   vimaxm   0       1.1
Vmm      vimaxm   imaxm   0

* tenth of the four-phase maximum of the currents that reach the detector
Bmax     0        idn     I = 0.1 * max(max(i(Va), i(Vb)), max(i(Vc), i(Vd)))
Ridn     idn      0       1

.control
set noaskquit
save i(va) i(vb) i(vc) i(vd) i(vmx) i(vmm) v(in0) v(in90) v(in180) v(in270) v(idn) v(vdd)
set k = 0
foreach ibs 20u 40u 80u
  if $k = 0
    set fv = 40e6
  end
  if $k = 1
    set fv = 66e6
  end
  if $k = 2
    set fv = 110e6
  end
  let per = 1 / $fv
  let dt = per / 400
  let tc = 10 * per
  set per = $&per
  set dt = $&dt
  set tc = $&tc
  alterparam ibias = $ibs
  alterparam fosc = $fv
  alterparam tsw = 1

  * input amplitude for Ip = 0.222 ib, from two short runs
  set am = 0.026
  set n = 0
  while $n < 2
    alterparam amp = $am
    reset
    tran $dt $tc 0 $dt
    let ta = 6 * $per
    meas tran ppa pp i(va) from=$&ta to=$tc
    meas tran ppb pp i(vb) from=$&ta to=$tc
    meas tran ppc pp i(vc) from=$&ta to=$tc
    meas tran ppd pp i(vd) from=$&ta to=$tc
    let am = $am * 0.222 * $ibs * 8 / (ppa + ppb + ppc + ppd)
    set am = $&am
    let n = $n + 1
    set n = $&n
  end

  * steady reading over ten periods, then the 20% step
  let ts = 22.37 * $per
  let tend = 32.37 * $per
  set ts = $&ts
  set tend = $&tend
  alterparam amp = $am
  alterparam tsw = $ts
  reset
  tran $dt $tend 0 $dt
  let per = $per
  let t0 = 12 * per
  let t1 = 22 * per
  let ts = $ts
  let tend = $tend
  let vs = v(vdd)[0]
  meas tran ppa pp i(va) from=$&t0 to=$&t1
  meas tran ppb pp i(vb) from=$&t0 to=$&t1
  meas tran ppc pp i(vc) from=$&t0 to=$&t1
  meas tran ppd pp i(vd) from=$&t0 to=$&t1
  let ipk = (ppa + ppb + ppc + ppd) / 8
  meas tran idl avg v(idn) from=$&t0 to=$&t1
  meas tran imx avg i(vmx) from=$&t0 to=$&t1
  meas tran imm avg i(vmm) from=$&t0 to=$&t1
  let sine = 0.1 * 0.9003 * ipk
  let max_over_sine = idl / sine
  let imax_over_sine = imx / sine
  let imaxm_over_sine = imm / (5 * sine)
  let imax_ratio = imx / idl
  let imaxm_ratio = imm / (5 * idl)
  meas tran lo0 min v(in0) from=$&t0 to=$&t1
  meas tran lo1 min v(in90) from=$&t0 to=$&t1
  meas tran lo2 min v(in180) from=$&t0 to=$&t1
  meas tran lo3 min v(in270) from=$&t0 to=$&t1
  meas tran hi0 max v(in0) from=$&t0 to=$&t1
  meas tran hi1 max v(in90) from=$&t0 to=$&t1
  meas tran hi2 max v(in180) from=$&t0 to=$&t1
  meas tran hi3 max v(in270) from=$&t0 to=$&t1
  compose lows values $&lo0 $&lo1 $&lo2 $&lo3
  compose highs values $&hi0 $&hi1 $&hi2 $&hi3
  let node_min = vecmin(lows)
  let node_max = vecmax(highs)

  * envelope delay: step-response area of period averages against the ideal
  let ta = ts - 2 * per
  meas tran ib0 avg v(idn) from=$&ta to=$&ts
  meas tran ob0 avg i(vmx) from=$&ta to=$&ts
  meas tran om0 avg i(vmm) from=$&ta to=$&ts
  let ta = ts + 6 * per
  meas tran ib9 avg v(idn) from=$&ta to=$&tend
  meas tran ob9 avg i(vmx) from=$&ta to=$&tend
  meas tran om9 avg i(vmm) from=$&ta to=$&tend
  let dly_imax = 0
  let dly_imaxm = 0
  let j = 0
  while j < 6
    let ta = ts + j * per
    let tb = ta + per
    meas tran ibj avg v(idn) from=$&ta to=$&tb
    meas tran obj avg i(vmx) from=$&ta to=$&tb
    meas tran omj avg i(vmm) from=$&ta to=$&tb
    let ri = (ibj - ib0) / (ib9 - ib0)
    let dly_imax = dly_imax + per * (ri - (obj - ob0) / (ob9 - ob0))
    let dly_imaxm = dly_imaxm + per * (ri - (omj - om0) / (om9 - om0))
    let j = j + 1
  end
  let delay_imax_ns = dly_imax * 1e9
  let delay_imaxm_ns = dly_imaxm * 1e9
  let ip_ua = ipk * 1e6
  let f_mhz = $fv / 1e6

  echo "f_mhz_$ibs = $&f_mhz"
  echo "ip_ua_$ibs = $&ip_ua"
  echo "max_over_sine_$ibs = $&max_over_sine"
  echo "imax_over_sine_$ibs = $&imax_over_sine"
  echo "imaxm_over_sine_$ibs = $&imaxm_over_sine"
  echo "imax_ratio_$ibs = $&imax_ratio"
  echo "imaxm_ratio_$ibs = $&imaxm_ratio"
  echo "node_min_$ibs = $&node_min"
  echo "node_max_$ibs = $&node_max"
  echo "delay_imax_ns_$ibs = $&delay_imax_ns"
  echo "delay_imaxm_ns_$ibs = $&delay_imaxm_ns"
  if abs(imax_ratio - 1) > 0.05
    echo "FAIL imax_ratio_$ibs"
  end
  if abs(imaxm_ratio - 1) > 0.05
    echo "FAIL imaxm_ratio_$ibs"
  end
  if node_min < 0.45
    echo "FAIL node_min_$ibs"
  end
  if node_max > vs - 0.45
    echo "FAIL node_max_$ibs"
  end
  if delay_imax_ns > 5
    echo "FAIL delay_imax_ns_$ibs"
  end
  if delay_imaxm_ns > 5
    echo "FAIL delay_imaxm_ns_$ibs"
  end
  let k = $k + 1
  set k = $&k
end
.endc
.end
