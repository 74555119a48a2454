v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
maxdet.sch   four-phase MAX detector, Lazzaro WTA
============================================================} -400 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=in0}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=in90}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=in180}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=in270}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=imax}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=imaxm}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=imx}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=vcn}
C {devices/ipin.sym} -400 -160 0 0 {name=p9 lab=pd}
C {devices/iopin.sym} -400 -130 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 -100 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=XMB W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=imx}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=imx}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {imx diode, Ib/2} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=XMW W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=imx}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {WTA tail, Ib/2} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=XMWR W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 sig_type=std_logic lab=vcr}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=imx}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {replica tail} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=XMS W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l13 sig_type=std_logic lab=pgs}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=imx}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {regulator current, Ib/40} 1560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=XMPS W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=pgs}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=pgs}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {regulator mirror} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=XMPR W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 170 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 200 0 0 {name=l22 sig_type=std_logic lab=pgs}
C {devices/lab_pin.sym} 520 230 0 1 {name=l23 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 520 200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {into the regulator diode} 560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=XMA0 W=32 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l25 sig_type=std_logic lab=in0}
C {devices/lab_pin.sym} 980 200 0 0 {name=l26 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {input device, wide for a low node voltage} 1060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=XMB0 W=32 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l30 sig_type=std_logic lab=in0}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l31 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {follower, low Vgs at Ib/2} 1560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=XMR0 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 sig_type=std_logic lab=in0}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=vss}
T {regulator pull-up, holds losers high} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=XMA1 W=32 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 370 0 1 {name=l37 sig_type=std_logic lab=in90}
C {devices/lab_pin.sym} 480 400 0 0 {name=l38 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 520 430 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {as ma0} 560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=XMB1 W=32 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 400 0 0 {name=l42 sig_type=std_logic lab=in90}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l43 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l44 sig_type=std_logic lab=vss}
T {as mb0} 1060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=XMR1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l46 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l47 sig_type=std_logic lab=in90}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l48 sig_type=std_logic lab=vss}
T {as mr0} 1560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=XMA2 W=32 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=in180}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=vss}
T {as ma0} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=XMB2 W=32 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 570 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 600 0 0 {name=l54 sig_type=std_logic lab=in180}
C {devices/lab_pin.sym} 520 630 0 1 {name=l55 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 520 600 0 1 {name=l56 sig_type=std_logic lab=vss}
T {as mb0} 560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=XMR2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 600 0 0 {name=l58 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l59 sig_type=std_logic lab=in180}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l60 sig_type=std_logic lab=vss}
T {as mr0} 1060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=XMA3 W=32 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l61 sig_type=std_logic lab=in270}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l62 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l64 sig_type=std_logic lab=vss}
T {as ma0} 1560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=XMB3 W=32 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 sig_type=std_logic lab=in270}
C {devices/lab_pin.sym} 20 830 0 1 {name=l67 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 20 800 0 1 {name=l68 sig_type=std_logic lab=vss}
T {as mb0} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=XMR3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 770 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 800 0 0 {name=l70 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 520 830 0 1 {name=l71 sig_type=std_logic lab=in270}
C {devices/lab_pin.sym} 520 800 0 1 {name=l72 sig_type=std_logic lab=vss}
T {as mr0} 560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=XMC1 W=32 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l73 sig_type=std_logic lab=pmx}
C {devices/lab_pin.sym} 980 800 0 0 {name=l74 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l76 sig_type=std_logic lab=vss}
T {copy of the maximum for the replica} 1060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=XMC2 W=4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l78 sig_type=std_logic lab=pmx}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l79 sig_type=std_logic lab=pmx}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {turned to a source} 1560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=XMC3 W=4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 970 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l82 sig_type=std_logic lab=pmx}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l83 sig_type=std_logic lab=vkr}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {into the replica input} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=XMAR W=32 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 970 0 1 {name=l85 sig_type=std_logic lab=vkr}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l86 sig_type=std_logic lab=vcr}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l88 sig_type=std_logic lab=vss}
T {replica input device} 560 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=XMBR W=32 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l90 sig_type=std_logic lab=vkr}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l91 sig_type=std_logic lab=vcr}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l92 sig_type=std_logic lab=vss}
T {replica follower} 1060 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=XMRR W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l93 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l94 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l95 sig_type=std_logic lab=vkr}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l96 sig_type=std_logic lab=vss}
T {regulator diode on the replica node} 1560 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=XMO W=9.15 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l97 sig_type=std_logic lab=oc}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l100 sig_type=std_logic lab=vss}
T {imax, sized so the loop holds 0.222 Ib at tt, 40 uA} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=XMKO W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l101 sig_type=std_logic lab=imax}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l102 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l103 sig_type=std_logic lab=oc}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l104 sig_type=std_logic lab=vss}
T {output cascode} 560 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=XMOM W=45.75 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l105 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l106 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l108 sig_type=std_logic lab=vss}
T {imaxm, five times imax} 1060 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=XMKOM W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l109 sig_type=std_logic lab=imaxm}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l110 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l111 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l112 sig_type=std_logic lab=vss}
T {output cascode} 1560 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=XMPD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l113 sig_type=std_logic lab=imx}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l114 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l116 sig_type=std_logic lab=vss}
T {power-down, gates to vss} 60 1390 0 0 0.2 0.2 {}
