v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -420 -260 1400 -260 {}
T {trimdac.sch   segmented multiplying trim DAC for the OTA tails} -420 -240 0 0 0.5 0.5 {}
L 4 -420 -180 1400 -180 {}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -400 -60 0 0 {name=p2 lab=trim0}
C {devices/ipin.sym} -400 -20 0 0 {name=p3 lab=trim1}
C {devices/ipin.sym} -400 20 0 0 {name=p4 lab=trim2}
C {devices/ipin.sym} -400 60 0 0 {name=p5 lab=trim3}
C {devices/ipin.sym} -400 100 0 0 {name=p6 lab=trim4}
C {devices/ipin.sym} -400 140 0 0 {name=p7 lab=trim5}
C {devices/opin.sym} -400 180 0 0 {name=p8 lab=vtail}
C {devices/ipin.sym} -400 220 0 0 {name=p9 lab=vcn}
C {devices/ipin.sym} -400 260 0 0 {name=p10 lab=pd}
C {devices/iopin.sym} -400 300 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 340 0 0 {name=p12 lab=vss}
T {iref input, 68 units} -40 60 0 0 0.4 0.4 {}
L 4 -40 100 1160 100 {}
T {NMOS unit Ib/68: W=0.59 L=0.5 cascode at the shared density over a W=2 L=4 mirror, 1.2 mV sigma} -40 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 W=40.12 L=0.5 nf=68 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=vcn}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 lab=in_mid}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M2 W=136 L=4 nf=68 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 290 0 1 {name=l5 lab=in_mid}
C {devices/lab_pin.sym} -20 320 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 20 350 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 320 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 820 0 0 {name=M137 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 790 0 1 {name=l545 lab=iref}
C {devices/lab_pin.sym} -20 820 0 0 {name=l546 lab=pd}
C {devices/lab_pin.sym} 20 850 0 1 {name=l547 lab=vss}
C {devices/lab_pin.sym} 20 820 0 1 {name=l548 lab=vss}
T {pd clamp} -40 880 0 0 0.25 0.25 {}
T {segment base: 39, 50, 64, 82 units} -40 920 0 0 0.4 0.4 {}
L 4 -40 960 1160 960 {}
T {B0 = 39/68; each segment ends about 1 % below the next base} -40 970 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1060 0 0 {name=M138 W=23.01 L=0.5 nf=39 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l549 lab=pgate}
C {devices/lab_pin.sym} -20 1060 0 0 {name=l550 lab=vcn}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l551 lab=seg_mid}
C {devices/lab_pin.sym} 20 1060 0 1 {name=l552 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1180 0 0 {name=M139 W=78 L=4 nf=39 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l553 lab=seg_mid}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l554 lab=iref}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l555 lab=vss}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l556 lab=vss}
T {trim4 adds 11 units} -40 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1460 0 0 {name=M216 W=6.49 L=0.5 nf=11 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l861 lab=pgate}
C {devices/lab_pin.sym} -20 1460 0 0 {name=l862 lab=cg4}
C {devices/lab_pin.sym} 20 1490 0 1 {name=l863 lab=seg4_mid}
C {devices/lab_pin.sym} 20 1460 0 1 {name=l864 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1580 0 0 {name=M217 W=22 L=4 nf=11 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l865 lab=seg4_mid}
C {devices/lab_pin.sym} -20 1580 0 0 {name=l866 lab=iref}
C {devices/lab_pin.sym} 20 1610 0 1 {name=l867 lab=vss}
C {devices/lab_pin.sym} 20 1580 0 1 {name=l868 lab=vss}
T {trim5 adds 25 units} -40 1740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1860 0 0 {name=M238 W=14.75 L=0.5 nf=25 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l949 lab=pgate}
C {devices/lab_pin.sym} -20 1860 0 0 {name=l950 lab=cg5}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l951 lab=seg5_mid}
C {devices/lab_pin.sym} 20 1860 0 1 {name=l952 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1980 0 0 {name=M239 W=50 L=4 nf=25 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l953 lab=seg5_mid}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l954 lab=iref}
C {devices/lab_pin.sym} 20 2010 0 1 {name=l955 lab=vss}
C {devices/lab_pin.sym} 20 1980 0 1 {name=l956 lab=vss}
T {trim4 and trim5 add 7 units} -40 2140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2260 0 0 {name=M288 W=4.13 L=0.5 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l1149 lab=pgate}
C {devices/lab_pin.sym} -20 2260 0 0 {name=l1150 lab=cg45}
C {devices/lab_pin.sym} 20 2290 0 1 {name=l1151 lab=seg45_mid}
C {devices/lab_pin.sym} 20 2260 0 1 {name=l1152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2380 0 0 {name=M289 W=14 L=4 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2350 0 1 {name=l1153 lab=seg45_mid}
C {devices/lab_pin.sym} -20 2380 0 0 {name=l1154 lab=iref}
C {devices/lab_pin.sym} 20 2410 0 1 {name=l1155 lab=vss}
C {devices/lab_pin.sym} 20 2380 0 1 {name=l1156 lab=vss}
T {segment switches on the cascode gates} -40 2620 0 0 0.4 0.4 {}
L 4 -40 2660 1160 2660 {}
T {a switched unit keeps its mirror; only the cascode gate goes between vcn and vss} -40 2670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2760 0 0 {name=M302 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l1205 lab=vdd}
C {devices/lab_pin.sym} -20 2760 0 0 {name=l1206 lab=trim4}
C {devices/lab_pin.sym} 20 2790 0 1 {name=l1207 lab=trim4_b}
C {devices/lab_pin.sym} 20 2760 0 1 {name=l1208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2880 0 0 {name=M303 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2850 0 1 {name=l1209 lab=trim4_b}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l1210 lab=trim4}
C {devices/lab_pin.sym} 20 2910 0 1 {name=l1211 lab=vss}
C {devices/lab_pin.sym} 20 2880 0 1 {name=l1212 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 2760 0 0 {name=M304 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 2730 0 1 {name=l1213 lab=vdd}
C {devices/lab_pin.sym} 140 2760 0 0 {name=l1214 lab=trim5}
C {devices/lab_pin.sym} 180 2790 0 1 {name=l1215 lab=trim5_b}
C {devices/lab_pin.sym} 180 2760 0 1 {name=l1216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 2880 0 0 {name=M305 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 2850 0 1 {name=l1217 lab=trim5_b}
C {devices/lab_pin.sym} 140 2880 0 0 {name=l1218 lab=trim5}
C {devices/lab_pin.sym} 180 2910 0 1 {name=l1219 lab=vss}
C {devices/lab_pin.sym} 180 2880 0 1 {name=l1220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 2760 0 0 {name=M306 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2730 0 1 {name=l1221 lab=vcn}
C {devices/lab_pin.sym} 380 2760 0 0 {name=l1222 lab=trim4}
C {devices/lab_pin.sym} 420 2790 0 1 {name=l1223 lab=cg4}
C {devices/lab_pin.sym} 420 2760 0 1 {name=l1224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 2880 0 0 {name=M307 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2850 0 1 {name=l1225 lab=cg4}
C {devices/lab_pin.sym} 380 2880 0 0 {name=l1226 lab=trim4_b}
C {devices/lab_pin.sym} 420 2910 0 1 {name=l1227 lab=vss}
C {devices/lab_pin.sym} 420 2880 0 1 {name=l1228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 2760 0 0 {name=M308 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 2730 0 1 {name=l1229 lab=vcn}
C {devices/lab_pin.sym} 540 2760 0 0 {name=l1230 lab=trim5}
C {devices/lab_pin.sym} 580 2790 0 1 {name=l1231 lab=cg5}
C {devices/lab_pin.sym} 580 2760 0 1 {name=l1232 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 2880 0 0 {name=M309 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 2850 0 1 {name=l1233 lab=cg5}
C {devices/lab_pin.sym} 540 2880 0 0 {name=l1234 lab=trim5_b}
C {devices/lab_pin.sym} 580 2910 0 1 {name=l1235 lab=vss}
C {devices/lab_pin.sym} 580 2880 0 1 {name=l1236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 2760 0 0 {name=M310 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 2730 0 1 {name=l1237 lab=vcn}
C {devices/lab_pin.sym} 700 2760 0 0 {name=l1238 lab=trim4}
C {devices/lab_pin.sym} 740 2790 0 1 {name=l1239 lab=cg45_mid}
C {devices/lab_pin.sym} 740 2760 0 1 {name=l1240 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 2880 0 0 {name=M311 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 2850 0 1 {name=l1241 lab=cg45_mid}
C {devices/lab_pin.sym} 700 2880 0 0 {name=l1242 lab=trim5}
C {devices/lab_pin.sym} 740 2910 0 1 {name=l1243 lab=cg45}
C {devices/lab_pin.sym} 740 2880 0 1 {name=l1244 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 2880 0 0 {name=M312 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 2850 0 1 {name=l1245 lab=cg45}
C {devices/lab_pin.sym} 860 2880 0 0 {name=l1246 lab=trim4_b}
C {devices/lab_pin.sym} 900 2910 0 1 {name=l1247 lab=vss}
C {devices/lab_pin.sym} 900 2880 0 1 {name=l1248 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2880 0 0 {name=M313 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 2850 0 1 {name=l1249 lab=cg45}
C {devices/lab_pin.sym} 1020 2880 0 0 {name=l1250 lab=trim5_b}
C {devices/lab_pin.sym} 1060 2910 0 1 {name=l1251 lab=vss}
C {devices/lab_pin.sym} 1060 2880 0 1 {name=l1252 lab=vss}
T {PMOS stage: 56 in, 56 out, LSB 1 2 4 8} -40 3080 0 0 0.4 0.4 {}
L 4 -40 3120 1160 3120 {}
T {PMOS unit I_base/56: W=4 L=4 mirror (1.5 mV sigma) under a W=2 L=0.5 cascode; one LSB = 1/56 = 1.79 %} -40 3130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3220 0 0 {name=M314 W=224 L=4 nf=56 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3190 0 1 {name=l1253 lab=vdd}
C {devices/lab_pin.sym} -20 3220 0 0 {name=l1254 lab=pgate}
C {devices/lab_pin.sym} 20 3250 0 1 {name=l1255 lab=pdiode_mid}
C {devices/lab_pin.sym} 20 3220 0 1 {name=l1256 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 3340 0 0 {name=M315 W=112 L=0.5 nf=56 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3310 0 1 {name=l1257 lab=pdiode_mid}
C {devices/lab_pin.sym} -20 3340 0 0 {name=l1258 lab=vcp_local}
C {devices/lab_pin.sym} 20 3370 0 1 {name=l1259 lab=pgate}
C {devices/lab_pin.sym} 20 3340 0 1 {name=l1260 lab=vdd}
T {wide-swing diode: the mirror gate is the cascode drain} -40 3800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3920 0 0 {name=M426 W=224 L=4 nf=56 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3890 0 1 {name=l1701 lab=vdd}
C {devices/lab_pin.sym} -20 3920 0 0 {name=l1702 lab=pgate}
C {devices/lab_pin.sym} 20 3950 0 1 {name=l1703 lab=base_mid}
C {devices/lab_pin.sym} 20 3920 0 1 {name=l1704 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 4040 0 0 {name=M427 W=112 L=0.5 nf=56 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 4010 0 1 {name=l1705 lab=base_mid}
C {devices/lab_pin.sym} -20 4040 0 0 {name=l1706 lab=vcp_local}
C {devices/lab_pin.sym} 20 4070 0 1 {name=l1707 lab=vtail}
C {devices/lab_pin.sym} 20 4040 0 1 {name=l1708 lab=vdd}
T {trim0: 1 unit} -40 4500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4620 0 0 {name=M538 W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 4590 0 1 {name=l2149 lab=vdd}
C {devices/lab_pin.sym} -20 4620 0 0 {name=l2150 lab=pgate}
C {devices/lab_pin.sym} 20 4650 0 1 {name=l2151 lab=lsb0_mid}
C {devices/lab_pin.sym} 20 4620 0 1 {name=l2152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 4740 0 0 {name=M539 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 4710 0 1 {name=l2153 lab=lsb0_mid}
C {devices/lab_pin.sym} -20 4740 0 0 {name=l2154 lab=cgb0}
C {devices/lab_pin.sym} 20 4770 0 1 {name=l2155 lab=vtail}
C {devices/lab_pin.sym} 20 4740 0 1 {name=l2156 lab=vdd}
T {trim1: 2 units} -40 4900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5020 0 0 {name=M540 W=8 L=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 4990 0 1 {name=l2157 lab=vdd}
C {devices/lab_pin.sym} -20 5020 0 0 {name=l2158 lab=pgate}
C {devices/lab_pin.sym} 20 5050 0 1 {name=l2159 lab=lsb1_mid}
C {devices/lab_pin.sym} 20 5020 0 1 {name=l2160 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 5140 0 0 {name=M541 W=4 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 5110 0 1 {name=l2161 lab=lsb1_mid}
C {devices/lab_pin.sym} -20 5140 0 0 {name=l2162 lab=cgb1}
C {devices/lab_pin.sym} 20 5170 0 1 {name=l2163 lab=vtail}
C {devices/lab_pin.sym} 20 5140 0 1 {name=l2164 lab=vdd}
T {trim2: 4 units} -40 5300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5420 0 0 {name=M544 W=16 L=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 5390 0 1 {name=l2173 lab=vdd}
C {devices/lab_pin.sym} -20 5420 0 0 {name=l2174 lab=pgate}
C {devices/lab_pin.sym} 20 5450 0 1 {name=l2175 lab=lsb2_mid}
C {devices/lab_pin.sym} 20 5420 0 1 {name=l2176 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 5540 0 0 {name=M545 W=8 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 5510 0 1 {name=l2177 lab=lsb2_mid}
C {devices/lab_pin.sym} -20 5540 0 0 {name=l2178 lab=cgb2}
C {devices/lab_pin.sym} 20 5570 0 1 {name=l2179 lab=vtail}
C {devices/lab_pin.sym} 20 5540 0 1 {name=l2180 lab=vdd}
T {trim3: 8 units} -40 5700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5820 0 0 {name=M552 W=32 L=4 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 5790 0 1 {name=l2205 lab=vdd}
C {devices/lab_pin.sym} -20 5820 0 0 {name=l2206 lab=pgate}
C {devices/lab_pin.sym} 20 5850 0 1 {name=l2207 lab=lsb3_mid}
C {devices/lab_pin.sym} 20 5820 0 1 {name=l2208 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 5940 0 0 {name=M553 W=16 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 5910 0 1 {name=l2209 lab=lsb3_mid}
C {devices/lab_pin.sym} -20 5940 0 0 {name=l2210 lab=cgb3}
C {devices/lab_pin.sym} 20 5970 0 1 {name=l2211 lab=vtail}
C {devices/lab_pin.sym} 20 5940 0 1 {name=l2212 lab=vdd}
T {LSB switches and local PMOS cascode gate} -40 6180 0 0 0.4 0.4 {}
L 4 -40 6220 1160 6220 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6320 0 0 {name=M568 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 6290 0 1 {name=l2269 lab=vcp_local}
C {devices/lab_pin.sym} -20 6320 0 0 {name=l2270 lab=trim0}
C {devices/lab_pin.sym} 20 6350 0 1 {name=l2271 lab=cgb0}
C {devices/lab_pin.sym} 20 6320 0 1 {name=l2272 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 6440 0 0 {name=M569 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 6410 0 1 {name=l2273 lab=vdd}
C {devices/lab_pin.sym} -20 6440 0 0 {name=l2274 lab=trim0}
C {devices/lab_pin.sym} 20 6470 0 1 {name=l2275 lab=cgb0}
C {devices/lab_pin.sym} 20 6440 0 1 {name=l2276 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 6320 0 0 {name=M570 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 6290 0 1 {name=l2277 lab=vcp_local}
C {devices/lab_pin.sym} 140 6320 0 0 {name=l2278 lab=trim1}
C {devices/lab_pin.sym} 180 6350 0 1 {name=l2279 lab=cgb1}
C {devices/lab_pin.sym} 180 6320 0 1 {name=l2280 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 6440 0 0 {name=M571 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 6410 0 1 {name=l2281 lab=vdd}
C {devices/lab_pin.sym} 140 6440 0 0 {name=l2282 lab=trim1}
C {devices/lab_pin.sym} 180 6470 0 1 {name=l2283 lab=cgb1}
C {devices/lab_pin.sym} 180 6440 0 1 {name=l2284 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 6320 0 0 {name=M572 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 6290 0 1 {name=l2285 lab=vcp_local}
C {devices/lab_pin.sym} 300 6320 0 0 {name=l2286 lab=trim2}
C {devices/lab_pin.sym} 340 6350 0 1 {name=l2287 lab=cgb2}
C {devices/lab_pin.sym} 340 6320 0 1 {name=l2288 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 6440 0 0 {name=M573 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 6410 0 1 {name=l2289 lab=vdd}
C {devices/lab_pin.sym} 300 6440 0 0 {name=l2290 lab=trim2}
C {devices/lab_pin.sym} 340 6470 0 1 {name=l2291 lab=cgb2}
C {devices/lab_pin.sym} 340 6440 0 1 {name=l2292 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 6320 0 0 {name=M574 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 6290 0 1 {name=l2293 lab=vcp_local}
C {devices/lab_pin.sym} 460 6320 0 0 {name=l2294 lab=trim3}
C {devices/lab_pin.sym} 500 6350 0 1 {name=l2295 lab=cgb3}
C {devices/lab_pin.sym} 500 6320 0 1 {name=l2296 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 6440 0 0 {name=M575 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 6410 0 1 {name=l2297 lab=vdd}
C {devices/lab_pin.sym} 460 6440 0 0 {name=l2298 lab=trim3}
C {devices/lab_pin.sym} 500 6470 0 1 {name=l2299 lab=cgb3}
C {devices/lab_pin.sym} 500 6440 0 1 {name=l2300 lab=vdd}
T {LSB cascode gate: vcp_local or vdd} -40 6520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 6320 0 0 {name=M576 W=0.42 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 6290 0 1 {name=l2301 lab=vdd}
C {devices/lab_pin.sym} 880 6320 0 0 {name=l2302 lab=vcp_local}
C {devices/lab_pin.sym} 920 6350 0 1 {name=l2303 lab=vcp_head}
C {devices/lab_pin.sym} 920 6320 0 1 {name=l2304 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1060 6320 0 0 {name=M577 W=8 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1080 6290 0 1 {name=l2305 lab=vcp_head}
C {devices/lab_pin.sym} 1040 6320 0 0 {name=l2306 lab=vcp_local}
C {devices/lab_pin.sym} 1080 6350 0 1 {name=l2307 lab=vcp_local}
C {devices/lab_pin.sym} 1080 6320 0 1 {name=l2308 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 6480 0 0 {name=M581 W=8 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1080 6450 0 1 {name=l2321 lab=vcp_local}
C {devices/lab_pin.sym} 1040 6480 0 0 {name=l2322 lab=iref}
C {devices/lab_pin.sym} 1080 6510 0 1 {name=l2323 lab=vss}
C {devices/lab_pin.sym} 1080 6480 0 1 {name=l2324 lab=vss}
T {self-cascode: the long head device in triode sets about 0.3 V over the mirrors} 860 6560 0 0 0.25 0.25 {}
T {fed by 4 NMOS units without cascode; vcp_local falls near 0.2 V at ss 1.62 V} 860 6590 0 0 0.25 0.25 {}
T {tail copy and power-down} -40 6640 0 0 0.4 0.4 {}
L 4 -40 6680 1160 6680 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6780 0 0 {name=M585 W=64 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 6750 0 1 {name=l2337 lab=vtail}
C {devices/lab_pin.sym} -20 6780 0 0 {name=l2338 lab=vcn}
C {devices/lab_pin.sym} 20 6810 0 1 {name=l2339 lab=tail_mid}
C {devices/lab_pin.sym} 20 6780 0 1 {name=l2340 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 6900 0 0 {name=M586 W=40 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 6870 0 1 {name=l2341 lab=tail_mid}
C {devices/lab_pin.sym} -20 6900 0 0 {name=l2342 lab=vtail}
C {devices/lab_pin.sym} 20 6930 0 1 {name=l2343 lab=vss}
C {devices/lab_pin.sym} 20 6900 0 1 {name=l2344 lab=vss}
T {copy of one OTA tail: 8 x W=5 L=1 under 8 x W=8 L=0.5, gate tied to the cascode drain} -40 6980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 6780 0 0 {name=M601 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 6750 0 1 {name=l2401 lab=vdd}
C {devices/lab_pin.sym} 1480 6780 0 0 {name=l2402 lab=pd}
C {devices/lab_pin.sym} 1520 6810 0 1 {name=l2403 lab=pd_b}
C {devices/lab_pin.sym} 1520 6780 0 1 {name=l2404 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 6900 0 0 {name=M602 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 6870 0 1 {name=l2405 lab=pd_b}
C {devices/lab_pin.sym} 1480 6900 0 0 {name=l2406 lab=pd}
C {devices/lab_pin.sym} 1520 6930 0 1 {name=l2407 lab=vss}
C {devices/lab_pin.sym} 1520 6900 0 1 {name=l2408 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 6780 0 0 {name=M603 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 6750 0 1 {name=l2409 lab=vdd}
C {devices/lab_pin.sym} 1680 6780 0 0 {name=l2410 lab=pd_b}
C {devices/lab_pin.sym} 1720 6810 0 1 {name=l2411 lab=pgate}
C {devices/lab_pin.sym} 1720 6780 0 1 {name=l2412 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1860 6780 0 0 {name=M604 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 6750 0 1 {name=l2413 lab=vdd}
C {devices/lab_pin.sym} 1840 6780 0 0 {name=l2414 lab=pd_b}
C {devices/lab_pin.sym} 1880 6810 0 1 {name=l2415 lab=vcp_local}
C {devices/lab_pin.sym} 1880 6780 0 1 {name=l2416 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2020 6900 0 0 {name=M605 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2040 6870 0 1 {name=l2417 lab=vtail}
C {devices/lab_pin.sym} 2000 6900 0 0 {name=l2418 lab=pd}
C {devices/lab_pin.sym} 2040 6930 0 1 {name=l2419 lab=vss}
C {devices/lab_pin.sym} 2040 6900 0 1 {name=l2420 lab=vss}
T {power-down clamps} 1460 6980 0 0 0.25 0.25 {}
