v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
ota_damp.sch   damping OTA across an integrating capacitor
============================================================} -400 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=vdamp}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=vcn}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=vcp}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=XMT1 W=5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vdamp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {tail 1:1 with the AGC diode} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=XMT2 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {tail cascode} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=XM1 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {gm/Id near 12, linear at 40 mV} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=XM2 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l13 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {matched to m1} 1560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=XMP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {low-voltage cascode diode} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=XMQ1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 170 0 1 {name=l21 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 480 200 0 0 {name=l22 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 520 230 0 1 {name=l23 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 520 200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {cascode} 560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=XMP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 200 0 0 {name=l26 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l27 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {low-voltage cascode diode} 1060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=XMQ2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l29 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l30 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l31 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {cascode} 1560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=XMP1O W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 sig_type=std_logic lab=s1o}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {output, sources Id1} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=XMQ1O W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 370 0 1 {name=l37 sig_type=std_logic lab=s1o}
C {devices/lab_pin.sym} 480 400 0 0 {name=l38 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 520 430 0 1 {name=l39 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 520 400 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {output cascode} 560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=XMP2N W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 400 0 0 {name=l42 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l43 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {Id2 into the n2 diode} 1060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=XMQ2N W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l45 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l46 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l47 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {cascode} 1560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=XMN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=vss}
T {low-voltage cascode diode} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=XMK2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 570 0 1 {name=l53 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 480 600 0 0 {name=l54 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 520 630 0 1 {name=l55 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 520 600 0 1 {name=l56 sig_type=std_logic lab=vss}
T {cascode} 560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=XMN2O W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l57 sig_type=std_logic lab=c2o}
C {devices/lab_pin.sym} 980 600 0 0 {name=l58 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l60 sig_type=std_logic lab=vss}
T {output, sinks Id2} 1060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=XMK2O W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l61 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l62 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l63 sig_type=std_logic lab=c2o}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l64 sig_type=std_logic lab=vss}
T {output cascode} 1560 590 0 0 0.2 0.2 {}
