v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -420 -260 1400 -260 {}
T {obuf.sch   I and Q source-follower output buffers} -420 -240 0 0 0.5 0.5 {}
L 4 -420 -180 1400 -180 {}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=v1}
C {devices/ipin.sym} -400 -60 0 0 {name=p2 lab=v2}
C {devices/ipin.sym} -400 -20 0 0 {name=p3 lab=ibuf}
C {devices/opin.sym} -400 20 0 0 {name=p4 lab=out_i}
C {devices/opin.sym} -400 60 0 0 {name=p5 lab=out_q}
C {devices/ipin.sym} -400 100 0 0 {name=p6 lab=pd}
C {devices/iopin.sym} -400 140 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 180 0 0 {name=p8 lab=vss}
T {ibuf diode} -40 60 0 0 0.4 0.4 {}
L 4 -40 100 1160 100 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 lab=ibuf}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=ibuf}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 200 0 0 {name=M2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 170 0 1 {name=l5 lab=ibuf}
C {devices/lab_pin.sym} 140 200 0 0 {name=l6 lab=ibuf}
C {devices/lab_pin.sym} 180 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 180 200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=M3 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 170 0 1 {name=l9 lab=ibuf}
C {devices/lab_pin.sym} 300 200 0 0 {name=l10 lab=ibuf}
C {devices/lab_pin.sym} 340 230 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 340 200 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=M4 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 170 0 1 {name=l13 lab=ibuf}
C {devices/lab_pin.sym} 460 200 0 0 {name=l14 lab=ibuf}
C {devices/lab_pin.sym} 500 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 500 200 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 200 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 760 170 0 1 {name=l17 lab=ibuf}
C {devices/lab_pin.sym} 720 200 0 0 {name=l18 lab=pd}
C {devices/lab_pin.sym} 760 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 760 200 0 1 {name=l20 lab=vss}
T {4 units of Ib/16, W=4 L=1: 1.2 uA/um at Ib = 80 uA keeps the sinks saturated at 0.3 V} -40 260 0 0 0.25 0.25 {}
T {pd clamp} 700 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 200 0 0 {name=C1 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l21 lab=ibuf}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l22 lab=vss}
T {1.9 pF: holds the shared sink gate against I to Q coupling} 980 290 0 0 0.25 0.25 {}
T {I follower} -40 460 0 0 0.4 0.4 {}
L 4 -40 500 1160 500 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M6 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l24 lab=v1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l25 lab=out_i}
C {devices/lab_pin.sym} 20 600 0 1 {name=l26 lab=vss}
T {W=5 L=0.15: 0.7 V Vgs puts the output near 0.35 V,} -40 660 0 0 0.25 0.25 {}
T {7 fF input load; 220 MHz into 100 fF at Ib = 20 uA} -40 690 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=M7 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 810 0 1 {name=l27 lab=out_i}
C {devices/lab_pin.sym} -20 840 0 0 {name=l28 lab=ibuf}
C {devices/lab_pin.sym} 20 870 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 20 840 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 840 0 0 {name=M8 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 810 0 1 {name=l31 lab=out_i}
C {devices/lab_pin.sym} 140 840 0 0 {name=l32 lab=ibuf}
C {devices/lab_pin.sym} 180 870 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 180 840 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 840 0 0 {name=M9 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 810 0 1 {name=l35 lab=out_i}
C {devices/lab_pin.sym} 300 840 0 0 {name=l36 lab=ibuf}
C {devices/lab_pin.sym} 340 870 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 340 840 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 840 0 0 {name=M10 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 810 0 1 {name=l39 lab=out_i}
C {devices/lab_pin.sym} 460 840 0 0 {name=l40 lab=ibuf}
C {devices/lab_pin.sym} 500 870 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 500 840 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 840 0 0 {name=M11 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 810 0 1 {name=l43 lab=out_i}
C {devices/lab_pin.sym} 620 840 0 0 {name=l44 lab=ibuf}
C {devices/lab_pin.sym} 660 870 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 660 840 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 840 0 0 {name=M12 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 810 0 1 {name=l47 lab=out_i}
C {devices/lab_pin.sym} 780 840 0 0 {name=l48 lab=ibuf}
C {devices/lab_pin.sym} 820 870 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 820 840 0 1 {name=l50 lab=vss}
T {sink: 6 units, 1.5 x ibuf; same units and order on both sides} -40 900 0 0 0.25 0.25 {}
T {Q follower} 1160 460 0 0 0.4 0.4 {}
L 4 1160 500 2360 500 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M13 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l52 lab=v2}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l53 lab=out_q}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l54 lab=vss}
T {W=5 L=0.15: 0.7 V Vgs puts the output near 0.35 V,} 1160 660 0 0 0.25 0.25 {}
T {7 fF input load; 220 MHz into 100 fF at Ib = 20 uA} 1160 690 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 840 0 0 {name=M14 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l55 lab=out_q}
C {devices/lab_pin.sym} 1180 840 0 0 {name=l56 lab=ibuf}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1220 840 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 840 0 0 {name=M15 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 810 0 1 {name=l59 lab=out_q}
C {devices/lab_pin.sym} 1340 840 0 0 {name=l60 lab=ibuf}
C {devices/lab_pin.sym} 1380 870 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1380 840 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1520 840 0 0 {name=M16 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1540 810 0 1 {name=l63 lab=out_q}
C {devices/lab_pin.sym} 1500 840 0 0 {name=l64 lab=ibuf}
C {devices/lab_pin.sym} 1540 870 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1540 840 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 840 0 0 {name=M17 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 810 0 1 {name=l67 lab=out_q}
C {devices/lab_pin.sym} 1660 840 0 0 {name=l68 lab=ibuf}
C {devices/lab_pin.sym} 1700 870 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1700 840 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1840 840 0 0 {name=M18 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1860 810 0 1 {name=l71 lab=out_q}
C {devices/lab_pin.sym} 1820 840 0 0 {name=l72 lab=ibuf}
C {devices/lab_pin.sym} 1860 870 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1860 840 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 840 0 0 {name=M19 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 810 0 1 {name=l75 lab=out_q}
C {devices/lab_pin.sym} 1980 840 0 0 {name=l76 lab=ibuf}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 2020 840 0 1 {name=l78 lab=vss}
T {sink: 6 units, 1.5 x ibuf; same units and order on both sides} 1160 900 0 0 0.25 0.25 {}
