v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 160 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 420 -300 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 880 -300 0 0 {name=p3 lab=out}
C {devices/opin.sym} 1140 -300 0 0 {name=p4 lab=cp}
C {devices/opin.sym} 1400 -300 0 0 {name=p5 lab=cn}
C {devices/ipin.sym} -160 70 0 0 {name=p6 lab=vtail}
C {devices/ipin.sym} -160 -760 0 0 {name=p7 lab=vcn}
C {devices/ipin.sym} -160 -730 0 0 {name=p8 lab=vcp}
C {devices/iopin.sym} -160 -700 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -160 100 0 0 {name=p10 lab=vss}
T {============================================================
ota_main.sch   integrator OTA with both output copies
============================================================} -160 -900 0 0 0.3 0.3 {}
T {Written by xschem/ota_main.tcl; edit the script, not this file.} -160 -830 0 0 0.2 0.2 {}
T {vcn and vcp are not used: both cascode gates are biased here from the tail.} -160 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=XBS W=30 L=1 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 20 0 1 {name=l1 sig_type=std_logic lab=vss}
T {three tail fingers: 1/4 of the tail current} 45 26 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -620 0 0 {name=XBP W=3 L=1 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -620 0 1 {name=l2 sig_type=std_logic lab=vdd}
T {weak diode of three 1 um fingers: pc sits about 0.35 V under the mirror gates} 45 -614 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -620 0 0 {name=XBM W=3 L=1 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 -620 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {copy of the pc leg current, as XBP} 2125 -614 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 20 0 0 {name=XBN W=1.5 L=1 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 20 0 1 {name=l4 sig_type=std_logic lab=vss}
T {weak diode of three 0.5 um fingers: nc sits about 0.2 V over the mirror gates} 2125 26 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 390 20 0 0 {name=XMT W=120 L=1 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 410 20 0 1 {name=l5 sig_type=std_logic lab=vss}
T {one device, Vdsat 0.08 V at 124 uA, ss -20 C; the DAC copies it} 435 26 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -300 0 0 {name=XM1 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l6 sig_type=std_logic lab=vss}
T {gm/Id 17 at 20 uA; sets gm/C} 305 -294 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -300 0 0 {name=XM2 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l7 sig_type=std_logic lab=vss}
T {matched to XM1} 565 -294 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -620 0 0 {name=XP1 W=12 L=0.3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -620 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {L = 0.3 for matching; W for d1 headroom at ss, 1.62 V} 305 -614 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -460 0 0 {name=XQ1 W=32 L=0.3 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -460 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {wide: low Vdsat keeps the copies to vdd - 0.4 V} 305 -454 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -620 0 0 {name=XP2 W=12 L=0.3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 -620 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {as XP1} 565 -614 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -460 0 0 {name=XQ2 W=32 L=0.3 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 -460 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {as XQ1} 565 -454 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -620 0 0 {name=XP1O W=12 L=0.3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 -620 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {main output, sources Id1} 825 -614 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -460 0 0 {name=XQ1O W=32 L=0.3 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 -460 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {as XQ1} 825 -454 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -620 0 0 {name=XP1C W=12 L=0.3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -620 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {plus copy, sources Id1} 1085 -614 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -460 0 0 {name=XQ1C W=32 L=0.3 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -460 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {as XQ1} 1085 -454 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -620 0 0 {name=XP2C W=12 L=0.3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -620 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {minus copy, sources Id2} 1345 -614 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -460 0 0 {name=XQ2C W=32 L=0.3 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -460 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {as XQ1} 1345 -454 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -620 0 0 {name=XP1N W=12 L=0.3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -620 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {Id1 into the n1 diode} 1605 -614 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -460 0 0 {name=XQ1N W=32 L=0.3 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -460 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {as XQ1} 1605 -454 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -620 0 0 {name=XP2N W=12 L=0.3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 -620 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {Id2 into the n2 diode} 1865 -614 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -460 0 0 {name=XQ2N W=32 L=0.3 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 -460 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {as XQ1} 1865 -454 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -140 0 0 {name=XK2O W=16 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 -140 0 1 {name=l22 sig_type=std_logic lab=vss}
T {long: output resistance for the copy DC} 825 -134 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 20 0 0 {name=XN2O W=4 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 20 0 1 {name=l23 sig_type=std_logic lab=vss}
T {main output, sinks Id2} 825 26 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -140 0 0 {name=XK2C W=16 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -140 0 1 {name=l24 sig_type=std_logic lab=vss}
T {as XK2O} 1085 -134 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 20 0 0 {name=XN2C W=4 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 20 0 1 {name=l25 sig_type=std_logic lab=vss}
T {plus copy, sinks Id2} 1085 26 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -140 0 0 {name=XK1C W=16 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -140 0 1 {name=l26 sig_type=std_logic lab=vss}
T {as XK2O} 1345 -134 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 20 0 0 {name=XN1C W=4 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 20 0 1 {name=l27 sig_type=std_logic lab=vss}
T {minus copy, sinks Id1} 1345 26 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -140 0 0 {name=XK1 W=16 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -140 0 1 {name=l28 sig_type=std_logic lab=vss}
T {as XK2O} 1605 -134 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 20 0 0 {name=XN1 W=4 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 20 0 1 {name=l29 sig_type=std_logic lab=vss}
T {L = 0.3 for matching; small gate load on n1, n2} 1605 26 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -140 0 0 {name=XK2 W=16 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 -140 0 1 {name=l30 sig_type=std_logic lab=vss}
T {as XK2O} 1865 -134 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 20 0 0 {name=XN2 W=4 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 20 0 1 {name=l31 sig_type=std_logic lab=vss}
T {as XN1} 1865 26 0 0 0.18 0.18 {}
N 20 -650 20 -700 {}
N 280 -650 280 -700 {}
N 540 -650 540 -700 {}
N 800 -650 800 -700 {}
N 1060 -650 1060 -700 {}
N 1320 -650 1320 -700 {}
N 1580 -650 1580 -700 {}
N 1840 -650 1840 -700 {}
N 2100 -650 2100 -700 {}
N -160 -700 20 -700 {}
N 20 -700 280 -700 {}
N 280 -700 540 -700 {}
N 540 -700 800 -700 {}
N 800 -700 1060 -700 {}
N 1060 -700 1320 -700 {}
N 1320 -700 1580 -700 {}
N 1580 -700 1840 -700 {}
N 1840 -700 2100 -700 {}
N 20 50 20 100 {}
N 410 50 410 100 {}
N 800 50 800 100 {}
N 1060 50 1060 100 {}
N 1320 50 1320 100 {}
N 1580 50 1580 100 {}
N 1840 50 1840 100 {}
N 2100 50 2100 100 {}
N -160 100 20 100 {}
N 20 100 410 100 {}
N 410 100 800 100 {}
N 800 100 1060 100 {}
N 1060 100 1320 100 {}
N 1320 100 1580 100 {}
N 1580 100 1840 100 {}
N 1840 100 2100 100 {}
N 280 -590 280 -490 {}
N 540 -590 540 -490 {}
N 800 -590 800 -490 {}
N 1060 -590 1060 -490 {}
N 1320 -590 1320 -490 {}
N 1580 -590 1580 -490 {}
N 1840 -590 1840 -490 {}
N 800 -110 800 -10 {}
N 1060 -110 1060 -10 {}
N 1320 -110 1320 -10 {}
N 1580 -110 1580 -10 {}
N 1840 -110 1840 -10 {}
N 280 -430 280 -380 {}
N 280 -380 280 -330 {}
N 280 -380 340 -380 {}
N 340 -380 340 -560 {}
N 540 -430 540 -380 {}
N 540 -380 540 -330 {}
N 540 -380 600 -380 {}
N 600 -380 600 -540 {}
N 800 -430 800 -300 {}
N 800 -300 800 -170 {}
N 800 -300 880 -300 {}
N 1060 -430 1060 -300 {}
N 1060 -300 1060 -170 {}
N 1060 -300 1140 -300 {}
N 1320 -430 1320 -300 {}
N 1320 -300 1320 -170 {}
N 1320 -300 1400 -300 {}
N 1580 -430 1580 -300 {}
N 1580 -300 1580 -170 {}
N 1580 -300 1640 -300 {}
N 1640 -300 1640 -60 {}
N 1840 -430 1840 -300 {}
N 1840 -300 1840 -170 {}
N 1840 -300 1900 -300 {}
N 1900 -300 1900 -40 {}
N 280 -270 280 -240 {}
N 540 -270 540 -240 {}
N 280 -240 410 -240 {}
N 410 -240 540 -240 {}
N 410 -240 410 -10 {}
N 240 -300 160 -300 {}
N 500 -300 420 -300 {}
N 240 -620 220 -620 {}
N 220 -620 220 -560 {}
N 760 -620 740 -620 {}
N 740 -620 740 -560 {}
N 1020 -620 1000 -620 {}
N 1000 -620 1000 -560 {}
N 1540 -620 1520 -620 {}
N 1520 -620 1520 -560 {}
N 220 -560 340 -560 {}
N 340 -560 740 -560 {}
N 740 -560 1000 -560 {}
N 1000 -560 1520 -560 {}
C {devices/lab_pin.sym} 1520 -560 0 1 {name=l32 sig_type=std_logic lab=d1}
N 500 -620 480 -620 {}
N 480 -620 480 -540 {}
N 1280 -620 1260 -620 {}
N 1260 -620 1260 -540 {}
N 1800 -620 1780 -620 {}
N 1780 -620 1780 -540 {}
N 480 -540 600 -540 {}
N 600 -540 1260 -540 {}
N 1260 -540 1780 -540 {}
C {devices/lab_pin.sym} 1780 -540 0 1 {name=l33 sig_type=std_logic lab=d2}
N 20 -590 20 -510 {}
N 20 -510 20 -10 {}
N -20 -620 -40 -620 {}
N -40 -620 -40 -510 {}
N 2060 -620 2040 -620 {}
N 2040 -620 2040 -510 {}
N 240 -460 220 -460 {}
N 220 -460 220 -510 {}
N 500 -460 480 -460 {}
N 480 -460 480 -510 {}
N 760 -460 740 -460 {}
N 740 -460 740 -510 {}
N 1020 -460 1000 -460 {}
N 1000 -460 1000 -510 {}
N 1280 -460 1260 -460 {}
N 1260 -460 1260 -510 {}
N 1540 -460 1520 -460 {}
N 1520 -460 1520 -510 {}
N 1800 -460 1780 -460 {}
N 1780 -460 1780 -510 {}
N -40 -510 20 -510 {}
N 20 -510 220 -510 {}
N 220 -510 480 -510 {}
N 480 -510 740 -510 {}
N 740 -510 1000 -510 {}
N 1000 -510 1260 -510 {}
N 1260 -510 1520 -510 {}
N 1520 -510 1780 -510 {}
N 1780 -510 2040 -510 {}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l34 sig_type=std_logic lab=pc}
N 2100 -590 2100 -80 {}
N 2100 -80 2100 -10 {}
N 2060 20 2040 20 {}
N 2040 20 2040 -80 {}
N 760 -140 740 -140 {}
N 740 -140 740 -80 {}
N 1020 -140 1000 -140 {}
N 1000 -140 1000 -80 {}
N 1280 -140 1260 -140 {}
N 1260 -140 1260 -80 {}
N 1540 -140 1520 -140 {}
N 1520 -140 1520 -80 {}
N 1800 -140 1780 -140 {}
N 1780 -140 1780 -80 {}
N 740 -80 1000 -80 {}
N 1000 -80 1260 -80 {}
N 1260 -80 1520 -80 {}
N 1520 -80 1780 -80 {}
N 1780 -80 2040 -80 {}
N 2040 -80 2100 -80 {}
C {devices/lab_pin.sym} 740 -80 0 0 {name=l35 sig_type=std_logic lab=nc}
N 1280 20 1260 20 {}
N 1260 20 1260 -60 {}
N 1540 20 1520 20 {}
N 1520 20 1520 -60 {}
N 1260 -60 1520 -60 {}
N 1520 -60 1640 -60 {}
C {devices/lab_pin.sym} 1640 -60 0 1 {name=l36 sig_type=std_logic lab=n1}
N 760 20 740 20 {}
N 740 20 740 -40 {}
N 1020 20 1000 20 {}
N 1000 20 1000 -40 {}
N 1800 20 1780 20 {}
N 1780 20 1780 -40 {}
N 740 -40 1000 -40 {}
N 1000 -40 1780 -40 {}
N 1780 -40 1900 -40 {}
C {devices/lab_pin.sym} 1900 -40 0 1 {name=l37 sig_type=std_logic lab=n2}
N -20 20 -40 20 {}
N -40 20 -40 70 {}
N 370 20 350 20 {}
N 350 20 350 70 {}
N -160 70 -40 70 {}
N -40 70 350 70 {}
