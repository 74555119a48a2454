v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 20 -440 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} 1800 335 0 0 {name=p2 lab=trim0}
C {devices/ipin.sym} 2100 335 0 0 {name=p3 lab=trim1}
C {devices/ipin.sym} 2400 335 0 0 {name=p4 lab=trim2}
C {devices/ipin.sym} 2700 335 0 0 {name=p5 lab=trim3}
C {devices/ipin.sym} -100 335 0 0 {name=p6 lab=trim4}
C {devices/ipin.sym} 200 335 0 0 {name=p7 lab=trim5}
C {devices/opin.sym} 3220 -560 0 0 {name=p8 lab=vtail}
C {devices/ipin.sym} -300 -240 0 0 {name=p9 lab=vcn}
C {devices/ipin.sym} 500 335 0 0 {name=p10 lab=pd}
C {devices/iopin.sym} -300 -900 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -300 -40 0 0 {name=p12 lab=vss}
T {============================================================
trimdac.sch   segmented multiplying trim DAC for the OTA tails
============================================================} -300 -1120 0 0 0.3 0.3 {}
T {Written by xschem/trimdac.tcl; edit the script, not this file.} -300 -1050 0 0 0.2 0.2 {}
T {NMOS unit Ib/68 (W = 0.59 um, L = 0.5 um cascode over W = 2 um, L = 4 um, 1.2 mV sigma). Segment base 39, 50, 64 or 82 units: B0 = 39/68, each segment ends about 1% below the next base.} -300 -1020 0 0 0.2 0.2 {}
T {PMOS unit 1/56 of the base (W = 4 um, L = 4 um under W = 2 um, L = 0.5 um, 1.5 mV sigma), so one LSB is 1.79%. A switched unit keeps its mirror, only its cascode gate is switched.} -300 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -300 0 0 {name=XM137 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l1 sig_type=std_logic lab=vss}
T {pd clamp} -155 -294 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=XM1 W=40.12 L=0.5 nf=68 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l2 sig_type=std_logic lab=vss}
T {iref input, 68 units} 45 -294 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=XM2 W=136 L=4 nf=68 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l3 sig_type=std_logic lab=vss}
T {68 mirror units} 45 -154 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -300 0 0 {name=XM138 W=23.01 L=0.5 nf=39 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
T {segment base, 39 units} 305 -294 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -160 0 0 {name=XM139 W=78 L=4 nf=39 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -160 0 1 {name=l5 sig_type=std_logic lab=vss}
T {39 mirror units} 305 -154 0 0 0.18 0.18 {}
N 280 -270 280 -190 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -300 0 0 {name=XM216 W=6.49 L=0.5 nf=11 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l6 sig_type=std_logic lab=vss}
T {trim4 adds 11 units} 565 -294 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -160 0 0 {name=XM217 W=22 L=4 nf=11 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 -160 0 1 {name=l7 sig_type=std_logic lab=vss}
T {11 mirror units} 565 -154 0 0 0.18 0.18 {}
N 540 -270 540 -190 {}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l8 sig_type=std_logic lab=cg4}
C {sky130_fd_pr/nfet_01v8.sym} 780 -300 0 0 {name=XM238 W=14.75 L=0.5 nf=25 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 -300 0 1 {name=l9 sig_type=std_logic lab=vss}
T {trim5 adds 25 units} 825 -294 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -160 0 0 {name=XM239 W=50 L=4 nf=25 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 -160 0 1 {name=l10 sig_type=std_logic lab=vss}
T {25 mirror units} 825 -154 0 0 0.18 0.18 {}
N 800 -270 800 -190 {}
C {devices/lab_pin.sym} 760 -300 0 0 {name=l11 sig_type=std_logic lab=cg5}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -300 0 0 {name=XM288 W=4.13 L=0.5 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {trim4 and trim5 add 7 units} 1085 -294 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -160 0 0 {name=XM289 W=14 L=4 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -160 0 1 {name=l13 sig_type=std_logic lab=vss}
T {7 mirror units} 1085 -154 0 0 0.18 0.18 {}
N 1060 -270 1060 -190 {}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l14 sig_type=std_logic lab=cg45}
N 20 -270 20 -190 {}
N 20 -440 20 -380 {}
N 20 -380 20 -330 {}
N -180 -380 -60 -380 {}
N -60 -380 20 -380 {}
N -180 -330 -180 -380 {}
N -60 -380 -60 -100 {}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l15 sig_type=std_logic lab=pd}
N -20 -160 -40 -160 {}
N -40 -160 -40 -100 {}
N 240 -160 220 -160 {}
N 220 -160 220 -100 {}
N 500 -160 480 -160 {}
N 480 -160 480 -100 {}
N 760 -160 740 -160 {}
N 740 -160 740 -100 {}
N 1020 -160 1000 -160 {}
N 1000 -160 1000 -100 {}
N -20 -300 -40 -300 {}
N -40 -300 -40 -240 {}
N 240 -300 220 -300 {}
N 220 -300 220 -240 {}
N -300 -240 -40 -240 {}
N -40 -240 220 -240 {}
N 540 -330 540 -560 {}
N 800 -330 800 -560 {}
N 1060 -330 1060 -560 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -820 0 0 {name=XM314 W=224 L=4 nf=56 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -820 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {56 units in} 305 -814 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -680 0 0 {name=XM315 W=112 L=0.5 nf=56 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -680 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {wide-swing diode: the mirror gate is the cascode drain} 305 -674 0 0 0.18 0.18 {}
N 280 -790 280 -710 {}
N 280 -650 280 -600 {}
N 280 -600 280 -560 {}
N 280 -560 280 -330 {}
N 280 -560 540 -560 {}
N 540 -560 800 -560 {}
N 800 -560 1060 -560 {}
N 280 -600 340 -600 {}
N 340 -600 340 -760 {}
N 240 -820 220 -820 {}
N 220 -820 220 -760 {}
N 240 -680 220 -680 {}
N 220 -680 220 -740 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -820 0 0 {name=XM426 W=224 L=4 nf=56 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -820 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {base copy, 56 units out} 1605 -814 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -680 0 0 {name=XM427 W=112 L=0.5 nf=56 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -680 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 1580 -790 1580 -710 {}
N 1540 -820 1520 -820 {}
N 1520 -820 1520 -760 {}
N 1540 -680 1520 -680 {}
N 1520 -680 1520 -740 {}
N 1580 -650 1580 -560 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -820 0 0 {name=XM538 W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 -820 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {trim0: 1 unit} 1865 -814 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -680 0 0 {name=XM539 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 -680 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 1840 -790 1840 -710 {}
N 1800 -820 1780 -820 {}
N 1780 -820 1780 -760 {}
C {devices/lab_pin.sym} 1800 -680 0 0 {name=l22 sig_type=std_logic lab=cgb0}
N 1840 -650 1840 -560 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -820 0 0 {name=XM540 W=8 L=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 -820 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {trim1: 2 units} 2125 -814 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -680 0 0 {name=XM541 W=4 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 -680 0 1 {name=l24 sig_type=std_logic lab=vdd}
N 2100 -790 2100 -710 {}
N 2060 -820 2040 -820 {}
N 2040 -820 2040 -760 {}
C {devices/lab_pin.sym} 2060 -680 0 0 {name=l25 sig_type=std_logic lab=cgb1}
N 2100 -650 2100 -560 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -820 0 0 {name=XM544 W=16 L=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 -820 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {trim2: 4 units} 2385 -814 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -680 0 0 {name=XM545 W=8 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 -680 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 2360 -790 2360 -710 {}
N 2320 -820 2300 -820 {}
N 2300 -820 2300 -760 {}
C {devices/lab_pin.sym} 2320 -680 0 0 {name=l28 sig_type=std_logic lab=cgb2}
N 2360 -650 2360 -560 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -820 0 0 {name=XM552 W=32 L=4 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 -820 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {trim3: 8 units} 2645 -814 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -680 0 0 {name=XM553 W=16 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 -680 0 1 {name=l30 sig_type=std_logic lab=vdd}
N 2620 -790 2620 -710 {}
N 2580 -820 2560 -820 {}
N 2560 -820 2560 -760 {}
C {devices/lab_pin.sym} 2580 -680 0 0 {name=l31 sig_type=std_logic lab=cgb3}
N 2620 -650 2620 -560 {}
N 220 -760 340 -760 {}
N 340 -760 1520 -760 {}
N 1520 -760 1780 -760 {}
N 1780 -760 2040 -760 {}
N 2040 -760 2300 -760 {}
N 2300 -760 2560 -760 {}
C {devices/lab_pin.sym} 2560 -760 0 1 {name=l32 sig_type=std_logic lab=pgate}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -820 0 0 {name=XM576 W=1.68 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -820 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {self-cascode: the long head in triode sets about 0.3 V over the mirrors} 1345 -814 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -680 0 0 {name=XM577 W=32 L=0.5 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -680 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -160 0 0 {name=XM581 W=32 L=4 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -160 0 1 {name=l35 sig_type=std_logic lab=vss}
T {16 NMOS units without cascode: Ib/4 slews the 1 pF of cascode gates from vdd in 0.1 us; vcp_local near 0.2 V at ss, 1.62 V} 1345 -154 0 0 0.18 0.18 {}
N 1320 -790 1320 -710 {}
N 1320 -650 1320 -600 {}
N 1320 -600 1320 -190 {}
N 1320 -600 1380 -600 {}
N 1380 -600 1380 -740 {}
N 1280 -820 1260 -820 {}
N 1260 -820 1260 -740 {}
N 1280 -680 1260 -680 {}
N 1260 -680 1260 -740 {}
N 220 -740 1260 -740 {}
N 1260 -740 1380 -740 {}
N 1380 -740 1520 -740 {}
C {devices/lab_pin.sym} 1520 -740 0 1 {name=l36 sig_type=std_logic lab=vcp_local}
N 1280 -160 1260 -160 {}
N 1260 -160 1260 -100 {}
N -60 -100 -40 -100 {}
N -40 -100 220 -100 {}
N 220 -100 480 -100 {}
N 480 -100 740 -100 {}
N 740 -100 1000 -100 {}
N 1000 -100 1260 -100 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 -300 0 0 {name=XM585 W=64 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2880 -300 0 1 {name=l37 sig_type=std_logic lab=vss}
T {holds the copy's drain near the OTA tail node} 2905 -294 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 -160 0 0 {name=XM586 W=120 L=1 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2880 -160 0 1 {name=l38 sig_type=std_logic lab=vss}
T {copy of the OTA tail, same device form} 2905 -154 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 -160 0 0 {name=XM605 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3140 -160 0 1 {name=l39 sig_type=std_logic lab=vss}
T {pd clamp} 3165 -154 0 0 0.18 0.18 {}
N 2880 -270 2880 -190 {}
C {devices/lab_pin.sym} 2840 -300 0 0 {name=l40 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 3100 -160 0 0 {name=l41 sig_type=std_logic lab=pd}
N 2880 -330 2880 -560 {}
N 2840 -160 2820 -160 {}
N 2820 -160 2820 -560 {}
N 3140 -190 3140 -560 {}
N 1580 -560 1840 -560 {}
N 1840 -560 2100 -560 {}
N 2100 -560 2360 -560 {}
N 2360 -560 2620 -560 {}
N 2620 -560 2820 -560 {}
N 2820 -560 2880 -560 {}
N 2880 -560 3140 -560 {}
N 3140 -560 3220 -560 {}
N 280 -850 280 -900 {}
N 1580 -850 1580 -900 {}
N 1840 -850 1840 -900 {}
N 2100 -850 2100 -900 {}
N 2360 -850 2360 -900 {}
N 2620 -850 2620 -900 {}
N 1320 -850 1320 -900 {}
N -300 -900 280 -900 {}
N 280 -900 1320 -900 {}
N 1320 -900 1580 -900 {}
N 1580 -900 1840 -900 {}
N 1840 -900 2100 -900 {}
N 2100 -900 2360 -900 {}
N 2360 -900 2620 -900 {}
N -180 -270 -180 -40 {}
N 20 -130 20 -40 {}
N 280 -130 280 -40 {}
N 540 -130 540 -40 {}
N 800 -130 800 -40 {}
N 1060 -130 1060 -40 {}
N 1320 -130 1320 -40 {}
N 2880 -130 2880 -40 {}
N 3140 -130 3140 -40 {}
N -300 -40 -180 -40 {}
N -180 -40 20 -40 {}
N 20 -40 280 -40 {}
N 280 -40 540 -40 {}
N 540 -40 800 -40 {}
N 800 -40 1060 -40 {}
N 1060 -40 1320 -40 {}
N 1320 -40 2880 -40 {}
N 2880 -40 3140 -40 {}
T {Code switches: a segment cascode gate goes between vcn and vss, an LSB cascode gate between vcp_local and vdd} -300 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=XM302 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 260 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 410 0 0 {name=XM303 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 410 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 230 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 440 0 1 {name=l45 sig_type=std_logic lab=vss}
N 20 290 20 335 {}
N 20 335 20 380 {}
N 20 335 80 335 {}
C {devices/lab_pin.sym} 80 335 0 1 {name=l46 sig_type=std_logic lab=trim4_b}
N -20 260 -40 260 {}
N -40 260 -40 335 {}
N -20 410 -40 410 {}
N -40 410 -40 335 {}
N -40 335 -100 335 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=XM304 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 260 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 410 0 0 {name=XM305 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 410 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 230 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 440 0 1 {name=l50 sig_type=std_logic lab=vss}
N 320 290 320 335 {}
N 320 335 320 380 {}
N 320 335 380 335 {}
C {devices/lab_pin.sym} 380 335 0 1 {name=l51 sig_type=std_logic lab=trim5_b}
N 280 260 260 260 {}
N 260 260 260 335 {}
N 280 410 260 410 {}
N 260 410 260 335 {}
N 260 335 200 335 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=XM601 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 260 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 410 0 0 {name=XM602 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 410 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 230 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 440 0 1 {name=l55 sig_type=std_logic lab=vss}
N 620 290 620 335 {}
N 620 335 620 380 {}
N 620 335 680 335 {}
C {devices/lab_pin.sym} 680 335 0 1 {name=l56 sig_type=std_logic lab=pd_b}
N 580 260 560 260 {}
N 560 260 560 335 {}
N 580 410 560 410 {}
N 560 410 560 335 {}
N 560 335 500 335 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 260 0 0 {name=XM306 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 260 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 410 0 0 {name=XM307 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 410 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 230 0 1 {name=l59 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 980 440 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 260 0 0 {name=l61 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 940 410 0 0 {name=l62 sig_type=std_logic lab=trim4_b}
N 980 290 980 335 {}
N 980 335 980 380 {}
N 980 335 1040 335 {}
C {devices/lab_pin.sym} 1040 335 0 1 {name=l63 sig_type=std_logic lab=cg4}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=XM308 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 410 0 0 {name=XM309 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 410 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l66 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1220 440 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l68 sig_type=std_logic lab=trim5}
C {devices/lab_pin.sym} 1180 410 0 0 {name=l69 sig_type=std_logic lab=trim5_b}
N 1220 290 1220 335 {}
N 1220 335 1220 380 {}
N 1220 335 1280 335 {}
C {devices/lab_pin.sym} 1280 335 0 1 {name=l70 sig_type=std_logic lab=cg5}
C {sky130_fd_pr/nfet_01v8.sym} 1440 260 0 0 {name=XM310 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 260 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 410 0 0 {name=XM311 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 410 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 560 0 0 {name=XM312 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 560 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1640 560 0 0 {name=XM313 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1660 560 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l75 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l76 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 1420 410 0 0 {name=l77 sig_type=std_logic lab=trim5}
C {devices/lab_pin.sym} 1420 560 0 0 {name=l78 sig_type=std_logic lab=trim4_b}
C {devices/lab_pin.sym} 1620 560 0 0 {name=l79 sig_type=std_logic lab=trim5_b}
C {devices/lab_pin.sym} 1460 590 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 590 0 1 {name=l81 sig_type=std_logic lab=vss}
N 1460 290 1460 380 {}
N 1460 440 1460 485 {}
N 1460 485 1460 530 {}
N 1460 485 1660 485 {}
N 1660 485 1660 530 {}
C {devices/lab_pin.sym} 1660 485 0 1 {name=l82 sig_type=std_logic lab=cg45}
C {sky130_fd_pr/pfet_01v8.sym} 1900 260 0 0 {name=XM569 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 260 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 410 0 0 {name=XM568 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 410 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 380 0 1 {name=l86 sig_type=std_logic lab=vcp_local}
N 1920 290 1980 290 {}
N 1980 290 1980 440 {}
N 1980 440 1920 440 {}
C {devices/lab_pin.sym} 1980 290 0 1 {name=l87 sig_type=std_logic lab=cgb0}
N 1880 260 1860 260 {}
N 1860 260 1860 335 {}
N 1880 410 1860 410 {}
N 1860 410 1860 335 {}
N 1860 335 1800 335 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 260 0 0 {name=XM571 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 260 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 410 0 0 {name=XM570 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 410 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 380 0 1 {name=l91 sig_type=std_logic lab=vcp_local}
N 2220 290 2280 290 {}
N 2280 290 2280 440 {}
N 2280 440 2220 440 {}
C {devices/lab_pin.sym} 2280 290 0 1 {name=l92 sig_type=std_logic lab=cgb1}
N 2180 260 2160 260 {}
N 2160 260 2160 335 {}
N 2180 410 2160 410 {}
N 2160 410 2160 335 {}
N 2160 335 2100 335 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 260 0 0 {name=XM573 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 260 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 410 0 0 {name=XM572 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 410 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 380 0 1 {name=l96 sig_type=std_logic lab=vcp_local}
N 2520 290 2580 290 {}
N 2580 290 2580 440 {}
N 2580 440 2520 440 {}
C {devices/lab_pin.sym} 2580 290 0 1 {name=l97 sig_type=std_logic lab=cgb2}
N 2480 260 2460 260 {}
N 2460 260 2460 335 {}
N 2480 410 2460 410 {}
N 2460 410 2460 335 {}
N 2460 335 2400 335 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 260 0 0 {name=XM575 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 260 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 410 0 0 {name=XM574 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 410 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 380 0 1 {name=l101 sig_type=std_logic lab=vcp_local}
N 2820 290 2880 290 {}
N 2880 290 2880 440 {}
N 2880 440 2820 440 {}
C {devices/lab_pin.sym} 2880 290 0 1 {name=l102 sig_type=std_logic lab=cgb3}
N 2780 260 2760 260 {}
N 2760 260 2760 335 {}
N 2780 410 2760 410 {}
N 2760 410 2760 335 {}
N 2760 335 2700 335 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 260 0 0 {name=XM603 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3120 260 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {pd pull-ups} 3145 266 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 260 0 0 {name=XM604 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3320 260 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3120 230 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3080 260 0 0 {name=l106 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 3120 290 0 1 {name=l107 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 3320 230 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3280 260 0 0 {name=l109 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 3320 290 0 1 {name=l110 sig_type=std_logic lab=vcp_local}
C {sky130_fd_pr/pfet_01v8.sym} 3600 260 0 0 {name=XM606 W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 260 0 1 {name=l111 sig_type=std_logic lab=vdd}
T {one PMOS unit senses the pgate current} 3645 266 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 410 0 0 {name=XM607 W=0.5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 410 0 1 {name=l112 sig_type=std_logic lab=vss}
T {a quarter NMOS unit, Ib/270: the release point} 3645 416 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 260 0 0 {name=XM608 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3920 260 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {holds the sense high in power-down} 3945 266 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 560 0 0 {name=XM615 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 560 0 1 {name=l114 sig_type=std_logic lab=vss}
T {window switch: with the window shut the sense rests at vdd} 3645 566 0 0 0.18 0.18 {}
N 3620 440 3620 530 {}
C {devices/lab_pin.sym} 3620 230 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3580 560 0 0 {name=l116 sig_type=std_logic lab=kick_window}
C {devices/lab_pin.sym} 3620 590 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3580 260 0 0 {name=l118 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 3580 410 0 0 {name=l119 sig_type=std_logic lab=iref}
N 3620 290 3620 335 {}
N 3620 335 3620 380 {}
N 3620 335 3920 335 {}
N 3920 335 3920 290 {}
C {devices/lab_pin.sym} 3920 230 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3880 260 0 0 {name=l121 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 3920 335 0 1 {name=l122 sig_type=std_logic lab=kick_sense}
C {sky130_fd_pr/pfet_01v8.sym} 4200 260 0 0 {name=XM609 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4220 260 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 410 0 0 {name=XM610 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4220 410 0 1 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4220 230 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4220 440 0 1 {name=l126 sig_type=std_logic lab=vss}
N 4220 290 4220 335 {}
N 4220 335 4220 380 {}
N 4220 335 4280 335 {}
C {devices/lab_pin.sym} 4280 335 0 1 {name=l127 sig_type=std_logic lab=kick_pull}
N 4180 260 4160 260 {}
N 4160 260 4160 335 {}
N 4180 410 4160 410 {}
N 4160 410 4160 335 {}
N 4160 335 4100 335 {}
C {devices/lab_pin.sym} 4100 335 0 0 {name=l128 sig_type=std_logic lab=kick_sense}
C {sky130_fd_pr/nfet_01v8.sym} 4500 410 0 0 {name=XM611 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4520 410 0 1 {name=l129 sig_type=std_logic lab=vss}
T {start kick: strong pull on pgate, off once the sense unit conducts} 4545 416 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 560 0 0 {name=XM612 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4520 560 0 1 {name=l130 sig_type=std_logic lab=vss}
T {window switch, twice the width so that the pair pulls as one W = 1 um device} 4545 566 0 0 0.18 0.18 {}
N 4520 440 4520 530 {}
C {devices/lab_pin.sym} 4480 410 0 0 {name=l131 sig_type=std_logic lab=kick_pull}
C {devices/lab_pin.sym} 4520 380 0 1 {name=l132 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 4480 560 0 0 {name=l133 sig_type=std_logic lab=kick_window}
C {devices/lab_pin.sym} 4520 590 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4800 260 0 0 {name=XM613 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4820 260 0 1 {name=l135 sig_type=std_logic lab=vdd}
T {opens the window in power-down} 4845 266 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 560 0 0 {name=XM614 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4820 560 0 1 {name=l136 sig_type=std_logic lab=vss}
T {tail copy at 1/120 of XM586: closes the window once vtail carries current} 4845 566 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5100 560 0 0 {name=XC1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {about 80 fF, shut 0.45 us after vtail rises at ss_cold, 40 uA} 5125 566 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 4820 230 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4780 260 0 0 {name=l138 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 4780 560 0 0 {name=l139 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 4820 590 0 1 {name=l140 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5100 590 0 1 {name=l141 sig_type=std_logic lab=vss}
N 4820 290 4820 410 {}
N 4820 410 4820 530 {}
N 4820 410 5100 410 {}
N 5100 410 5100 530 {}
C {devices/lab_pin.sym} 5100 410 0 1 {name=l142 sig_type=std_logic lab=kick_window}
