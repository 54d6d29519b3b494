v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by cells/typeset.py from its table; edit the table, not this file} 0 -120 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=BOTH}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=BLOCK}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=VDDP}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l_M1_t lab=YB}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_M1_g lab=A}
C {devices/lab_pin.sym} 220 130 0 1 {name=l_M1_u lab=N1}
C {devices/lab_pin.sym} 220 100 0 1 {name=l_M1_b lab=VSS}
T {row select: pulls down the output p's 6 um gate} 230 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 0 {name=M2 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 70 0 1 {name=l_M2_t lab=YB}
C {devices/lab_pin.sym} 500 100 0 0 {name=l_M2_g lab=BOTH}
C {devices/lab_pin.sym} 540 130 0 1 {name=l_M2_u lab=N1}
C {devices/lab_pin.sym} 540 100 0 1 {name=l_M2_b lab=VSS}
T {as M1} 550 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=M3 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 70 0 1 {name=l_M3_t lab=N1}
C {devices/lab_pin.sym} 820 100 0 0 {name=l_M3_g lab=BLOCK}
C {devices/lab_pin.sym} 860 130 0 1 {name=l_M3_u lab=VSS}
C {devices/lab_pin.sym} 860 100 0 1 {name=l_M3_b lab=VSS}
T {block: the idle block's lines stay low as A0 moves} 870 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 100 0 0 {name=M4 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 70 0 1 {name=l_M4_t lab=VDDP}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l_M4_g lab=A}
C {devices/lab_pin.sym} 1180 130 0 1 {name=l_M4_u lab=N2}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l_M4_b lab=VDDP}
T {two in series} 1190 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M5 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l_M5_t lab=N2}
C {devices/lab_pin.sym} 180 300 0 0 {name=l_M5_g lab=BOTH}
C {devices/lab_pin.sym} 220 330 0 1 {name=l_M5_u lab=YB}
C {devices/lab_pin.sym} 220 300 0 1 {name=l_M5_b lab=VDDP}
T {as M4} 230 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 1 {name=l_M6_t lab=VDDP}
C {devices/lab_pin.sym} 500 300 0 0 {name=l_M6_g lab=BLOCK}
C {devices/lab_pin.sym} 540 330 0 1 {name=l_M6_u lab=YB}
C {devices/lab_pin.sym} 540 300 0 1 {name=l_M6_b lab=VDDP}
T {block off} 550 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 270 0 1 {name=l_M7_t lab=Y}
C {devices/lab_pin.sym} 820 300 0 0 {name=l_M7_g lab=YB}
C {devices/lab_pin.sym} 860 330 0 1 {name=l_M7_u lab=VSS}
C {devices/lab_pin.sym} 860 300 0 1 {name=l_M7_b lab=VSS}
T {8 drivers on a 25 um line; the fall only deselects} 870 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 300 0 0 {name=M8 L=0.15 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 270 0 1 {name=l_M8_t lab=VDDP}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l_M8_g lab=YB}
C {devices/lab_pin.sym} 1180 330 0 1 {name=l_M8_u lab=Y}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l_M8_b lab=VDDP}
T {rise: 8 drivers' 13 um gates settle 100 ps before the word line at sf_cold} 1190 340 0 0 0.15 0.15 {}
