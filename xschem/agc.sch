v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
agc.sch   PI amplitude control and damping tail bias
============================================================} -400 -640 0 0 0.3 0.3 {}
T {Written by xschem/agc_draw.tcl. Edit the script, not this file.} -400 -520 0 0 0.2 0.2 {}
C {devices/iopin.sym} 1700 -160 0 1 {name=p31 lab=imax}
C {devices/ipin.sym} 740 -140 0 0 {name=p9 lab=imaxm}
C {devices/ipin.sym} -300 260 0 0 {name=p3 lab=iagc}
C {devices/ipin.sym} 2140 -20 0 0 {name=p36 lab=run}
C {devices/opin.sym} 1500 -100 0 1 {name=p30 lab=vdamp}
C {devices/ipin.sym} 1180 200 0 0 {name=p28 lab=vcn}
C {devices/ipin.sym} 1840 -20 0 0 {name=p32 lab=pd}
C {devices/iopin.sym} -120 -320 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -120 420 0 0 {name=p2 lab=vss}
N -120 -320 -40 -320 {}
N -120 420 -40 420 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 320 0 0 {name=XMG1A W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {iagc diode, two units} -150 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=XMG1B W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W = 1, L = 2 for matching} 50 310 0 0 0.2 0.2 {}
N -180 320 -180 350 {}
N -180 350 -180 420 {}
N 20 320 20 350 {}
N 20 350 20 420 {}
N -20 320 -20 260 {}
N -20 260 20 260 {}
N 20 260 20 290 {}
N -180 290 -180 260 {}
N -180 260 -20 260 {}
N -300 260 -180 260 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=XMG2 W=2 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {two units, Ib/5: pa within 5 mV 0.17 us after bias_en (tt, 20 uA)} 250 310 0 0 0.2 0.2 {}
N 220 320 220 350 {}
N 220 350 220 420 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -220 0 0 {name=XMG3 W=32 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {Ib/5 diode, wide for headroom at ss} 250 -230 0 0 0.2 0.2 {}
N 220 -220 220 -250 {}
N 220 -250 220 -320 {}
N 180 -220 180 -160 {}
N 180 -160 220 -160 {}
N 220 -190 220 -160 {}
N 220 -160 220 290 {}
C {devices/lab_pin.sym} 220 -160 0 1 {name=l4 sig_type=std_logic lab=pa}
C {sky130_fd_pr/pfet_01v8.sym} 800 -220 0 0 {name=XMG4 W=16 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {Ib/10 onto CA, half of XMG3} 850 -230 0 0 0.2 0.2 {}
N 820 -220 820 -250 {}
N 820 -250 820 -320 {}
N -220 320 -220 380 {}
N -220 380 -20 380 {}
N -20 320 -20 380 {}
N -20 380 180 380 {}
N 180 320 180 380 {}
N 180 -220 180 -280 {}
N 180 -280 380 -280 {}
N 380 -280 780 -280 {}
N 780 -280 940 -280 {}
N 780 -220 780 -280 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -220 0 0 {name=XMCP W=112 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {7 Ib/10 into the replica} 450 -230 0 0 0.2 0.2 {}
N 420 -220 420 -250 {}
N 420 -250 420 -320 {}
N 380 -220 380 -280 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=XMC1 W=4 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {two replicas of XMGT, no degeneration} 450 110 0 0 0.2 0.2 {}
N 420 120 420 150 {}
N 420 150 420 420 {}
N 380 120 380 60 {}
N 380 60 420 60 {}
N 420 60 420 90 {}
N 420 -190 420 -120 {}
N 420 -120 420 60 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=XMC4 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold switch: with XMC3 near 5 kOhm, 27 ns with CA} 650 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=XMC3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold switch, as XMC4} 650 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l5 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 580 60 0 0 {name=l6 sig_type=std_logic lab=runb}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 60 0 1 {name=l8 sig_type=std_logic lab=vss}
N 620 -90 620 -120 {}
N 620 -120 420 -120 {}
N 620 90 420 90 {}
N 620 -30 620 0 {}
N 620 0 620 30 {}
N 620 0 820 0 {}
N 820 -190 820 -140 {}
N 820 -140 820 0 {}
N 820 0 820 100 {}
N 820 100 820 210 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 240 0 0 {name=XCA W=52 L=52 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {CA, 5.4 pF: integral zero near 1/4 of the crossover} 860 230 0 0 0.2 0.2 {}
N 820 270 820 420 {}
N 740 -140 820 -140 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 120 0 0 {name=XMAW W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {wind-up clamp from vcn} 750 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 90 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 120 0 0 {name=l11 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 720 150 0 0 {name=l12 sig_type=std_logic lab=imaxm}
C {devices/lab_pin.sym} 720 120 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -220 0 0 {name=XMK W=18 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {slow half of the bound, 1.125 Ib/10} 1050 -230 0 0 0.2 0.2 {}
N 1020 -220 1020 -250 {}
N 1020 -250 1020 -320 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -220 0 0 {name=XMKD W=18 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {fast half of the bound, 1.125 Ib/10} 1150 -230 0 0 0.2 0.2 {}
N 1120 -220 1120 -250 {}
N 1120 -250 1120 -320 {}
C {devices/lab_pin.sym} 1080 -220 0 0 {name=l14 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1120 -190 0 1 {name=l15 sig_type=std_logic lab=vdamp}
C {sky130_fd_pr/res_high_po.sym} 940 -210 0 0 {name=XRK W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
T {with the XMK gate, about 0.15 us} 970 -220 0 0 0.2 0.2 {}
N 940 -240 940 -280 {}
N 940 -180 940 -180 {}
N 940 -180 970 -180 {}
N 970 -180 970 -220 {}
N 970 -220 980 -220 {}
C {devices/lab_pin.sym} 920 -210 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -420 0 0 {name=XMKS W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {filter bypass, minimum size} 1150 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -420 0 0 {name=XMKN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {filter bypass, minimum size} 1350 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 -420 0 0 {name=l17 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1280 -420 0 0 {name=l18 sig_type=std_logic lab=runb}
C {devices/lab_pin.sym} 1120 -420 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -420 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -450 0 1 {name=l21 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1120 -390 0 1 {name=l22 sig_type=std_logic lab=gk}
C {devices/lab_pin.sym} 1320 -450 0 1 {name=l23 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1320 -390 0 1 {name=l24 sig_type=std_logic lab=gk}
C {devices/lab_pin.sym} 970 -180 0 1 {name=l25 sig_type=std_logic lab=gk}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=XMGT W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {integral transconductor, CA at 0.6 V or more} 1050 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l26 sig_type=std_logic lab=vss}
N 820 100 980 100 {}
C {sky130_fd_pr/res_high_po.sym} 1020 220 0 0 {name=XRD W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
T {degeneration, about 15 kOhm} 1050 210 0 0 0.2 0.2 {}
N 1020 130 1020 190 {}
N 1020 250 1020 420 {}
C {devices/lab_pin.sym} 1000 220 0 0 {name=l27 sig_type=std_logic lab=vss}
N 1020 -190 1020 -100 {}
N 1020 -100 1020 70 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=XMD2 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cascode, a third of the ota_damp cascode} 1250 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=XMD1 W=5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail diode, a third of the ota_damp tail} 1250 310 0 0 0.2 0.2 {}
N 1220 320 1220 350 {}
N 1220 350 1220 420 {}
N 1220 230 1220 290 {}
N 1180 320 1140 320 {}
N 1140 320 1140 -100 {}
N 1220 170 1220 -100 {}
N 1020 -100 1140 -100 {}
N 1140 -100 1220 -100 {}
N 1220 -100 1420 -100 {}
N 1420 -100 1500 -100 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -220 0 0 {name=XMX2 W=6.6 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {10/3 of XMX1, a third of the gain for 3:1 tails, doubled} 1450 -230 0 0 0.2 0.2 {}
N 1420 -220 1420 -250 {}
N 1420 -250 1420 -320 {}
N 1420 -190 1420 -100 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -220 0 0 {name=XMX1 W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {imax diode, short: imax above 0.6 V at ss} 1650 -230 0 0 0.2 0.2 {}
N 1620 -220 1620 -250 {}
N 1620 -250 1620 -320 {}
N 1580 -220 1580 -160 {}
N 1580 -160 1620 -160 {}
N 1620 -190 1620 -160 {}
N 1620 -160 1700 -160 {}
N 1380 -220 1380 -280 {}
N 1380 -280 1580 -280 {}
N 1580 -280 1580 -220 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -100 0 0 {name=XMI1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pd inverter, minimum size} 1950 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 60 0 0 {name=XMI2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {half the PMOS width} 1950 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -100 0 0 {name=XMI3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {run inverter, minimum size} 2250 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 60 0 0 {name=XMI4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {half the PMOS width} 2250 50 0 0 0.2 0.2 {}
N 1880 -100 1880 -20 {}
N 1880 -20 1880 60 {}
N 1920 -70 1920 -20 {}
N 1920 -20 1920 30 {}
N 1880 -20 1840 -20 {}
N 1920 -20 1960 -20 {}
C {devices/lab_pin.sym} 1960 -20 0 1 {name=l33 sig_type=std_logic lab=pdb}
N 1920 -100 1920 -130 {}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l34 sig_type=std_logic lab=vdd}
N 1920 60 1920 90 {}
C {devices/lab_pin.sym} 1920 90 0 1 {name=l35 sig_type=std_logic lab=vss}
N 2180 -100 2180 -20 {}
N 2180 -20 2180 60 {}
N 2220 -70 2220 -20 {}
N 2220 -20 2220 30 {}
N 2180 -20 2140 -20 {}
N 2220 -20 2260 -20 {}
C {devices/lab_pin.sym} 2260 -20 0 1 {name=l37 sig_type=std_logic lab=runb}
N 2220 -100 2220 -130 {}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l38 sig_type=std_logic lab=vdd}
N 2220 60 2220 90 {}
C {devices/lab_pin.sym} 2220 90 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 320 0 0 {name=XMS1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {power-down, minimum size} 1950 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 290 0 1 {name=l40 sig_type=std_logic lab=iagc}
C {devices/lab_pin.sym} 1880 320 0 0 {name=l41 sig_type=std_logic lab=pd}
N 1920 320 1920 350 {}
C {devices/lab_pin.sym} 1920 350 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 320 0 0 {name=XMS2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {power-down, minimum size} 2250 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 290 0 1 {name=l43 sig_type=std_logic lab=vdamp}
C {devices/lab_pin.sym} 2180 320 0 0 {name=l44 sig_type=std_logic lab=pd}
N 2220 320 2220 350 {}
C {devices/lab_pin.sym} 2220 350 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -220 0 0 {name=XMS3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {power-down, minimum size} 1950 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 -190 0 1 {name=l46 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1880 -220 0 0 {name=l47 sig_type=std_logic lab=pdb}
N 1920 -220 1920 -250 {}
C {devices/lab_pin.sym} 1920 -250 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -220 0 0 {name=XMS5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {power-down, minimum size} 2250 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 -190 0 1 {name=l49 sig_type=std_logic lab=imax}
C {devices/lab_pin.sym} 2180 -220 0 0 {name=l50 sig_type=std_logic lab=pdb}
N 2220 -220 2220 -250 {}
C {devices/lab_pin.sym} 2220 -250 0 1 {name=l51 sig_type=std_logic lab=vdd}
N -240 -320 220 -320 {}
N 220 -320 420 -320 {}
N 420 -320 820 -320 {}
N 820 -320 1020 -320 {}
N 1020 -320 1120 -320 {}
N 1120 -320 1420 -320 {}
N 1420 -320 1620 -320 {}
N 1620 -320 1660 -320 {}
N -240 420 -180 420 {}
N -180 420 20 420 {}
N 20 420 220 420 {}
N 220 420 420 420 {}
N 420 420 1220 420 {}
N 1220 420 1660 420 {}
