* ============================================================================
* core.spice   integrators, damping OTAs and hold switches
* ============================================================================
.subckt core o1 o2 v1 v2 vref vtail vdamp vcn vcp cp1 cn1 cp2 cn2 run vdd vss

* ----------------------------------------------------------------------------
* Integrators
* ----------------------------------------------------------------------------
xota1 v2   vref o1 cp1 cn1 vtail vcn vcp vdd vss ota_main
xota2 vref v1   o2 cp2 cn2 vtail vcn vcp vdd vss ota_main

* ----------------------------------------------------------------------------
* Damping
* ----------------------------------------------------------------------------
xota3 vref v1 v1 vdamp vcn vcp vdd vss ota_damp
xota4 vref v2 v2 vdamp vcn vcp vdd vss ota_damp

* ----------------------------------------------------------------------------
* Capacitors, 4 units of 146 fF each, for 70.7 MHz at 40 uA near mid-code
* at every corner with the drawn wiring
* ----------------------------------------------------------------------------
xc1a v1 vss sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4 mf=1 m=1
xc1b v1 vss sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4 mf=1 m=1
xc1c v1 vss sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4 mf=1 m=1
xc1d v1 vss sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4 mf=1 m=1
xc2a v2 vss sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4 mf=1 m=1
xc2b v2 vss sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4 mf=1 m=1
xc2c v2 vss sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4 mf=1 m=1
xc2d v2 vss sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4 mf=1 m=1

* ----------------------------------------------------------------------------
* Hold network
* ----------------------------------------------------------------------------
* run inverter
xi1 runb run vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xi2 runb run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold level below vref by an estimated 10 mV at 20 uA and 40 mV at 80 uA
* (not simulated); the sink runs only while held. The hold impedance stays near 2.5 kOhm, because OTA2
* drives v2 while held and a higher one lets the held loop swing.
xh1 hs    vtail vss  vss sky130_fd_pr__nfet_01v8 w=25   l=1    nf=1 ad=7.25  as=7.25  pd=50.58 ps=50.58
xh2 vhold runb  hs   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xhr vref  vhold vss sky130_fd_pr__res_high_po w=0.35 l=2 mult=1 m=1

* v1 to vref and v2 to the hold level while run is low
xs1 v1 runb vref  vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2 v1 run  vref  vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3 v2 runb vhold vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs4 v2 run  vhold vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends
