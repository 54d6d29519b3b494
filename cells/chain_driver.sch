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
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l_M1_t lab=Y}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_M1_g lab=A}
C {devices/lab_pin.sym} 220 130 0 1 {name=l_M1_u lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l_M1_b lab=VSS}
T {drives the SAE buffer} 230 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 70 0 1 {name=l_M2_t lab=VDDP}
C {devices/lab_pin.sym} 500 100 0 0 {name=l_M2_g lab=A}
C {devices/lab_pin.sym} 540 130 0 1 {name=l_M2_u lab=Y}
C {devices/lab_pin.sym} 540 100 0 1 {name=l_M2_b lab=VDDP}
T {twice the n} 550 140 0 0 0.15 0.15 {}
