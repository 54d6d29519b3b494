v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by cells/typeset.py from its table; edit the table, not this file} 0 -120 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} 0 40 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=VDDP}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l_M1_t lab=YB}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_M1_g lab=A}
C {devices/lab_pin.sym} 220 130 0 1 {name=l_M1_u lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l_M1_b lab=VSS}
T {light load on the control's WLEN gate} 230 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=M2 L=0.15 W=2.52 nf=1 mult=1 ad=0.7308 pd=5.62 as=0.7308 ps=5.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 70 0 1 {name=l_M2_t lab=VDDP}
C {devices/lab_pin.sym} 500 100 0 0 {name=l_M2_g lab=A}
C {devices/lab_pin.sym} 540 130 0 1 {name=l_M2_u lab=YB}
C {devices/lab_pin.sym} 540 100 0 1 {name=l_M2_b lab=VDDP}
T {twice the n} 550 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 70 0 1 {name=l_M3_t lab=Y}
C {devices/lab_pin.sym} 820 100 0 0 {name=l_M3_g lab=YB}
C {devices/lab_pin.sym} 860 130 0 1 {name=l_M3_u lab=VSS}
C {devices/lab_pin.sym} 860 100 0 1 {name=l_M3_b lab=VSS}
T {sharp edges into the rise delay and the early line} 870 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 100 0 0 {name=M4 L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 70 0 1 {name=l_M4_t lab=VDDP}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l_M4_g lab=YB}
C {devices/lab_pin.sym} 1180 130 0 1 {name=l_M4_u lab=Y}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l_M4_b lab=VDDP}
T {twice the n} 1190 140 0 0 0.15 0.15 {}
