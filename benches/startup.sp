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

* bias and DAC, loaded by every block that they feed in the macro; the
* core is held (run low) and its capacitors are left out
xbias ib enable iref iagc imx ibuf vref vcn vcp pd vdd 0 bias
xdac  iref tie1 tie1 tie0 tie0 tie0 tie1 vtail vcn pd vdd 0 trimdac
xota1 vref vref out1 cp1 cn1 vtail vcn vcp vdd 0 ota_main
xota2 vref vref out2 cp2 cn2 vtail vcn vcp vdd 0 ota_main
xota3 vref vref out1 vdamp vcn vcp vdd 0 ota_damp
xota4 vref vref out2 vdamp vcn vcp vdd 0 ota_damp
vout1 out1 vref 0
vout2 out2 vref 0
xmax  cp1 cp2 cn1 cn2 imax imaxm imx vcn pd vdd 0 maxdet
xagc  imax imaxm iagc tie0 vdamp vcn pd vdd 0 agc
xbuf  vref vref ibuf outi outq pd vdd 0 obuf
cload_i outi 0 100f
cload_q outq 0 100f

* charge steps on vref, vcn and vcp in turn: a kit buffer edge through
* about 10 fF, a small disturbance whose recovery shows each loop's damping
vstepref  stepref_source 0 pwl(0 0 1.0u 0 1.0005u {vdd})
vstepcn   stepcn_source  0 pwl(0 0 1.15u 0 1.1505u {vdd})
vstepcp   stepcp_source  0 pwl(0 0 1.3u 0 1.3005u {vdd})
xstepref  stepref_source 0 0 vdd vdd stepref sky130_fd_sc_hd__buf_2
xstepcn   stepcn_source  0 0 vdd vdd stepcn  sky130_fd_sc_hd__buf_2
xstepcp   stepcp_source  0 0 vdd vdd stepcp  sky130_fd_sc_hd__buf_2
xkref     stepref vref sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1
xkcn      stepcn  vcn  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1
xkcp      stepcp  vcp  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1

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
