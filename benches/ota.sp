borquad OTA1 copies, excess phase and output resistance
* ============================================================================
* ota.sp   ota_main copy accuracy and excess phase at code 35
* ============================================================================
.include fixture.spice
.param ib=40u
.param swing=20m
.param cint=0.9p

* supply and Ib
vsupply vdd 0 {vdd}
iset     mirror 0 {ib}
xsource  mirror ib vdd ib_mirror

* bias_en high, pd low, untrimmed code 35 through kit buffers
vhigh   high_source 0 {vdd}
xenable high_source 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2
xpd     enable      0 0 vdd vdd pd     sky130_fd_sc_hd__inv_2
vcode0  code0 0 {vdd}
vcode1  code1 0 {vdd}
vcode2  code2 0 0
vcode3  code3 0 0
vcode4  code4 0 0
vcode5  code5 0 {vdd}
xtrim0  code0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xtrim1  code1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xtrim2  code2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xtrim3  code3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xtrim4  code4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xtrim5  code5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2

* bias, DAC and OTA1 driven as in the core; OTA2 loads vtail
xbias ib enable iref iagc imx ibuf vref vcn vcp pd vdd 0 bias
xdac  iref trim0 trim1 trim2 trim3 trim4 trim5 vtail vcn pd vdd 0 trimdac
xota1 plus vref out cp cn vtail vcn vcp vdd 0 ota_main
xota2 vref vref out2 cp2 cn2 vtail vcn vcp vdd 0 ota_main
vplus plus vref dc 0 ac 1
vout  out  vref 0
vout2 out2 vref 0
vcp2  cp2  vref 0
vcn2  cn2  vref 0

* copies held at an absolute level set below
vcp   cp   0 1
vcn   cn   0 1

* loads of bias outputs not used here
xagcload iagc iagc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxload  imx  imx  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbufload ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.csparam ota_vdd   = {vdd}
.csparam ota_ib    = {ib}
.csparam ota_swing = {swing}
.csparam ota_cint  = {cint}

.control
* results live in the constant plot, so every analysis can reach them
let level   = vector(3)
let copy_dc = vector(6)
let peak    = vector(6)
let ratio   = vector(4)
let found   = vector(4)
let index   = 0
let copy_dc_pct       = 0
let copy_peak_err_pct = 0
let main_peak_ratio   = 0
let freq_osc  = 0
let osc_mhz   = 0
let rout_mohm = 0

* ----------------------------------------------------------------------------
* Copy DC over the detector input range
* ----------------------------------------------------------------------------
op
let level[0] = 0.5
let level[1] = v(vref)
let level[2] = ota_vdd - 0.4
let index = 0
while index < 3
  alter vcp dc = level[index]
  alter vcn dc = level[index]
  op
  let copy_dc[2 * index]     = i(vcp) / ota_ib
  let copy_dc[2 * index + 1] = i(vcn) / ota_ib
  let index = index + 1
end
let copy_dc_pct = 100 * vecmax(abs(copy_dc))

* ----------------------------------------------------------------------------
* Large-signal copy ratio at about the regulated amplitude
* ----------------------------------------------------------------------------
alter vcp dc = level[1]
alter vcn dc = level[1]
alter vplus dc = ota_swing
op
let peak[0] = i(vout)
let peak[1] = i(vcp)
let peak[2] = i(vcn)
alter vplus dc = -ota_swing
op
let peak[3] = i(vout)
let peak[4] = i(vcp)
let peak[5] = i(vcn)
alter vplus dc = 0
let ratio[0] = (peak[1] - peak[4]) / (peak[0] - peak[3])
let ratio[1] = (peak[5] - peak[2]) / (peak[0] - peak[3])
let main_peak_ratio = abs(peak[0] - peak[3]) / 2 / ota_ib

* ----------------------------------------------------------------------------
* Small-signal copy ratio and excess phase at the gm/C frequency
* ----------------------------------------------------------------------------
ac dec 20 1e6 3e8
let gain_main  = i(vout)
let ratio_plus  = mag(i(vcp)) / mag(i(vout))
let ratio_minus = mag(i(vcn)) / mag(i(vout))
let lag = -180 / pi * cph(gain_main)
let gain_mag = mag(gain_main)
meas ac gm_low find gain_mag at=1e6
meas ac phase50_deg  find lag at=50e6
meas ac phase100_deg find lag at=100e6
meas ac plus50   find ratio_plus  at=50e6
meas ac plus100  find ratio_plus  at=100e6
meas ac minus50  find ratio_minus at=50e6
meas ac minus100 find ratio_minus at=100e6
let found[0] = gm_low
let freq_osc = gm_low / (2 * pi * ota_cint)
meas ac phase_deg find lag at=$&freq_osc
let found[1] = phase_deg
meas ac plus_osc  find ratio_plus  at=$&freq_osc
meas ac minus_osc find ratio_minus at=$&freq_osc
let ratio[2] = plus_osc
let ratio[3] = minus_osc

* output resistance
alter vplus ac = 0
alter vout ac = 1
ac lin 1 1e5 1e5
let found[2] = 1 / mag(i(vout))

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let copy_peak_err_pct = 100 * vecmax(abs(ratio - 1))
let osc_mhz  = found[0] / (2 * pi * ota_cint) / 1e6
let rout_mohm = found[2] / 1e6
print copy_dc_pct copy_peak_err_pct main_peak_ratio
print osc_mhz rout_mohm
.endc
.end
