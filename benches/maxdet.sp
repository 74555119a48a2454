borquad MAX detector reading from two OTA copies
* ============================================================================
* maxdet.sp   MAX detector mean and zero reading, real source
* ============================================================================
.include fixture.spice
.param ib=20u fsig=50e6 amp=0 tstart=150n vimax=0.6 vimaxm=1.3

* ----------------------------------------------------------------------------
* Supply, Ib, enable and trim code 35 through kit buffers
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}
iset     mirror 0 {ib}
xsource  mirror ibpin vdd ib_mirror
vibmeter ibpin ib 0

vhigh   high_source 0 {vdd}
vlow    low_source  0 0
xenable high_source 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2
xpd     enable      0 0 vdd vdd pd     sky130_fd_sc_hd__inv_2
xone    high_source 0 0 vdd vdd one    sky130_fd_sc_hd__buf_2
xzero   low_source  0 0 vdd vdd zero   sky130_fd_sc_hd__buf_2

xbias ib enable iref iagc imx ibuf vref vcn vcp pd vdd 0 bias
xdac  iref one one zero zero zero one vtail vcn pd vdd 0 trimdac
xagcload iagc iagc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufload ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* OTA1 and OTA2 in quadrature, main outputs held at vref
* ----------------------------------------------------------------------------
bsine   sine1 vref v = amp * (time > tstart) * sin(2 * pi * fsig * (time - tstart))
bcosine plus2 vref v = amp * (time > tstart) * cos(2 * pi * fsig * (time - tstart))
vstep  plus1 sine1 0
xota1 plus1 vref out1 cp1 cn1 vtail vcn vcp vdd 0 ota_main
xota2 plus2 vref out2 cp2 cn2 vtail vcn vcp vdd 0 ota_main
vout1 out1 vref 0
vout2 out2 vref 0

* copies into the detector through ammeters
vin0   cp1 in0   0
vin90  cp2 in90  0
vin180 cn1 in180 0
vin270 cn2 in270 0
xdut in0 in90 in180 in270 imax imaxm imx vcn pd vdd 0 maxdet

* outputs held at the ends of their range, swapped from case to case
vimax  imax_hold  0 {vimax}
vmax   imax_hold  imax 0
vimaxm imaxm_hold 0 {vimaxm}
vmaxm  imaxm_hold imaxm 0

.csparam bench_vdd = {vdd}

.control
set noaskquit
save i(vin0) i(vin90) i(vin180) i(vin270) i(vmax) i(vmaxm) i(vibmeter)

* case table: Ib, frequency, peak copy current
compose case_ib   values 20u   80u    20u    80u
compose case_f    values 50e6  100e6  100e6  50e6
compose case_peak values 4.4u  18u    4.4u   18u

* Values that outlive an analysis are kept in variables, because every op
* and tran opens a new plot.
set k = 0
while $k < 4
  setplot const
  let ibias = case_ib[$k]
  let fv = case_f[$k]
  let peak = case_peak[$k]
  set ibias = "$&ibias"
  set fv = "$&fv"
  set peak = "$&peak"
  alterparam ib = $ibias
  alterparam fsig = $fv
  if $k = 1 | $k = 2
    let hold = bench_vdd - 0.5
    let holdm = 0.6
  else
    let hold = 0.6
    let holdm = bench_vdd - 0.5
  end
  alterparam vimax = $&hold
  alterparam vimaxm = $&holdm

  * amplitude from the DC gm of OTA1 at this Ib
  alterparam amp = 0
  reset
  alter vstep dc = 1m
  op
  let ia = i(vout1)
  set ia = "$&ia"
  alter vstep dc = -1m
  op
  let av = $peak / (abs($ia - i(vout1)) / 2e-3)
  set av = "$&av"
  alter vstep dc = 0
  alterparam amp = $av
  reset

  * zero signal until tstart, then ten periods, the last four measured
  let tstop = 150e-9 + 10 / $fv
  let step = 1 / $fv / 200
  let t1 = tstop - 4 / $fv
  set tstop = "$&tstop"
  set step = "$&step"
  set t1 = "$&t1"
  tran $step $tstop 0 $step
  meas tran izero avg i(vmax) from=100e-9 to=145e-9
  meas tran ibpin avg i(vibmeter) from=100e-9 to=145e-9
  meas tran dc0 avg i(vin0) from=100e-9 to=145e-9
  meas tran dc1 avg i(vin90) from=100e-9 to=145e-9
  meas tran dc2 avg i(vin180) from=100e-9 to=145e-9
  meas tran dc3 avg i(vin270) from=100e-9 to=145e-9
  meas tran pp0 pp i(vin0) from=$t1 to=$tstop
  meas tran pp1 pp i(vin90) from=$t1 to=$tstop
  meas tran pp2 pp i(vin180) from=$t1 to=$tstop
  meas tran pp3 pp i(vin270) from=$t1 to=$tstop
  meas tran imean avg i(vmax) from=$t1 to=$tstop
  meas tran imeanm avg i(vmaxm) from=$t1 to=$tstop
  let ipeak = (pp0 + pp1 + pp2 + pp3) / 8
  let mean_ratio = imean / (0.1 * 0.900 * ipeak)
  let meanm_ratio = imeanm / (0.5 * 0.900 * ipeak)
  let zero_ratio = izero / 0.1 / abs(ibpin)
  let copy_dc_ratio = max(max(dc0, dc1), max(dc2, dc3)) / abs(ibpin)
  let peak_ua = ipeak * 1e6
  let f_mhz = $fv / 1e6
  echo "f_mhz = $&f_mhz"
  echo "peak_ua = $&peak_ua"
  echo "mean_ratio = $&mean_ratio"
  echo "mean_ratio = $&meanm_ratio"
  if $k < 2
    echo "zero_ratio = $&zero_ratio"
    echo "copy_dc_ratio = $&copy_dc_ratio"
  end
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
