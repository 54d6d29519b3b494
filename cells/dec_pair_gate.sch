v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by cells/typeset.py from its table; edit the table, not this file} 0 -120 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=PAIR}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=EARLY}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=LATE}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=VDDP}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l_M1_t lab=Y}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_M1_g lab=EARLY}
C {devices/lab_pin.sym} 220 130 0 1 {name=l_M1_u lab=N1}
C {devices/lab_pin.sym} 220 100 0 1 {name=l_M1_b lab=VSS}
T {EARLY next to the output: the pulse ends without charging N1} 230 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 70 0 1 {name=l_M2_t lab=N1}
C {devices/lab_pin.sym} 500 100 0 0 {name=l_M2_g lab=LATE}
C {devices/lab_pin.sym} 540 130 0 1 {name=l_M2_u lab=N2}
C {devices/lab_pin.sym} 540 100 0 1 {name=l_M2_b lab=VSS}
T {LATE starts the pulse; two drivers' inputs, 31 fF} 550 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 70 0 1 {name=l_M3_t lab=N2}
C {devices/lab_pin.sym} 820 100 0 0 {name=l_M3_g lab=PAIR}
C {devices/lab_pin.sym} 860 130 0 1 {name=l_M3_u lab=VSS}
C {devices/lab_pin.sym} 860 100 0 1 {name=l_M3_b lab=VSS}
T {static pair select} 870 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 100 0 0 {name=M4 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 70 0 1 {name=l_M4_t lab=VDDP}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l_M4_g lab=LATE}
C {devices/lab_pin.sym} 1180 130 0 1 {name=l_M4_u lab=Y}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l_M4_b lab=VDDP}
T {LATE p, as PAIR's} 1190 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l_M5_t lab=VDDP}
C {devices/lab_pin.sym} 180 300 0 0 {name=l_M5_g lab=EARLY}
C {devices/lab_pin.sym} 220 330 0 1 {name=l_M5_u lab=Y}
C {devices/lab_pin.sym} 220 300 0 1 {name=l_M5_b lab=VDDP}
T {ends the pulse} 230 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=M6 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 1 {name=l_M6_t lab=VDDP}
C {devices/lab_pin.sym} 500 300 0 0 {name=l_M6_g lab=PAIR}
C {devices/lab_pin.sym} 540 330 0 1 {name=l_M6_u lab=Y}
C {devices/lab_pin.sym} 540 300 0 1 {name=l_M6_b lab=VDDP}
T {static pair select} 550 340 0 0 0.15 0.15 {}
