v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 1180 -100 0 0 {name=p1 lab=v1}
C {devices/ipin.sym} 2480 -100 0 0 {name=p2 lab=v2}
C {devices/ipin.sym} -160 -20 0 0 {name=p3 lab=ibuf}
C {devices/opin.sym} 2460 -20 0 0 {name=p4 lab=out_i}
C {devices/opin.sym} 3760 -20 0 0 {name=p5 lab=out_q}
C {devices/ipin.sym} 560 220 0 0 {name=p6 lab=pd}
C {devices/iopin.sym} -300 -200 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 240 0 0 {name=p8 lab=vss}
T {============================================================
obuf.sch   I and Q source-follower output buffers
============================================================} -300 -420 0 0 0.3 0.3 {}
T {Written by xschem/obuf.tcl; edit the script, not this file.} -300 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 80 0 1 {name=l1 sig_type=std_logic lab=vss}
T {4 units of Ib/16, W = 4 um, L = 1 um: 1.2 uA/um at 80 uA keeps the sinks saturated at 0.3 V} 45 86 0 0 0.18 0.18 {}
N 20 50 20 -20 {}
N -20 80 -20 160 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 80 0 0 {name=M2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 80 0 1 {name=l2 sig_type=std_logic lab=vss}
N 180 50 180 -20 {}
N 140 80 140 160 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 80 0 0 {name=M3 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 80 0 1 {name=l3 sig_type=std_logic lab=vss}
N 340 50 340 -20 {}
N 300 80 300 160 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 80 0 0 {name=M4 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 80 0 1 {name=l4 sig_type=std_logic lab=vss}
N 500 50 500 -20 {}
N 460 80 460 160 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 80 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 80 0 1 {name=l5 sig_type=std_logic lab=vss}
T {pd clamp} 705 86 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 640 80 0 0 {name=l6 sig_type=std_logic lab=pd}
N 680 50 680 -20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 80 0 0 {name=C1 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
T {1.9 pF: holds the shared sink gate against I to Q coupling} 885 86 0 0 0.18 0.18 {}
N 860 50 860 -20 {}
N -60 -20 20 -20 {}
N 20 -20 180 -20 {}
N 180 -20 340 -20 {}
N 340 -20 500 -20 {}
N 500 -20 680 -20 {}
N 680 -20 860 -20 {}
N -60 -20 -60 160 {}
N -60 160 -20 160 {}
N -20 160 140 160 {}
N 140 160 300 160 {}
N 300 160 460 160 {}
N -160 -20 -60 -20 {}
C {devices/lab_pin.sym} 460 160 0 1 {name=l7 sig_type=std_logic lab=ibuf}
N 20 110 20 240 {}
N 180 110 180 240 {}
N 340 110 340 240 {}
N 500 110 500 240 {}
N 680 110 680 240 {}
N 860 110 860 240 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=M6 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {W = 5 um, L = 0.15 um: output near 0.35 V, 7 fF of input load, 220 MHz into 100 fF at 20 uA} 1345 -94 0 0 0.18 0.18 {}
N 1320 -130 1320 -200 {}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 1180 -100 1280 -100 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 80 0 0 {name=M7 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 80 0 1 {name=l10 sig_type=std_logic lab=vss}
T {sink: 6 units, 1.5 times ibuf, as on the other side} 1505 86 0 0 0.18 0.18 {}
N 1480 50 1480 -20 {}
N 1440 80 1440 160 {}
N 1480 110 1480 240 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 80 0 0 {name=M8 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1640 80 0 1 {name=l11 sig_type=std_logic lab=vss}
N 1640 50 1640 -20 {}
N 1600 80 1600 160 {}
N 1640 110 1640 240 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 80 0 0 {name=M9 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1800 80 0 1 {name=l12 sig_type=std_logic lab=vss}
N 1800 50 1800 -20 {}
N 1760 80 1760 160 {}
N 1800 110 1800 240 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 80 0 0 {name=M10 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1960 80 0 1 {name=l13 sig_type=std_logic lab=vss}
N 1960 50 1960 -20 {}
N 1920 80 1920 160 {}
N 1960 110 1960 240 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 80 0 0 {name=M11 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 80 0 1 {name=l14 sig_type=std_logic lab=vss}
N 2120 50 2120 -20 {}
N 2080 80 2080 160 {}
N 2120 110 2120 240 {}
C {sky130_fd_pr/nfet_01v8.sym} 2260 80 0 0 {name=M12 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2280 80 0 1 {name=l15 sig_type=std_logic lab=vss}
N 2280 50 2280 -20 {}
N 2240 80 2240 160 {}
N 2280 110 2280 240 {}
N 1320 -70 1320 -20 {}
N 1320 -20 1480 -20 {}
N 1480 -20 1640 -20 {}
N 1640 -20 1800 -20 {}
N 1800 -20 1960 -20 {}
N 1960 -20 2120 -20 {}
N 2120 -20 2280 -20 {}
N 2280 -20 2460 -20 {}
N 1440 160 1600 160 {}
N 1600 160 1760 160 {}
N 1760 160 1920 160 {}
N 1920 160 2080 160 {}
N 2080 160 2240 160 {}
C {devices/lab_pin.sym} 1440 160 0 0 {name=l16 sig_type=std_logic lab=ibuf}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -100 0 0 {name=M13 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 -100 0 1 {name=l17 sig_type=std_logic lab=vss}
T {W = 5 um, L = 0.15 um: output near 0.35 V, 7 fF of input load, 220 MHz into 100 fF at 20 uA} 2645 -94 0 0 0.18 0.18 {}
N 2620 -130 2620 -200 {}
C {devices/lab_pin.sym} 2620 -200 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 2480 -100 2580 -100 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 80 0 0 {name=M14 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2780 80 0 1 {name=l19 sig_type=std_logic lab=vss}
T {sink: 6 units, 1.5 times ibuf, as on the other side} 2805 86 0 0 0.18 0.18 {}
N 2780 50 2780 -20 {}
N 2740 80 2740 160 {}
N 2780 110 2780 240 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 80 0 0 {name=M15 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2940 80 0 1 {name=l20 sig_type=std_logic lab=vss}
N 2940 50 2940 -20 {}
N 2900 80 2900 160 {}
N 2940 110 2940 240 {}
C {sky130_fd_pr/nfet_01v8.sym} 3080 80 0 0 {name=M16 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3100 80 0 1 {name=l21 sig_type=std_logic lab=vss}
N 3100 50 3100 -20 {}
N 3060 80 3060 160 {}
N 3100 110 3100 240 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 80 0 0 {name=M17 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3260 80 0 1 {name=l22 sig_type=std_logic lab=vss}
N 3260 50 3260 -20 {}
N 3220 80 3220 160 {}
N 3260 110 3260 240 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 80 0 0 {name=M18 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3420 80 0 1 {name=l23 sig_type=std_logic lab=vss}
N 3420 50 3420 -20 {}
N 3380 80 3380 160 {}
N 3420 110 3420 240 {}
C {sky130_fd_pr/nfet_01v8.sym} 3560 80 0 0 {name=M19 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3580 80 0 1 {name=l24 sig_type=std_logic lab=vss}
N 3580 50 3580 -20 {}
N 3540 80 3540 160 {}
N 3580 110 3580 240 {}
N 2620 -70 2620 -20 {}
N 2620 -20 2780 -20 {}
N 2780 -20 2940 -20 {}
N 2940 -20 3100 -20 {}
N 3100 -20 3260 -20 {}
N 3260 -20 3420 -20 {}
N 3420 -20 3580 -20 {}
N 3580 -20 3760 -20 {}
N 2740 160 2900 160 {}
N 2900 160 3060 160 {}
N 3060 160 3220 160 {}
N 3220 160 3380 160 {}
N 3380 160 3540 160 {}
C {devices/lab_pin.sym} 2740 160 0 0 {name=l25 sig_type=std_logic lab=ibuf}
N -300 240 20 240 {}
N 20 240 180 240 {}
N 180 240 340 240 {}
N 340 240 500 240 {}
N 500 240 680 240 {}
N 680 240 860 240 {}
N 860 240 1480 240 {}
N 1480 240 1640 240 {}
N 1640 240 1800 240 {}
N 1800 240 1960 240 {}
N 1960 240 2120 240 {}
N 2120 240 2280 240 {}
N 2280 240 2780 240 {}
N 2780 240 2940 240 {}
N 2940 240 3100 240 {}
N 3100 240 3260 240 {}
N 3260 240 3420 240 {}
N 3420 240 3580 240 {}
N -300 -200 -200 -200 {}
C {devices/lab_pin.sym} -200 -200 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 560 220 600 220 {}
C {devices/lab_pin.sym} 600 220 0 1 {name=l27 sig_type=std_logic lab=pd}
