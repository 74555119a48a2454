agc corner check
* ============================================================================
* agc_check.sp   amplitude loop on the core with a stand-in detector
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup = 1.8
.param ib = 40u
.param kstep = 2
.param probe = 0
.include ../../build/agc/ota_main.spice
.include ../../build/agc/ota_damp.spice
.include ../../build/agc/agc.spice
.include ../../spice/core.spice
.option method=gear

* ============================================================================
* ideal bias scaled with Ib, Ib doubled at 2.08 us
* ============================================================================
Vdd      vdd      0       {vsup}
Vpd      pd       0       0
Vrun     run      0       pwl(0 0 80n 0 80.5n {vsup})
Vib      ibn      0       pwl(0 {ib} 2.08u {ib} 2.09u {kstep * ib})
Btd      vdd      vtail   I = 0.99 * v(ibn)
XTDA     tb       vtail   0       0       sky130_fd_pr__nfet_01v8 L=1 W=120 nf=12
+ ad=17.4 as=20.3 pd=123.48 ps=144.06 nrd=0.00242 nrs=0.00242 mult=1 m=1
XTDB     vtail    vcn     tb      0       sky130_fd_pr__nfet_01v8 L=0.5 W=64 nf=8
+ ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.00453 nrs=0.00453 mult=1 m=1
Bn1      vdd      vcn     I = v(ibn) / 2
XRN      vcn      vcn     sn      0       sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 mult=1 m=1
Vsn      sn       0       0.3
Bp1      vcp      0       I = v(ibn) / 4
XRP      vcp      vcp     sp      vdd     sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 mult=1 m=1
Vsp      sp       0       {vsup - 0.3}
Vref     vref     0       1.05
Bagc     vdd      iagc    I = v(ibn) / 5

* ============================================================================
* core, main outputs read through zero-volt sources
* ============================================================================
Xcore    o1 o2 v1 v2 vref vtail vdamp vcn vcp cp1 cn1 cp2 cn2 run vdd 0 core
Vo1      o1       v1      0
Vo2      o2       v2      0
Cw1      v1       0       12f
Cw2      v2       0       12f
Cwd      vdamp    0       15f
Cwm      imax     0       10f
Cwn      imaxm    0       10f

* ============================================================================
* detector stand-in: four-phase maximum, about 2 ns late
* ============================================================================
Vcp1     cp1      0       0.8
Vcp2     cp2      0       0.8
Vcn1     cn1      0       0.8
Vcn2     cn2      0       0.8
Bmax     mraw     0       V = 1e4 * max(max(i(Vcp1), i(Vcp2)), max(i(Vcn1), i(Vcn2)))
Rd1      mraw     md1     1k
Cd1      md1      0       1p
Rd2      md1      mdl     1k
Cd2      mdl      0       1p
* sinks fade out below 0.15 V, as a real output would
Bimax    imax     0       I = 1e-5 * max(v(mdl), 0) * 0.5 * (1 + tanh((v(imax) - 0.15) / 0.04))
Bimaxm   imaxm    0       I = 5e-5 * max(v(mdl), 0) * 0.5 * (1 + tanh((v(imaxm) - 0.15) / 0.04))
* optional 10% cut of the regulated level at 1.08 us, for the loop's step response
Iprobe   imaxm    0       pwl(0 0 1.08u 0 1.09u {probe * ib / 100})

Xagc     imax imaxm iagc run vdamp vcn pd vdd 0 agc

* ============================================================================
* damping OTA probe: a copy on v1 into a fixed output, and a tail replica
* ============================================================================
Xprobe   vref v1 pout vdamp vcn vcp vdd 0 ota_damp
Vpout    pout     0       1.05
XTR      tr       vdamp   0       0       sky130_fd_pr__nfet_01v8 L=1 W=15 nf=1
+ ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0.0193 nrs=0.0193 mult=1 m=1
Vtr      tr       0       0.4

.control
set noaskquit
save v(mdl) i(vo1) v(imax) v(imaxm) v(vdamp) i(vpout) i(vtr) v(vdd)
let win = 40n
let nwin = 92
foreach ibs 20u 40u 80u
  alterparam ib = $ibs
  let kst = 2
  if $ibs = 80u
    alterparam kstep = 1
    let kst = 1
  end
  reset
  tran 50p 3.68u 0 50p
  let ibv = $ibs
  let vs = v(vdd)[0]

  * envelope: largest main output current in each 40 ns window
  let env = vector(nwin)
  let k = 0
  while k < nwin
    let ta = k * win
    let tb = ta + win
    meas tran pk max i(vo1) from=$&ta to=$&tb
    let env[k] = pk
    let k = k + 1
  end

  * settled levels before and after the step, each with its two halves
  let i1a = mean(env[42,46])
  let i1b = mean(env[47,51])
  let i1 = (i1a + i1b) / 2
  let i2a = mean(env[82,86])
  let i2b = mean(env[87,91])
  let i2 = (i2a + i2b) / 2
  let ipk_ratio = i1 / (0.222 * ibv)
  let ipk_ratio_2ib = i2 / (0.222 * kst * ibv)
  let flat_pct = 100 * abs(i1b - i1a) / i1
  let flat_2ib_pct = 100 * abs(i2b - i2a) / i2

  * last window outside 10% of the settled level
  let last = 0.08u
  let k = 2
  while k < 52
    if abs(env[k] - i1) > 0.1 * i1
      let last = (k + 1) * win
    end
    let k = k + 1
  end
  let wake_us = (last - 0.08u) * 1e6
  let last = 2.08u
  let big = i1
  let k = 52
  while k < nwin
    if abs(env[k] - i2) > 0.1 * i2
      let last = (k + 1) * win
    end
    if env[k] > big
      let big = env[k]
    end
    let k = k + 1
  end
  let step_us = (last - 2.08u) * 1e6
  let overshoot_pct = 100 * (big - i2) / max(i2 - i1, 1e-9)

  * node ranges in operation, damping tail and probe current
  meas tran imax_lo min v(imax) from=0.3u to=3.68u
  meas tran imax_hi max v(imax) from=0.3u to=3.68u
  meas tran imaxm_lo min v(imaxm) from=0.3u to=3.68u
  meas tran imaxm_hi max v(imaxm) from=0.3u to=3.68u
  meas tran tail1 avg i(vtr) from=1.68u to=2.08u
  meas tran tail2 avg i(vtr) from=3.28u to=3.68u
  meas tran probe1 max i(vpout) from=1.68u to=2.08u
  meas tran probe2 max i(vpout) from=3.28u to=3.68u
  let tail_ib = -tail1 / ibv
  let tail_2ib = -tail2 / (kst * ibv)
  let probe_tail = max(abs(probe1 / tail1), abs(probe2 / tail2))
  meas tran mean_max avg v(mdl) from=1.68u to=2.08u
  let ref_ratio = 0.5e-4 * mean_max / (ibv / 10)
  let copy_ratio = 1e-4 * mean_max / (0.9003 * i1)

  echo "ipk_ratio_$ibs = $&ipk_ratio"
  echo "ipk_ratio_2ib_$ibs = $&ipk_ratio_2ib"
  echo "ref_ratio_$ibs = $&ref_ratio"
  echo "copy_ratio_$ibs = $&copy_ratio"
  echo "wake_us_$ibs = $&wake_us"
  if $ibs = 80u
    let step_us = 0
    let overshoot_pct = 0
  else
    echo "step_us_$ibs = $&step_us"
    echo "overshoot_pct_$ibs = $&overshoot_pct"
  end
  echo "flat_pct_$ibs = $&flat_pct"
  echo "flat_2ib_pct_$ibs = $&flat_2ib_pct"
  echo "tail_ib_$ibs = $&tail_ib"
  echo "tail_2ib_$ibs = $&tail_2ib"
  echo "probe_tail_$ibs = $&probe_tail"
  echo "imax_lo_$ibs = $&imax_lo"
  echo "imax_hi_$ibs = $&imax_hi"
  echo "imaxm_lo_$ibs = $&imaxm_lo"
  echo "imaxm_hi_$ibs = $&imaxm_hi"
  if abs(ipk_ratio - 1) > 0.1 | abs(ipk_ratio_2ib - 1) > 0.1
    echo "FAIL ipk_ratio_$ibs"
  end
  if wake_us > 1 | step_us > 1
    echo "FAIL settling_$ibs"
  end
  if overshoot_pct > 15
    echo "FAIL overshoot_pct_$ibs"
  end
  if flat_pct > 2 | flat_2ib_pct > 2
    echo "FAIL flat_$ibs"
  end
  if probe_tail > 0.2
    echo "FAIL probe_tail_$ibs"
  end
  if imax_lo < 0.6 | imaxm_lo < 0.6 | imax_hi > vs - 0.5 | imaxm_hi > vs - 0.5
    echo "FAIL node_range_$ibs"
  end
end

* step response of the loop: the regulated level cut by 10% at 1.08 us
alterparam kstep = 1
alterparam probe = 1
foreach ibs 20u 40u 80u
  alterparam ib = $ibs
  reset
  tran 50p 2.08u 0 50p
  let env = vector(52)
  let k = 0
  while k < 52
    let ta = k * win
    let tb = ta + win
    meas tran pk max i(vo1) from=$&ta to=$&tb
    let env[k] = pk
    let k = k + 1
  end
  let before = mean(env[17,26])
  let after = mean(env[42,51])
  let low = before
  let last = 1.08u
  let k = 27
  while k < 52
    if env[k] < low
      let low = env[k]
    end
    if abs(env[k] - after) > 0.02 * after
      let last = (k + 1) * win
    end
    let k = k + 1
  end
  let cut_pct = 100 * (before - after) / before
  let cut_overshoot_pct = 100 * (after - low) / (before - after)
  let cut_settle_us = (last - 1.08u) * 1e6
  echo "cut_pct_$ibs = $&cut_pct"
  echo "cut_overshoot_pct_$ibs = $&cut_overshoot_pct"
  echo "cut_settle_us_$ibs = $&cut_settle_us"
  if cut_overshoot_pct > 15
    echo "FAIL cut_overshoot_pct_$ibs"
  end
end
.endc
.end
