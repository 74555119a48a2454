borquad bias and trim DAC start-up from power-down
* ============================================================================
* startup.sp   bias and trim DAC start-up from power-down
* ============================================================================
.include fixture.spice
.param ib=40u

* supply and Ib
vsupply vdd 0 {vdd}
iset     mirror 0 {ib}
xsource  mirror ib vdd ib_mirror

* bias_en rises at 100 ns through a kit buffer; untrimmed code 35
venable enable_source 0 pwl(0 0 100n 0 100.5n {vdd})
vhigh   high_source   0 {vdd}
vlow    low_source    0 0
xenable enable_source 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2
xpd     enable        0 0 vdd vdd pd     sky130_fd_sc_hd__inv_2
xhigh   high_source   0 0 vdd vdd tie1   sky130_fd_sc_hd__buf_2
xlow    low_source    0 0 vdd vdd tie0   sky130_fd_sc_hd__buf_2

* bias and DAC, loaded by the OTA1 and OTA2 tails and the other blocks' diodes
xbias ib enable iref iagc imx ibuf vref vcn vcp pd vdd 0 bias
xdac  iref tie1 tie1 tie0 tie0 tie0 tie1 vtail vcn pd vdd 0 trimdac
xota1 vref vref out1 cp1 cn1 vtail vcn vcp vdd 0 ota_main
xota2 vref vref out2 cp2 cn2 vtail vcn vcp vdd 0 ota_main
vout1 out1 vref 0
vout2 out2 vref 0
vcp1  cp1  vref 0
vcn1  cn1  vref 0
vcp2  cp2  vref 0
vcn2  cn2  vref 0
xagcload iagc iagc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxload  imx  imx  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbufload ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* charge steps on vref, vcn and vcp in turn: a kit buffer edge through
* about 50 fF, a small disturbance whose recovery shows each loop's damping
vstepref  stepref_source 0 pwl(0 0 1.0u 0 1.0005u {vdd})
vstepcn   stepcn_source  0 pwl(0 0 1.15u 0 1.1505u {vdd})
vstepcp   stepcp_source  0 pwl(0 0 1.3u 0 1.3005u {vdd})
xstepref  stepref_source 0 0 vdd vdd stepref sky130_fd_sc_hd__buf_2
xstepcn   stepcn_source  0 0 vdd vdd stepcn  sky130_fd_sc_hd__buf_2
xstepcp   stepcp_source  0 0 vdd vdd stepcp  sky130_fd_sc_hd__buf_2
xkref     stepref vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1 m=1
xkcn      stepcn  vcn  sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1 m=1
xkcp      stepcp  vcp  sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1 m=1

* wire loads as in the macro
cwire_vref  vref  0 20f
cwire_vcn   vcn   0 30f
cwire_vcp   vcp   0 30f
cwire_vtail vtail 0 25f
cwire_iref  iref  0 15f

.control
set wr_singlescale
set wr_vecnames
save v(enable) v(stepref) v(stepcn) v(stepcp) v(vref) v(vcn) v(vcp) v(vtail)
tran 0.5n 1.5u 0 0.5n
let en    = v(enable)
let stepref = v(stepref)
let stepcn  = v(stepcn)
let stepcp  = v(stepcp)
let vref  = v(vref)
let vcn   = v(vcn)
let vcp   = v(vcp)
let vtail = v(vtail)
wrdata startup.dat en stepref stepcn stepcp vref vcn vcp vtail
.endc
.end
