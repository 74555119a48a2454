* ============================================================================
* borquad_analog.spice   analog top level of the oscillator
* ============================================================================
.subckt borquad_analog ib bias_en run trim0 trim1 trim2 trim3 trim4 trim5
+ out_i out_q vdd vss

* ----------------------------------------------------------------------------
* Local power-down
* ----------------------------------------------------------------------------
xpd bias_en vss vss vdd vdd pd sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xbias ib bias_en iref iagc imx ibuf vref vcn vcp pd vdd vss bias
xdac  iref trim0 trim1 trim2 trim3 trim4 trim5 vtail vcn pd vdd vss trimdac
xcore o1 o2 v1 v2 vref vtail vdamp vcn vcp cp1 cn1 cp2 cn2 run vdd vss core
xmax  in0 in90 in180 in270 imax imaxm imx vcn pd vdd vss maxdet
xagc  imax imaxm iagc run vdamp vcn pd vdd vss agc
xbuf  v1 v2 ibuf out_i out_q pd vdd vss obuf

* ----------------------------------------------------------------------------
* Straps
* ----------------------------------------------------------------------------
* The main outputs and the copies reach their nets through short metal1
* straps, whose currents the benches read.
rstrap1   o1  v1    sky130_fd_pr__res_generic_m1 w=1 l=2
rstrap2   o2  v2    sky130_fd_pr__res_generic_m1 w=1 l=2
rstrapp1  cp1 in0   sky130_fd_pr__res_generic_m1 w=1 l=2
rstrapp2  cp2 in90  sky130_fd_pr__res_generic_m1 w=1 l=2
rstrapn1  cn1 in180 sky130_fd_pr__res_generic_m1 w=1 l=2
rstrapn2  cn2 in270 sky130_fd_pr__res_generic_m1 w=1 l=2

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* About 0.1 fF per um of metal2, for runs estimated on a block of about
* 200 by 200 um with the bias block at one end.
cwire1  v1      vss 12f
cwire2  v2      vss 12f
cwire3  vref    vss 20f
cwire4  in0     vss 15f
cwire5  in90    vss 15f
cwire6  in180   vss 15f
cwire7  in270   vss 15f
cwire8  vtail   vss 25f
cwire9  vdamp   vss 15f
cwire10 imax    vss 10f
cwire11 imaxm   vss 10f
cwire12 vcn     vss 30f
cwire13 vcp     vss 30f
cwire14 iref    vss 15f
cwire15 iagc    vss 15f
cwire16 imx     vss 15f
cwire17 ibuf    vss 20f
cwire18 pd      vss 30f
cwire19 run     vss 20f
cwire20 bias_en vss 10f
cwire21 trim0   vss 10f
cwire22 trim1   vss 10f
cwire23 trim2   vss 10f
cwire24 trim3   vss 10f
cwire25 trim4   vss 10f
cwire26 trim5   vss 10f
.ends borquad_analog
