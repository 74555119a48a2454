v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
ota_damp.sch   damping OTA across an integrating capacitor
============================================================} -400 -640 0 0 0.3 0.3 {}
T {Written by xschem/agc_draw.tcl. Edit the script, not this file.} -400 -520 0 0 0.2 0.2 {}
C {devices/ipin.sym} 200 80 0 0 {name=p56 lab=inp}
C {devices/ipin.sym} 800 80 0 1 {name=p57 lab=inn}
C {devices/opin.sym} 1200 0 0 1 {name=p73 lab=out}
C {devices/ipin.sym} 440 320 0 0 {name=p60 lab=vdamp}
C {devices/ipin.sym} 480 200 0 0 {name=p58 lab=vcn}
C {devices/ipin.sym} 280 -60 0 0 {name=p61 lab=vcp}
C {devices/iopin.sym} -40 -320 0 0 {name=p52 lab=vdd}
C {devices/iopin.sym} -40 420 0 0 {name=p53 lab=vss}
N -40 -320 40 -320 {}
N -40 420 40 420 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=XM1 W=12 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pair: damping range for the drawn core's excess phase} 350 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 80 0 1 {name=XM2 W=12 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as XM1} 590 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 80 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 80 0 0 {name=l55 sig_type=std_logic lab=vss}
N 200 80 280 80 {}
N 720 80 800 80 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=XMT2 W=24 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cascode, three times the agc one} 550 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 200 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 320 0 0 {name=XMT1 W=15 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail, 3:1 with the agc diode for gm3 up to 0.3 gm1} 550 310 0 0 0.2 0.2 {}
N 520 320 520 350 {}
N 520 350 520 420 {}
N 440 320 480 320 {}
N 320 110 320 140 {}
N 320 140 520 140 {}
N 520 140 680 140 {}
N 680 140 680 110 {}
N 520 170 520 140 {}
N 520 230 520 290 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=XMP1 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load, scaled with the tail} 350 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=XMQ1 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load cascode} 350 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 1 {name=XMP2 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as XMP1} 580 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -60 0 1 {name=XMQ2 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as XMQ1} 580 -70 0 0 0.2 0.2 {}
N 320 -200 320 -230 {}
N 320 -230 320 -320 {}
N 320 -170 320 -90 {}
N 680 -200 680 -230 {}
N 680 -230 680 -320 {}
N 680 -170 680 -90 {}
C {devices/lab_pin.sym} 720 -60 0 1 {name=l62 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l64 sig_type=std_logic lab=vdd}
N 320 -30 320 20 {}
N 320 20 320 50 {}
N 680 -30 680 20 {}
N 680 20 680 50 {}
N 320 20 240 20 {}
N 240 20 240 -200 {}
N 240 -200 280 -200 {}
N 680 20 760 20 {}
N 760 20 760 -200 {}
N 760 -200 720 -200 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 1 {name=XMP1O W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {copy of side 1} -90 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 1 {name=XMQ1O W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as XMQ1} -20 -70 0 0 0.2 0.2 {}
N 80 -200 80 -230 {}
N 80 -230 80 -320 {}
N 80 -170 80 -90 {}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l65 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l66 sig_type=std_logic lab=vdd}
N 240 -200 120 -200 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=XMP2N W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {copy of side 2} 950 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=XMQ2N W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as XMQ2} 950 -70 0 0 0.2 0.2 {}
N 920 -200 920 -230 {}
N 920 -230 920 -320 {}
N 920 -170 920 -90 {}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l67 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 920 -60 0 1 {name=l68 sig_type=std_logic lab=vdd}
N 760 -200 880 -200 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 80 0 0 {name=XMK2 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror cascode} 950 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=XMN2 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror} 950 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 80 0 0 {name=l69 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 920 80 0 1 {name=l70 sig_type=std_logic lab=vss}
N 920 200 920 230 {}
N 920 230 920 420 {}
N 920 -30 920 10 {}
N 920 10 920 50 {}
N 920 110 920 170 {}
N 920 10 860 10 {}
N 860 10 860 200 {}
N 860 200 880 200 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 80 0 0 {name=XMK2O W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as XMK2} 1150 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=XMN2O W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror output} 1150 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 80 0 0 {name=l71 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1120 80 0 1 {name=l72 sig_type=std_logic lab=vss}
N 1120 200 1120 230 {}
N 1120 230 1120 420 {}
N 1120 110 1120 170 {}
N 860 200 860 260 {}
N 860 260 1060 260 {}
N 1060 260 1060 200 {}
N 1060 200 1080 200 {}
N 80 -30 80 0 {}
N 80 0 1120 0 {}
N 1120 0 1120 50 {}
N 1120 0 1200 0 {}
N 40 -320 80 -320 {}
N 80 -320 320 -320 {}
N 320 -320 680 -320 {}
N 680 -320 920 -320 {}
N 920 -320 1160 -320 {}
N 40 420 520 420 {}
N 520 420 920 420 {}
N 920 420 1120 420 {}
N 1120 420 1160 420 {}
