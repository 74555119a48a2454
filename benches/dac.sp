borquad trim DAC, OTA1 gm over every code
* ============================================================================
* dac.sp   DC gm of OTA1 at all 64 trim codes
* ============================================================================
.include fixture.spice
.param ib=40u

* supply and Ib
vsupply vdd 0 {vdd}
iset     mirror 0 {ib}
xsource  mirror ib vdd ib_mirror

* bias_en high, pd low, code from static sources through kit buffers
vhigh   high_source 0 {vdd}
xenable high_source 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2
xpd     enable      0 0 vdd vdd pd     sky130_fd_sc_hd__inv_2
vcode0  code0 0 0
vcode1  code1 0 0
vcode2  code2 0 0
vcode3  code3 0 0
vcode4  code4 0 0
vcode5  code5 0 0
xtrim0  code0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xtrim1  code1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xtrim2  code2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xtrim3  code3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xtrim4  code4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xtrim5  code5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2

* bias, DAC and OTA1 with its output held at vref; both tails as in the core
xbias ib enable iref iagc imx ibuf vref vcn vcp pd vdd 0 bias
xdac  iref trim0 trim1 trim2 trim3 trim4 trim5 vtail vcn pd vdd 0 trimdac
xota1 plus vref out cp1 cn1 vtail vcn vcp vdd 0 ota_main
xota2 vref vref out2 cp2 cn2 vtail vcn vcp vdd 0 ota_main
vplus plus vref 0
vout  out  vref 0
vout2 out2 vref 0
vcp1  cp1  vref 0
vcn1  cn1  vref 0
vcp2  cp2  vref 0
vcn2  cn2  vref 0

* loads of bias outputs not used here
xagcload iagc iagc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxload  imx  imx  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbufload ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gm comes from the difference of two operating points 2 mV apart, so the
* currents are solved to 1e-4 rather than the default 1e-3 (Design
* failures, section 23)
.option reltol=1e-4

.csparam dac_vdd = {vdd}

.control
set wr_singlescale
set wr_vecnames
let gmv = vector(64)
let iplus = 0
let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let level = dac_vdd * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    alter vcode$&bit dc = $&level
    let bit = bit + 1
  end
  alter vplus dc = 1m
  op
  let iplus = i(vout)
  alter vplus dc = -1m
  op
  let gmv[code] = abs(iplus - i(vout)) / 2e-3
  let code = code + 1
end
setplot new
let code = vector(64)
let gm = gmv
setscale code
wrdata dac.dat gm
.endc
.end
