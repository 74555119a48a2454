v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 20 -790 0 0 {name=p1 lab=ib}
C {devices/ipin.sym} 1400 -900 0 0 {name=p2 lab=bias_en}
C {devices/opin.sym} 420 190 0 0 {name=p3 lab=iref}
C {devices/opin.sym} 820 190 0 0 {name=p4 lab=iagc}
C {devices/opin.sym} 1220 190 0 0 {name=p5 lab=imx}
C {devices/opin.sym} 1620 190 0 0 {name=p6 lab=ibuf}
C {devices/opin.sym} 1020 1610 0 0 {name=p7 lab=vref}
C {devices/opin.sym} 20 1610 0 0 {name=p8 lab=vcn}
C {devices/opin.sym} 520 1790 0 0 {name=p9 lab=vcp}
C {devices/ipin.sym} 1400 -860 0 0 {name=p10 lab=pd}
C {devices/iopin.sym} 1400 -820 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} 1400 -780 0 0 {name=p12 lab=vss}
T {============================================================
bias.sch   bias currents, cascode gates and vref
============================================================} -300 -1000 0 0 0.3 0.3 {}
T {Written by xschem/bias.tcl; edit the script, not this file.} -300 -930 0 0 0.2 0.2 {}
T {Ib input and start kick} -300 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=M1 W=40 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l1 sig_type=std_logic lab=vss}
T {switch: 80 uA at ss, 1.62 V, under 0.1 V} 45 -694 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -560 0 0 {name=M2 W=40 L=0.5 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l2 sig_type=std_logic lab=vss}
T {input cascode, 10 units} 45 -554 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -420 0 0 {name=M3 W=40 L=1 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l3 sig_type=std_logic lab=vss}
T {input diode: 10 units of Ib/10, 1 uA/um at 40 uA} 45 -414 0 0 0.18 0.18 {}
N 20 -530 20 -450 {}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l4 sig_type=std_logic lab=bias_en}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l5 sig_type=std_logic lab=vcn}
N 20 -670 20 -630 {}
N 20 -630 20 -590 {}
N 20 -630 -80 -630 {}
N -80 -630 -80 -420 {}
N -80 -420 -20 -420 {}
C {devices/lab_pin.sym} -80 -630 0 0 {name=l6 sig_type=std_logic lab=ngate}
N 20 -730 20 -790 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -420 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l7 sig_type=std_logic lab=vss}
T {pd clamp} 345 -414 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l8 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 280 -420 0 0 {name=l9 sig_type=std_logic lab=pd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -700 0 0 {name=M23 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l10 sig_type=std_logic lab=vss}
T {start kick from vdd while the pin is still high} 645 -694 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -560 0 0 {name=M24 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -560 0 1 {name=l11 sig_type=std_logic lab=vss}
T {lifts vcn, then sits 0.2 V reverse biased} 645 -554 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -560 0 0 {name=M25 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -560 0 1 {name=l12 sig_type=std_logic lab=vss}
T {lifts vref} 945 -554 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 620 -730 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l14 sig_type=std_logic lab=bias_en}
N 620 -670 620 -590 {}
N 620 -590 920 -590 {}
C {devices/lab_pin.sym} 580 -560 0 0 {name=l15 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 880 -560 0 0 {name=l16 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l17 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l18 sig_type=std_logic lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -560 0 0 {name=M26 W=8 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -560 0 1 {name=l19 sig_type=std_logic lab=vss}
T {cascode of the reference copy} 1345 -554 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -420 0 0 {name=M27 W=8 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -420 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Ib/5 into the PMOS reference, 2 units} 1345 -414 0 0 0.18 0.18 {}
N 1320 -530 1320 -450 {}
C {devices/lab_pin.sym} 1320 -590 0 1 {name=l21 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1280 -560 0 0 {name=l22 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1280 -420 0 0 {name=l23 sig_type=std_logic lab=ngate}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -420 0 0 {name=M30 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -420 0 1 {name=l24 sig_type=std_logic lab=vss}
T {vcp replica sink Ib/10, no cascode: vcp near 0.2 V at ss, 1.62 V} 1645 -414 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 1620 -450 0 1 {name=l25 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1580 -420 0 0 {name=l26 sig_type=std_logic lab=ngate}
N 20 -390 20 -300 {}
N 320 -390 320 -300 {}
N 1320 -390 1320 -300 {}
N 1620 -390 1620 -300 {}
N 20 -300 320 -300 {}
N 320 -300 1320 -300 {}
N 1320 -300 1620 -300 {}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l27 sig_type=std_logic lab=vss}
T {PMOS mirror and outputs} -300 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M31 W=16 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {reference Ib/5, 4 units} 45 -94 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=M32 W=16 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 40 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 20 -70 20 10 {}
N 20 70 20 130 {}
N 20 130 -80 130 {}
N -80 130 -80 -40 {}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l30 sig_type=std_logic lab=pgate}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M39 W=80 L=1 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {iref = Ib, 20 units} 445 -94 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 40 0 0 {name=M40 W=80 L=0.5 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 40 0 1 {name=l32 sig_type=std_logic lab=vdd}
N 420 -70 420 10 {}
N 420 70 420 190 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M79 W=16 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {iagc = Ib/5} 845 -94 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 40 0 0 {name=M80 W=16 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 40 0 1 {name=l34 sig_type=std_logic lab=vdd}
N 820 -70 820 10 {}
N 820 70 820 190 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M87 W=40 L=1 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {imx = Ib/2} 1245 -94 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 40 0 0 {name=M88 W=40 L=0.5 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 40 0 1 {name=l36 sig_type=std_logic lab=vdd}
N 1220 -70 1220 10 {}
N 1220 70 1220 190 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M107 W=20 L=1 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {ibuf = Ib/4} 1645 -94 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 40 0 0 {name=M108 W=20 L=0.5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 40 0 1 {name=l38 sig_type=std_logic lab=vdd}
N 1620 -70 1620 10 {}
N 1620 70 1620 190 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=M117 W=16 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {vcn replica feed Ib/5} 2045 -94 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 40 0 0 {name=M118 W=16 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 40 0 1 {name=l40 sig_type=std_logic lab=vdd}
N 2020 -70 2020 10 {}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l41 sig_type=std_logic lab=vcn}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -100 0 0 {name=M125 W=60 L=1 nf=15 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {vref feed 0.75 Ib} 2445 -94 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 40 0 0 {name=M126 W=60 L=0.5 nf=15 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 40 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 2420 -70 2420 10 {}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l44 sig_type=std_logic lab=vref}
N -20 -100 -40 -100 {}
N -40 -100 -40 -40 {}
N 20 -130 20 -160 {}
N 380 -100 360 -100 {}
N 360 -100 360 -40 {}
N 420 -130 420 -160 {}
N 780 -100 760 -100 {}
N 760 -100 760 -40 {}
N 820 -130 820 -160 {}
N 1180 -100 1160 -100 {}
N 1160 -100 1160 -40 {}
N 1220 -130 1220 -160 {}
N 1580 -100 1560 -100 {}
N 1560 -100 1560 -40 {}
N 1620 -130 1620 -160 {}
N 1980 -100 1960 -100 {}
N 1960 -100 1960 -40 {}
N 2020 -130 2020 -160 {}
N 2380 -100 2360 -100 {}
N 2360 -100 2360 -40 {}
N 2420 -130 2420 -160 {}
N -80 -40 -40 -40 {}
N -40 -40 360 -40 {}
N 360 -40 760 -40 {}
N 760 -40 1160 -40 {}
N 1160 -40 1560 -40 {}
N 1560 -40 1960 -40 {}
N 1960 -40 2360 -40 {}
N -20 40 -60 40 {}
N -60 40 -60 100 {}
N 380 40 340 40 {}
N 340 40 340 100 {}
N 780 40 740 40 {}
N 740 40 740 100 {}
N 1180 40 1140 40 {}
N 1140 40 1140 100 {}
N 1580 40 1540 40 {}
N 1540 40 1540 100 {}
N 1980 40 1940 40 {}
N 1940 40 1940 100 {}
N 2380 40 2340 40 {}
N 2340 40 2340 100 {}
N -60 100 340 100 {}
N 340 100 740 100 {}
N 740 100 1140 100 {}
N 1140 100 1540 100 {}
N 1540 100 1940 100 {}
N 1940 100 2340 100 {}
C {devices/lab_pin.sym} 2340 100 0 1 {name=l45 sig_type=std_logic lab=vcp}
N 20 -160 420 -160 {}
N 420 -160 820 -160 {}
N 820 -160 1220 -160 {}
N 1220 -160 1620 -160 {}
N 1620 -160 2020 -160 {}
N 2020 -160 2420 -160 {}
C {devices/lab_pin.sym} 2420 -160 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -100 0 0 {name=M155 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 -100 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {clamp} 3245 -94 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 3220 -70 0 1 {name=l48 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 3180 -100 0 0 {name=l49 sig_type=std_logic lab=bias_en}
C {devices/lab_pin.sym} 3220 -130 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -100 0 0 {name=M156 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3520 -100 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {clamp} 3545 -94 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 3520 -70 0 1 {name=l52 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 3480 -100 0 0 {name=l53 sig_type=std_logic lab=bias_en}
C {devices/lab_pin.sym} 3520 -130 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3800 40 0 0 {name=M157 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3820 40 0 1 {name=l55 sig_type=std_logic lab=vss}
T {clamp} 3845 46 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 3820 10 0 1 {name=l56 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 3780 40 0 0 {name=l57 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 3820 70 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4100 40 0 0 {name=M158 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4120 40 0 1 {name=l59 sig_type=std_logic lab=vss}
T {clamp, wider for the vref decoupling} 4145 46 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 4120 10 0 1 {name=l60 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 4080 40 0 0 {name=l61 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 4120 70 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -100 0 0 {name=M159 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4520 -100 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {one unit senses the pgate current} 4545 -94 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 40 0 0 {name=M160 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4520 40 0 1 {name=l64 sig_type=std_logic lab=vss}
T {Ib/40 sink: the release point} 4545 46 0 0 0.18 0.18 {}
N 4520 -70 4520 10 {}
C {devices/lab_pin.sym} 4520 -130 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4480 -100 0 0 {name=l66 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 4480 40 0 0 {name=l67 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 4520 70 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -100 0 0 {name=M161 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4820 -100 0 1 {name=l69 sig_type=std_logic lab=vdd}
T {holds the sense high in power-down} 4845 -94 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 4820 -130 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4780 -100 0 0 {name=l71 sig_type=std_logic lab=bias_en}
N 4520 -70 4820 -70 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -100 0 0 {name=M162 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5120 -100 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5100 40 0 0 {name=M163 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5120 40 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5120 -130 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5120 70 0 1 {name=l75 sig_type=std_logic lab=vss}
N 5060 -100 5060 -70 {}
N 5060 -70 5060 40 {}
N 5080 -100 5060 -100 {}
N 5080 40 5060 40 {}
N 4820 -70 5060 -70 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 40 0 0 {name=M164 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5420 40 0 1 {name=l76 sig_type=std_logic lab=vss}
T {kick pull on pgate} 5445 46 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 5420 10 0 1 {name=l77 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 5420 70 0 1 {name=l78 sig_type=std_logic lab=vss}
N 5120 -70 5120 -30 {}
N 5120 -30 5120 10 {}
N 5120 -30 5360 -30 {}
N 5360 -30 5360 40 {}
N 5360 40 5380 40 {}
T {PTAT core, about 2 uA} -300 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M165 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 500 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {PMOS diode, long for matching} 45 506 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=M166 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 500 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {mirror of M165} 445 506 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M168 W=64 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 700 0 1 {name=l81 sig_type=std_logic lab=vss}
T {8 units over R1} 45 706 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M167 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 700 0 1 {name=l82 sig_type=std_logic lab=vss}
T {1 unit, diode} 445 706 0 0 0.18 0.18 {}
N -20 500 -40 500 {}
N -40 500 -40 530 {}
N -40 530 20 530 {}
N 380 700 360 700 {}
N 360 700 360 670 {}
N 360 670 420 670 {}
N 20 530 20 670 {}
N 420 530 420 670 {}
C {devices/lab_pin.sym} 20 530 0 1 {name=l83 sig_type=std_logic lab=ptat_p}
C {devices/lab_pin.sym} 420 670 0 1 {name=l84 sig_type=std_logic lab=ptat_n}
C {devices/lab_pin.sym} 380 500 0 0 {name=l85 sig_type=std_logic lab=ptat_p}
C {devices/lab_pin.sym} -20 700 0 0 {name=l86 sig_type=std_logic lab=ptat_n}
C {sky130_fd_pr/res_high_po.sym} 20 860 0 0 {name=R1 W=0.35 L=38 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 860 0 0 {name=l87 sig_type=std_logic lab=vss}
T {sets the PTAT current} 45 866 0 0 0.18 0.18 {}
N 20 730 20 830 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=M177 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 500 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {holds start high in power-down} 845 506 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=M176 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 700 0 1 {name=l89 sig_type=std_logic lab=vss}
T {discharges start once the core runs} 845 706 0 0 0.18 0.18 {}
N 820 530 820 600 {}
N 820 600 820 670 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=M178 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l90 sig_type=std_logic lab=vss}
T {start current into ptat_p} 1145 606 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 740 0 0 {name=M179 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 740 0 1 {name=l91 sig_type=std_logic lab=vss}
T {off in power-down} 1145 746 0 0 0.18 0.18 {}
N 1120 630 1120 710 {}
N 820 600 1080 600 {}
C {devices/lab_pin.sym} 780 500 0 0 {name=l92 sig_type=std_logic lab=bias_en}
C {devices/lab_pin.sym} 780 700 0 0 {name=l93 sig_type=std_logic lab=ptat_n}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l94 sig_type=std_logic lab=ptat_p}
C {devices/lab_pin.sym} 1080 740 0 0 {name=l95 sig_type=std_logic lab=bias_en}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=M180 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {clamp} 1445 506 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=M181 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 700 0 1 {name=l97 sig_type=std_logic lab=vss}
T {clamp} 1445 706 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l98 sig_type=std_logic lab=ptat_p}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l99 sig_type=std_logic lab=bias_en}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l100 sig_type=std_logic lab=ptat_n}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l101 sig_type=std_logic lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 500 0 0 {name=M182 W=10 L=2 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 500 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {vref feed 5 x I_ptat: vref under 2 kOhm at 20 uA} 1745 506 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 1720 530 0 1 {name=l103 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l104 sig_type=std_logic lab=ptat_p}
N 20 470 20 440 {}
N 420 470 420 440 {}
N 820 470 820 440 {}
N 1420 470 1420 440 {}
N 1720 470 1720 440 {}
N 20 440 420 440 {}
N 420 440 820 440 {}
N 820 440 1420 440 {}
N 1420 440 1720 440 {}
C {devices/lab_pin.sym} 1720 440 0 1 {name=l105 sig_type=std_logic lab=vdd}
N 420 730 420 920 {}
N 820 730 820 920 {}
N 1120 770 1120 920 {}
N 1420 730 1420 920 {}
N 20 890 20 920 {}
N 20 920 420 920 {}
N 420 920 820 920 {}
N 820 920 1120 920 {}
N 1120 920 1420 920 {}
C {devices/lab_pin.sym} 1420 920 0 1 {name=l106 sig_type=std_logic lab=vss}
T {vref and vcn floors, vcp ceiling} -300 980 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M187 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {I_ptat} 45 1106 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1240 0 0 {name=M188 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1240 0 1 {name=l108 sig_type=std_logic lab=vss}
T {matches the follower} 45 1246 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 20 1400 0 0 {name=R2 W=0.35 L=207 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1400 0 0 {name=l109 sig_type=std_logic lab=vss}
T {0.38 V floor at 27 C} 45 1406 0 0 0.18 0.18 {}
N 20 1130 20 1210 {}
N -20 1240 -40 1240 {}
N -40 1240 -40 1210 {}
N -40 1210 20 1210 {}
N 20 1270 20 1370 {}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l110 sig_type=std_logic lab=ptat_p}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 1100 0 0 {name=M189 W=8 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1100 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {4 x I_ptat} 545 1106 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1240 0 0 {name=M193 W=16 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1240 0 1 {name=l114 sig_type=std_logic lab=vss}
T {follower} 545 1246 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1380 0 0 {name=M194 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1380 0 1 {name=l115 sig_type=std_logic lab=vss}
T {follower sink} 545 1386 0 0 0.18 0.18 {}
N 520 1270 520 1350 {}
N 520 1130 520 1170 {}
N 520 1170 520 1210 {}
N 520 1170 440 1170 {}
N 440 1170 440 1380 {}
N 440 1380 480 1380 {}
N 20 1210 120 1210 {}
N 120 1210 120 1240 {}
N 120 1240 480 1240 {}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l116 sig_type=std_logic lab=ptat_p}
C {devices/lab_pin.sym} 520 1070 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 1410 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 1270 0 1 {name=l119 sig_type=std_logic lab=vref_floor}
C {sky130_fd_pr/nfet_01v8.sym} 800 1240 0 0 {name=M195 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1240 0 1 {name=l120 sig_type=std_logic lab=vss}
T {clamp} 845 1246 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 820 1210 0 1 {name=l121 sig_type=std_logic lab=vref_fb}
C {devices/lab_pin.sym} 780 1240 0 0 {name=l122 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l124 sig_type=std_logic lab=vref_fb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 1300 0 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {72 fF filters the I_ptat noise above 6 MHz} 145 1306 0 0 0.18 0.18 {}
N 120 1240 120 1270 {}
C {devices/lab_pin.sym} 120 1330 0 1 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1100 0 0 {name=M196 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1100 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {I_ptat} 1445 1106 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1240 0 0 {name=M197 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1240 0 1 {name=l127 sig_type=std_logic lab=vss}
T {matches the follower} 1445 1246 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1420 1400 0 0 {name=R3 W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1400 0 0 {name=l128 sig_type=std_logic lab=vss}
T {0.30 V floor at 27 C, 0.25 V at ss, -20 C} 1445 1406 0 0 0.18 0.18 {}
N 1420 1130 1420 1210 {}
N 1380 1240 1360 1240 {}
N 1360 1240 1360 1210 {}
N 1360 1210 1420 1210 {}
N 1420 1270 1420 1370 {}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l129 sig_type=std_logic lab=ptat_p}
C {devices/lab_pin.sym} 1420 1070 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l131 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1100 0 0 {name=M198 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 1100 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {I_ptat} 1945 1106 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1240 0 0 {name=M199 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 1240 0 1 {name=l133 sig_type=std_logic lab=vss}
T {follower} 1945 1246 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1380 0 0 {name=M200 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 1380 0 1 {name=l134 sig_type=std_logic lab=vss}
T {follower sink} 1945 1386 0 0 0.18 0.18 {}
N 1920 1270 1920 1350 {}
N 1920 1130 1920 1170 {}
N 1920 1170 1920 1210 {}
N 1920 1170 1840 1170 {}
N 1840 1170 1840 1380 {}
N 1840 1380 1880 1380 {}
N 1420 1210 1520 1210 {}
N 1520 1210 1520 1240 {}
N 1520 1240 1880 1240 {}
C {devices/lab_pin.sym} 1880 1100 0 0 {name=l135 sig_type=std_logic lab=ptat_p}
C {devices/lab_pin.sym} 1920 1070 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 1410 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 1270 0 1 {name=l138 sig_type=std_logic lab=vcn_floor}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1240 0 0 {name=M201 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 1240 0 1 {name=l139 sig_type=std_logic lab=vss}
T {clamp} 2245 1246 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 2220 1210 0 1 {name=l140 sig_type=std_logic lab=vcn_fb}
C {devices/lab_pin.sym} 2180 1240 0 0 {name=l141 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2220 1270 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 1170 0 1 {name=l143 sig_type=std_logic lab=vcn_fb}
C {sky130_fd_pr/res_high_po.sym} 2820 1080 0 0 {name=R4 W=0.35 L=170 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 1080 0 0 {name=l144 sig_type=std_logic lab=vss}
T {0.30 V ceiling at 27 C} 2845 1086 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1240 0 0 {name=M202 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 1240 0 1 {name=l145 sig_type=std_logic lab=vdd}
T {matches the follower} 2845 1246 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1380 0 0 {name=M203 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 1380 0 1 {name=l146 sig_type=std_logic lab=vss}
T {I_ptat} 2845 1386 0 0 0.18 0.18 {}
N 2820 1110 2820 1210 {}
N 2820 1270 2820 1350 {}
N 2780 1240 2760 1240 {}
N 2760 1240 2760 1270 {}
N 2760 1270 2820 1270 {}
C {devices/lab_pin.sym} 2820 1050 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 1380 0 0 {name=l148 sig_type=std_logic lab=ptat_n}
C {devices/lab_pin.sym} 2820 1410 0 1 {name=l149 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1100 0 0 {name=M206 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3320 1100 0 1 {name=l150 sig_type=std_logic lab=vdd}
T {follower source} 3345 1106 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1240 0 0 {name=M204 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3320 1240 0 1 {name=l151 sig_type=std_logic lab=vdd}
T {follower} 3345 1246 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1380 0 0 {name=M205 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3320 1380 0 1 {name=l152 sig_type=std_logic lab=vss}
T {I_ptat} 3345 1386 0 0 0.18 0.18 {}
N 3320 1130 3320 1210 {}
N 3320 1270 3320 1310 {}
N 3320 1310 3320 1350 {}
N 3320 1310 3240 1310 {}
N 3240 1310 3240 1100 {}
N 3240 1100 3280 1100 {}
C {devices/lab_pin.sym} 3320 1310 0 1 {name=l153 sig_type=std_logic lab=vcp_fb}
N 2820 1270 2920 1270 {}
N 2920 1270 2920 1240 {}
N 2920 1240 3280 1240 {}
C {devices/lab_pin.sym} 3320 1070 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3280 1380 0 0 {name=l155 sig_type=std_logic lab=ptat_n}
C {devices/lab_pin.sym} 3320 1410 0 1 {name=l156 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 1210 0 1 {name=l157 sig_type=std_logic lab=vcp_ceiling}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1100 0 0 {name=M207 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 1100 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {clamp} 3645 1106 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 3620 1130 0 1 {name=l159 sig_type=std_logic lab=vcp_fb}
C {devices/lab_pin.sym} 3580 1100 0 0 {name=l160 sig_type=std_logic lab=bias_en}
C {devices/lab_pin.sym} 3620 1070 0 1 {name=l161 sig_type=std_logic lab=vdd}
T {cascode replicas and vref diode} -300 1580 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=M208 W=8 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l162 sig_type=std_logic lab=vss}
T {vcn: 2 cascode units on the floor} 45 1706 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1700 0 0 {name=M210 W=8 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1700 0 1 {name=l163 sig_type=std_logic lab=vdd}
T {vcp: 2 cascode units under the ceiling} 545 1706 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1700 0 0 {name=M212 W=120 L=0.5 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 1700 0 1 {name=l164 sig_type=std_logic lab=vss}
T {vref diode, 12 x W = 10 um, weak inversion for gm} 1045 1706 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1700 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {1.25 pF decoupling} 1425 1706 0 0 0.18 0.18 {}
N -20 1700 -40 1700 {}
N -40 1700 -40 1670 {}
N -40 1670 20 1670 {}
N 480 1700 460 1700 {}
N 460 1700 460 1730 {}
N 460 1730 520 1730 {}
N 980 1700 960 1700 {}
N 960 1700 960 1670 {}
N 960 1670 1020 1670 {}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l165 sig_type=std_logic lab=vcn_floor}
C {devices/lab_pin.sym} 520 1670 0 1 {name=l166 sig_type=std_logic lab=vcp_ceiling}
C {devices/lab_pin.sym} 1020 1730 0 1 {name=l167 sig_type=std_logic lab=vref_floor}
C {devices/lab_pin.sym} 1400 1730 0 1 {name=l168 sig_type=std_logic lab=vss}
N 20 1670 20 1610 {}
N 520 1730 520 1790 {}
N 1020 1670 1020 1610 {}
N 1020 1610 1400 1610 {}
N 1400 1610 1400 1670 {}
N 1400 -900 1500 -900 {}
C {devices/lab_pin.sym} 1500 -900 0 1 {name=l169 sig_type=std_logic lab=bias_en}
N 1400 -860 1500 -860 {}
C {devices/lab_pin.sym} 1500 -860 0 1 {name=l170 sig_type=std_logic lab=pd}
N 1400 -820 1500 -820 {}
C {devices/lab_pin.sym} 1500 -820 0 1 {name=l171 sig_type=std_logic lab=vdd}
N 1400 -780 1500 -780 {}
C {devices/lab_pin.sym} 1500 -780 0 1 {name=l172 sig_type=std_logic lab=vss}
