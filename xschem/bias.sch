v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -420 -260 1400 -260 {}
T {bias.sch   bias currents, cascode gates and vref} -420 -240 0 0 0.5 0.5 {}
L 4 -420 -180 1400 -180 {}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=ib}
C {devices/ipin.sym} -400 -60 0 0 {name=p2 lab=bias_en}
C {devices/opin.sym} -400 -20 0 0 {name=p3 lab=iref}
C {devices/opin.sym} -400 20 0 0 {name=p4 lab=iagc}
C {devices/opin.sym} -400 60 0 0 {name=p5 lab=imx}
C {devices/opin.sym} -400 100 0 0 {name=p6 lab=ibuf}
C {devices/opin.sym} -400 140 0 0 {name=p7 lab=vref}
C {devices/opin.sym} -400 180 0 0 {name=p8 lab=vcn}
C {devices/opin.sym} -400 220 0 0 {name=p9 lab=vcp}
C {devices/ipin.sym} -400 260 0 0 {name=p10 lab=pd}
C {devices/iopin.sym} -400 300 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 340 0 0 {name=p12 lab=vss}
T {Ib input} -40 60 0 0 0.4 0.4 {}
L 4 -40 100 1160 100 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 W=40 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=bias_en}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 lab=ngate}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
T {switch: 80 uA at ss 1.62 V, drop < 0.1 V} -60 250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=M2 W=40 L=0.5 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 170 0 1 {name=l5 lab=ngate}
C {devices/lab_pin.sym} 240 200 0 0 {name=l6 lab=vcn}
C {devices/lab_pin.sym} 280 230 0 1 {name=l7 lab=in_mid}
C {devices/lab_pin.sym} 280 200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 320 0 0 {name=M3 W=40 L=1 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 290 0 1 {name=l9 lab=in_mid}
C {devices/lab_pin.sym} 240 320 0 0 {name=l10 lab=ngate}
C {devices/lab_pin.sym} 280 350 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 280 320 0 1 {name=l12 lab=vss}
T {wide-swing input diode: 10 units of Ib/10, W=4 at 1 uA/um for Ib = 40 uA} 260 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 430 0 1 {name=l85 lab=ngate}
C {devices/lab_pin.sym} -20 460 0 0 {name=l86 lab=pd}
C {devices/lab_pin.sym} 20 490 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 20 460 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 460 0 0 {name=M23 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 430 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 240 460 0 0 {name=l90 lab=bias_en}
C {devices/lab_pin.sym} 280 490 0 1 {name=l91 lab=kick}
C {devices/lab_pin.sym} 280 460 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 460 0 0 {name=M24 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 430 0 1 {name=l93 lab=kick}
C {devices/lab_pin.sym} 400 460 0 0 {name=l94 lab=ib}
C {devices/lab_pin.sym} 440 490 0 1 {name=l95 lab=vcn}
C {devices/lab_pin.sym} 440 460 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 460 0 0 {name=M25 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 600 430 0 1 {name=l97 lab=kick}
C {devices/lab_pin.sym} 560 460 0 0 {name=l98 lab=ib}
C {devices/lab_pin.sym} 600 490 0 1 {name=l99 lab=vref}
C {devices/lab_pin.sym} 600 460 0 1 {name=l100 lab=vss}
T {start kick: the pin stays high until Ib flows; it lifts vcn and vref, then sits 0.2 V reverse biased} 260 520 0 0 0.25 0.25 {}
T {NMOS copies} -40 560 0 0 0.4 0.4 {}
L 4 -40 600 1160 600 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M26 W=8 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 670 0 1 {name=l101 lab=pgate}
C {devices/lab_pin.sym} -20 700 0 0 {name=l102 lab=vcn}
C {devices/lab_pin.sym} 20 730 0 1 {name=l103 lab=pref_nmid}
C {devices/lab_pin.sym} 20 700 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 820 0 0 {name=M27 W=8 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 790 0 1 {name=l105 lab=pref_nmid}
C {devices/lab_pin.sym} -20 820 0 0 {name=l106 lab=ngate}
C {devices/lab_pin.sym} 20 850 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 20 820 0 1 {name=l108 lab=vss}
T {Ib/5 into the PMOS reference} -40 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 820 0 0 {name=M30 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 790 0 1 {name=l117 lab=vcp}
C {devices/lab_pin.sym} 480 820 0 0 {name=l118 lab=ngate}
C {devices/lab_pin.sym} 520 850 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 520 820 0 1 {name=l120 lab=vss}
T {vcp replica sink Ib/10, no cascode: vcp is near 0.2 V at ss 1.62 V} 440 880 0 0 0.25 0.25 {}
T {PMOS mirror and outputs} -40 1010 0 0 0.4 0.4 {}
L 4 -40 1050 1160 1050 {}
T {units of Ib/20: W=4 L=1 mirror under W=4 L=0.5 cascode, 0.5 uA/um at Ib = 40 uA} -40 1060 0 0 0.25 0.25 {}
T {reference Ib/5} -40 1350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1150 0 0 {name=M31 W=16 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} -20 1150 0 0 {name=l122 lab=pgate}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l123 lab=pref_mid}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1270 0 0 {name=M32 W=16 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1240 0 1 {name=l125 lab=pref_mid}
C {devices/lab_pin.sym} -20 1270 0 0 {name=l126 lab=vcp}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l127 lab=pgate}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l128 lab=vdd}
T {iref = Ib} 600 1350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1150 0 0 {name=M39 W=80 L=1 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 1120 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 620 1150 0 0 {name=l154 lab=pgate}
C {devices/lab_pin.sym} 660 1180 0 1 {name=l155 lab=iref_mid}
C {devices/lab_pin.sym} 660 1150 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 1270 0 0 {name=M40 W=80 L=0.5 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 1240 0 1 {name=l157 lab=iref_mid}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l158 lab=vcp}
C {devices/lab_pin.sym} 660 1300 0 1 {name=l159 lab=iref}
C {devices/lab_pin.sym} 660 1270 0 1 {name=l160 lab=vdd}
T {iagc = Ib/5} 3800 1350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3840 1150 0 0 {name=M79 W=16 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3860 1120 0 1 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 3820 1150 0 0 {name=l314 lab=pgate}
C {devices/lab_pin.sym} 3860 1180 0 1 {name=l315 lab=iagc_mid}
C {devices/lab_pin.sym} 3860 1150 0 1 {name=l316 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3840 1270 0 0 {name=M80 W=16 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3860 1240 0 1 {name=l317 lab=iagc_mid}
C {devices/lab_pin.sym} 3820 1270 0 0 {name=l318 lab=vcp}
C {devices/lab_pin.sym} 3860 1300 0 1 {name=l319 lab=iagc}
C {devices/lab_pin.sym} 3860 1270 0 1 {name=l320 lab=vdd}
T {imx = Ib/2} 4440 1350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4480 1150 0 0 {name=M87 W=40 L=1 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4500 1120 0 1 {name=l345 lab=vdd}
C {devices/lab_pin.sym} 4460 1150 0 0 {name=l346 lab=pgate}
C {devices/lab_pin.sym} 4500 1180 0 1 {name=l347 lab=imx_mid}
C {devices/lab_pin.sym} 4500 1150 0 1 {name=l348 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4480 1270 0 0 {name=M88 W=40 L=0.5 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4500 1240 0 1 {name=l349 lab=imx_mid}
C {devices/lab_pin.sym} 4460 1270 0 0 {name=l350 lab=vcp}
C {devices/lab_pin.sym} 4500 1300 0 1 {name=l351 lab=imx}
C {devices/lab_pin.sym} 4500 1270 0 1 {name=l352 lab=vdd}
T {ibuf = Ib/4} 6040 1350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 6080 1150 0 0 {name=M107 W=20 L=1 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6100 1120 0 1 {name=l425 lab=vdd}
C {devices/lab_pin.sym} 6060 1150 0 0 {name=l426 lab=pgate}
C {devices/lab_pin.sym} 6100 1180 0 1 {name=l427 lab=ibuf_mid}
C {devices/lab_pin.sym} 6100 1150 0 1 {name=l428 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6080 1270 0 0 {name=M108 W=20 L=0.5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6100 1240 0 1 {name=l429 lab=ibuf_mid}
C {devices/lab_pin.sym} 6060 1270 0 0 {name=l430 lab=vcp}
C {devices/lab_pin.sym} 6100 1300 0 1 {name=l431 lab=ibuf}
C {devices/lab_pin.sym} 6100 1270 0 1 {name=l432 lab=vdd}
T {vcn replica Ib/5} 6840 1350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 6880 1150 0 0 {name=M117 W=16 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6900 1120 0 1 {name=l465 lab=vdd}
C {devices/lab_pin.sym} 6860 1150 0 0 {name=l466 lab=pgate}
C {devices/lab_pin.sym} 6900 1180 0 1 {name=l467 lab=vcn_mid}
C {devices/lab_pin.sym} 6900 1150 0 1 {name=l468 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6880 1270 0 0 {name=M118 W=16 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6900 1240 0 1 {name=l469 lab=vcn_mid}
C {devices/lab_pin.sym} 6860 1270 0 0 {name=l470 lab=vcp}
C {devices/lab_pin.sym} 6900 1300 0 1 {name=l471 lab=vcn}
C {devices/lab_pin.sym} 6900 1270 0 1 {name=l472 lab=vdd}
T {vref feed 0.75 Ib} 7480 1350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 7520 1150 0 0 {name=M125 W=60 L=1 nf=15 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 7540 1120 0 1 {name=l497 lab=vdd}
C {devices/lab_pin.sym} 7500 1150 0 0 {name=l498 lab=pgate}
C {devices/lab_pin.sym} 7540 1180 0 1 {name=l499 lab=vref_mid}
C {devices/lab_pin.sym} 7540 1150 0 1 {name=l500 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7520 1270 0 0 {name=M126 W=60 L=0.5 nf=15 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 7540 1240 0 1 {name=l501 lab=vref_mid}
C {devices/lab_pin.sym} 7500 1270 0 0 {name=l502 lab=vcp}
C {devices/lab_pin.sym} 7540 1300 0 1 {name=l503 lab=vref}
C {devices/lab_pin.sym} 7540 1270 0 1 {name=l504 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 10120 1150 0 0 {name=M155 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 10140 1120 0 1 {name=l617 lab=vdd}
C {devices/lab_pin.sym} 10100 1150 0 0 {name=l618 lab=bias_en}
C {devices/lab_pin.sym} 10140 1180 0 1 {name=l619 lab=pgate}
C {devices/lab_pin.sym} 10140 1150 0 1 {name=l620 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 10280 1150 0 0 {name=M156 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 10300 1120 0 1 {name=l621 lab=vdd}
C {devices/lab_pin.sym} 10260 1150 0 0 {name=l622 lab=bias_en}
C {devices/lab_pin.sym} 10300 1180 0 1 {name=l623 lab=vcp}
C {devices/lab_pin.sym} 10300 1150 0 1 {name=l624 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 10440 1270 0 0 {name=M157 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 10460 1240 0 1 {name=l625 lab=vcn}
C {devices/lab_pin.sym} 10420 1270 0 0 {name=l626 lab=pd}
C {devices/lab_pin.sym} 10460 1300 0 1 {name=l627 lab=vss}
C {devices/lab_pin.sym} 10460 1270 0 1 {name=l628 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 10600 1270 0 0 {name=M158 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 10620 1240 0 1 {name=l629 lab=vref}
C {devices/lab_pin.sym} 10580 1270 0 0 {name=l630 lab=pd}
C {devices/lab_pin.sym} 10620 1300 0 1 {name=l631 lab=vss}
C {devices/lab_pin.sym} 10620 1270 0 1 {name=l632 lab=vss}
T {power-down clamps} 10080 1350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 10920 1150 0 0 {name=M159 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 10940 1120 0 1 {name=l633 lab=vdd}
C {devices/lab_pin.sym} 10900 1150 0 0 {name=l634 lab=pgate}
C {devices/lab_pin.sym} 10940 1180 0 1 {name=l635 lab=kick_sense}
C {devices/lab_pin.sym} 10940 1150 0 1 {name=l636 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 10920 1270 0 0 {name=M160 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 10940 1240 0 1 {name=l637 lab=kick_sense}
C {devices/lab_pin.sym} 10900 1270 0 0 {name=l638 lab=ngate}
C {devices/lab_pin.sym} 10940 1300 0 1 {name=l639 lab=vss}
C {devices/lab_pin.sym} 10940 1270 0 1 {name=l640 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 11080 1150 0 0 {name=M161 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 11100 1120 0 1 {name=l641 lab=vdd}
C {devices/lab_pin.sym} 11060 1150 0 0 {name=l642 lab=bias_en}
C {devices/lab_pin.sym} 11100 1180 0 1 {name=l643 lab=kick_sense}
C {devices/lab_pin.sym} 11100 1150 0 1 {name=l644 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 11240 1150 0 0 {name=M162 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 11260 1120 0 1 {name=l645 lab=vdd}
C {devices/lab_pin.sym} 11220 1150 0 0 {name=l646 lab=kick_sense}
C {devices/lab_pin.sym} 11260 1180 0 1 {name=l647 lab=kick_pull}
C {devices/lab_pin.sym} 11260 1150 0 1 {name=l648 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 11240 1270 0 0 {name=M163 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 11260 1240 0 1 {name=l649 lab=kick_pull}
C {devices/lab_pin.sym} 11220 1270 0 0 {name=l650 lab=kick_sense}
C {devices/lab_pin.sym} 11260 1300 0 1 {name=l651 lab=vss}
C {devices/lab_pin.sym} 11260 1270 0 1 {name=l652 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 11400 1270 0 0 {name=M164 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 11420 1240 0 1 {name=l653 lab=pgate}
C {devices/lab_pin.sym} 11380 1270 0 0 {name=l654 lab=kick_pull}
C {devices/lab_pin.sym} 11420 1300 0 1 {name=l655 lab=vss}
C {devices/lab_pin.sym} 11420 1270 0 1 {name=l656 lab=vss}
T {pgate kick: pulls the mirror gate down until a unit copy} 10880 1350 0 0 0.25 0.25 {}
T {beats an Ib/40 sink; the gate line is 1.5 pF} 10880 1380 0 0 0.25 0.25 {}
T {PTAT core, about 2 uA} -40 1560 0 0 0.4 0.4 {}
L 4 -40 1600 1160 1600 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=M165 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l657 lab=vdd}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l658 lab=ptat_p}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l659 lab=ptat_p}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l660 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 1700 0 0 {name=M166 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 1670 0 1 {name=l661 lab=vdd}
C {devices/lab_pin.sym} 140 1700 0 0 {name=l662 lab=ptat_p}
C {devices/lab_pin.sym} 180 1730 0 1 {name=l663 lab=ptat_n}
C {devices/lab_pin.sym} 180 1700 0 1 {name=l664 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 1820 0 0 {name=M167 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 1790 0 1 {name=l665 lab=ptat_n}
C {devices/lab_pin.sym} 140 1820 0 0 {name=l666 lab=ptat_n}
C {devices/lab_pin.sym} 180 1850 0 1 {name=l667 lab=vss}
C {devices/lab_pin.sym} 180 1820 0 1 {name=l668 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 1820 0 0 {name=M168 W=64 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 1790 0 1 {name=l669 lab=ptat_p}
C {devices/lab_pin.sym} 300 1820 0 0 {name=l670 lab=ptat_n}
C {devices/lab_pin.sym} 340 1850 0 1 {name=l671 lab=ptat_r}
C {devices/lab_pin.sym} 340 1820 0 1 {name=l672 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 2000 0 0 {name=R1 W=0.35 L=38 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 1970 0 1 {name=l701 lab=ptat_r}
C {devices/lab_pin.sym} 320 2030 0 1 {name=l702 lab=vss}
C {devices/lab_pin.sym} 300 2000 0 0 {name=l703 lab=vss}
T {1:8 of W=8 L=1 near weak inversion; R1 sets I = n UT ln 8 / R1} -40 2080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1820 0 0 {name=M176 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 1790 0 1 {name=l704 lab=start}
C {devices/lab_pin.sym} 1680 1820 0 0 {name=l705 lab=ptat_n}
C {devices/lab_pin.sym} 1720 1850 0 1 {name=l706 lab=vss}
C {devices/lab_pin.sym} 1720 1820 0 1 {name=l707 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1700 0 0 {name=M177 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 1670 0 1 {name=l708 lab=vdd}
C {devices/lab_pin.sym} 1680 1700 0 0 {name=l709 lab=bias_en}
C {devices/lab_pin.sym} 1720 1730 0 1 {name=l710 lab=start}
C {devices/lab_pin.sym} 1720 1700 0 1 {name=l711 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1860 1820 0 0 {name=M178 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 1790 0 1 {name=l712 lab=ptat_p}
C {devices/lab_pin.sym} 1840 1820 0 0 {name=l713 lab=start}
C {devices/lab_pin.sym} 1880 1850 0 1 {name=l714 lab=start_mid}
C {devices/lab_pin.sym} 1880 1820 0 1 {name=l715 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1860 1940 0 0 {name=M179 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 1910 0 1 {name=l716 lab=start_mid}
C {devices/lab_pin.sym} 1840 1940 0 0 {name=l717 lab=bias_en}
C {devices/lab_pin.sym} 1880 1970 0 1 {name=l718 lab=vss}
C {devices/lab_pin.sym} 1880 1940 0 1 {name=l719 lab=vss}
T {start: held high in power-down, discharged by the running core} 1660 2020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1700 0 0 {name=M180 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1670 0 1 {name=l720 lab=vdd}
C {devices/lab_pin.sym} 2080 1700 0 0 {name=l721 lab=bias_en}
C {devices/lab_pin.sym} 2120 1730 0 1 {name=l722 lab=ptat_p}
C {devices/lab_pin.sym} 2120 1700 0 1 {name=l723 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1820 0 0 {name=M181 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1790 0 1 {name=l724 lab=ptat_n}
C {devices/lab_pin.sym} 2080 1820 0 0 {name=l725 lab=pd}
C {devices/lab_pin.sym} 2120 1850 0 1 {name=l726 lab=vss}
C {devices/lab_pin.sym} 2120 1820 0 1 {name=l727 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1700 0 0 {name=M182 W=10 L=2 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1670 0 1 {name=l728 lab=vdd}
C {devices/lab_pin.sym} 2380 1700 0 0 {name=l729 lab=ptat_p}
C {devices/lab_pin.sym} 2420 1730 0 1 {name=l730 lab=vref}
C {devices/lab_pin.sym} 2420 1700 0 1 {name=l731 lab=vdd}
T {vref feed 5 x I_ptat: keeps vref below 2 kOhm at Ib = 20 uA} 2360 1780 0 0 0.25 0.25 {}
T {vref and vcn floors, vcp ceiling} -40 2110 0 0 0.4 0.4 {}
L 4 -40 2150 1160 2150 {}
T {each level is I_ptat x R copied by a flipped voltage follower; the diode matches the follower} -40 2160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2250 0 0 {name=M187 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2220 0 1 {name=l748 lab=vdd}
C {devices/lab_pin.sym} -20 2250 0 0 {name=l749 lab=ptat_p}
C {devices/lab_pin.sym} 20 2280 0 1 {name=l750 lab=vref_set}
C {devices/lab_pin.sym} 20 2250 0 1 {name=l751 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2370 0 0 {name=M188 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l752 lab=vref_set}
C {devices/lab_pin.sym} -20 2370 0 0 {name=l753 lab=vref_set}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l754 lab=vref_rs}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l755 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2550 0 0 {name=R2 W=0.35 L=207 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2520 0 1 {name=l756 lab=vref_rs}
C {devices/lab_pin.sym} 0 2580 0 1 {name=l757 lab=vss}
C {devices/lab_pin.sym} -20 2550 0 0 {name=l758 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 2250 0 0 {name=M189 W=8 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 2220 0 1 {name=l759 lab=vdd}
C {devices/lab_pin.sym} 180 2250 0 0 {name=l760 lab=ptat_p}
C {devices/lab_pin.sym} 220 2280 0 1 {name=l761 lab=vref_fb}
C {devices/lab_pin.sym} 220 2250 0 1 {name=l762 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2370 0 0 {name=M193 W=16 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 2340 0 1 {name=l775 lab=vref_fb}
C {devices/lab_pin.sym} 180 2370 0 0 {name=l776 lab=vref_set}
C {devices/lab_pin.sym} 220 2400 0 1 {name=l777 lab=vref_floor}
C {devices/lab_pin.sym} 220 2370 0 1 {name=l778 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 2490 0 0 {name=M194 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 2460 0 1 {name=l779 lab=vref_floor}
C {devices/lab_pin.sym} 340 2490 0 0 {name=l780 lab=vref_fb}
C {devices/lab_pin.sym} 380 2520 0 1 {name=l781 lab=vss}
C {devices/lab_pin.sym} 380 2490 0 1 {name=l782 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 2490 0 0 {name=M195 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 2460 0 1 {name=l783 lab=vref_fb}
C {devices/lab_pin.sym} 500 2490 0 0 {name=l784 lab=pd}
C {devices/lab_pin.sym} 540 2520 0 1 {name=l785 lab=vss}
C {devices/lab_pin.sym} 540 2490 0 1 {name=l786 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 2370 0 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 2340 0 1 {name=l787 lab=vref_set}
C {devices/lab_pin.sym} 680 2400 0 1 {name=l788 lab=vss}
T {floor 0.38 V at 27 C, rising 1.2 mV/K against the Vgs of the vref diode} -40 2650 0 0 0.25 0.25 {}
T {72 fF on vref_set filters the I_ptat noise above about 6 MHz;} -40 2680 0 0 0.25 0.25 {}
T {the follower runs at 4 x I_ptat so that the floor stays resistive to 100 MHz} -40 2710 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2250 0 0 {name=M196 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 2220 0 1 {name=l789 lab=vdd}
C {devices/lab_pin.sym} 1080 2250 0 0 {name=l790 lab=ptat_p}
C {devices/lab_pin.sym} 1120 2280 0 1 {name=l791 lab=vcn_set}
C {devices/lab_pin.sym} 1120 2250 0 1 {name=l792 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2370 0 0 {name=M197 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 2340 0 1 {name=l793 lab=vcn_set}
C {devices/lab_pin.sym} 1080 2370 0 0 {name=l794 lab=vcn_set}
C {devices/lab_pin.sym} 1120 2400 0 1 {name=l795 lab=vcn_rs}
C {devices/lab_pin.sym} 1120 2370 0 1 {name=l796 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 2550 0 0 {name=R3 W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 2520 0 1 {name=l797 lab=vcn_rs}
C {devices/lab_pin.sym} 1100 2580 0 1 {name=l798 lab=vss}
C {devices/lab_pin.sym} 1080 2550 0 0 {name=l799 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2250 0 0 {name=M198 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 2220 0 1 {name=l800 lab=vdd}
C {devices/lab_pin.sym} 1280 2250 0 0 {name=l801 lab=ptat_p}
C {devices/lab_pin.sym} 1320 2280 0 1 {name=l802 lab=vcn_fb}
C {devices/lab_pin.sym} 1320 2250 0 1 {name=l803 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2370 0 0 {name=M199 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 2340 0 1 {name=l804 lab=vcn_fb}
C {devices/lab_pin.sym} 1280 2370 0 0 {name=l805 lab=vcn_set}
C {devices/lab_pin.sym} 1320 2400 0 1 {name=l806 lab=vcn_floor}
C {devices/lab_pin.sym} 1320 2370 0 1 {name=l807 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2490 0 0 {name=M200 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 2460 0 1 {name=l808 lab=vcn_floor}
C {devices/lab_pin.sym} 1440 2490 0 0 {name=l809 lab=vcn_fb}
C {devices/lab_pin.sym} 1480 2520 0 1 {name=l810 lab=vss}
C {devices/lab_pin.sym} 1480 2490 0 1 {name=l811 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1620 2490 0 0 {name=M201 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1640 2460 0 1 {name=l812 lab=vcn_fb}
C {devices/lab_pin.sym} 1600 2490 0 0 {name=l813 lab=pd}
C {devices/lab_pin.sym} 1640 2520 0 1 {name=l814 lab=vss}
C {devices/lab_pin.sym} 1640 2490 0 1 {name=l815 lab=vss}
T {floor 0.30 V at 27 C, 0.25 V at ss -20 C} 1060 2650 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2300 2210 0 0 {name=R4 W=0.35 L=170 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 2180 0 1 {name=l816 lab=vdd}
C {devices/lab_pin.sym} 2300 2240 0 1 {name=l817 lab=vcp_rs}
C {devices/lab_pin.sym} 2280 2210 0 0 {name=l818 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2370 0 0 {name=M202 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 2340 0 1 {name=l819 lab=vcp_rs}
C {devices/lab_pin.sym} 2280 2370 0 0 {name=l820 lab=vcp_set}
C {devices/lab_pin.sym} 2320 2400 0 1 {name=l821 lab=vcp_set}
C {devices/lab_pin.sym} 2320 2370 0 1 {name=l822 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2490 0 0 {name=M203 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 2460 0 1 {name=l823 lab=vcp_set}
C {devices/lab_pin.sym} 2280 2490 0 0 {name=l824 lab=ptat_n}
C {devices/lab_pin.sym} 2320 2520 0 1 {name=l825 lab=vss}
C {devices/lab_pin.sym} 2320 2490 0 1 {name=l826 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 2370 0 0 {name=M204 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 2340 0 1 {name=l827 lab=vcp_ceiling}
C {devices/lab_pin.sym} 2480 2370 0 0 {name=l828 lab=vcp_set}
C {devices/lab_pin.sym} 2520 2400 0 1 {name=l829 lab=vcp_fb}
C {devices/lab_pin.sym} 2520 2370 0 1 {name=l830 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2490 0 0 {name=M205 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 2460 0 1 {name=l831 lab=vcp_fb}
C {devices/lab_pin.sym} 2480 2490 0 0 {name=l832 lab=ptat_n}
C {devices/lab_pin.sym} 2520 2520 0 1 {name=l833 lab=vss}
C {devices/lab_pin.sym} 2520 2490 0 1 {name=l834 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2660 2250 0 0 {name=M206 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2680 2220 0 1 {name=l835 lab=vdd}
C {devices/lab_pin.sym} 2640 2250 0 0 {name=l836 lab=vcp_fb}
C {devices/lab_pin.sym} 2680 2280 0 1 {name=l837 lab=vcp_ceiling}
C {devices/lab_pin.sym} 2680 2250 0 1 {name=l838 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2820 2250 0 0 {name=M207 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2840 2220 0 1 {name=l839 lab=vdd}
C {devices/lab_pin.sym} 2800 2250 0 0 {name=l840 lab=bias_en}
C {devices/lab_pin.sym} 2840 2280 0 1 {name=l841 lab=vcp_fb}
C {devices/lab_pin.sym} 2840 2250 0 1 {name=l842 lab=vdd}
T {ceiling 0.30 V below vdd at 27 C} 2260 2650 0 0 0.25 0.25 {}
T {cascode replicas and vref diode} -40 2860 0 0 0.4 0.4 {}
L 4 -40 2900 1160 2900 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=M208 W=8 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l843 lab=vcn}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l844 lab=vcn}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l845 lab=vcn_floor}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l846 lab=vss}
T {vcn: 2 cascode units on the floor} -40 3080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 3000 0 0 {name=M210 W=8 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 2970 0 1 {name=l851 lab=vcp_ceiling}
C {devices/lab_pin.sym} 480 3000 0 0 {name=l852 lab=vcp}
C {devices/lab_pin.sym} 520 3030 0 1 {name=l853 lab=vcp}
C {devices/lab_pin.sym} 520 3000 0 1 {name=l854 lab=vdd}
T {vcp: 2 cascode units under the ceiling} 460 3080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3000 0 0 {name=M212 W=120 L=0.5 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 2970 0 1 {name=l859 lab=vref}
C {devices/lab_pin.sym} 980 3000 0 0 {name=l860 lab=vref}
C {devices/lab_pin.sym} 1020 3030 0 1 {name=l861 lab=vref_floor}
C {devices/lab_pin.sym} 1020 3000 0 1 {name=l862 lab=vss}
T {vref diode 12 x W=10 L=0.5, weak inversion for gm} 960 3080 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3020 3000 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3020 2970 0 1 {name=l907 lab=vref}
C {devices/lab_pin.sym} 3020 3030 0 1 {name=l908 lab=vss}
T {1.25 pF decoupling} 2960 3080 0 0 0.25 0.25 {}
