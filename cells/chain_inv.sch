v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size} 245 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twice the n} 565 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=Y}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 540 70 0 1 {name=l5 lab=VDDP}
C {devices/lab_pin.sym} 500 100 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 540 130 0 1 {name=l7 lab=Y}
C {devices/lab_pin.sym} 540 100 0 1 {name=l8 lab=VDDP}
C {devices/ipin.sym} -100 -100 0 0 {name=p1 lab=A}
C {devices/opin.sym} -100 -60 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -100 -20 0 0 {name=p3 lab=VDDP}
C {devices/iopin.sym} -100 20 0 0 {name=p4 lab=VSS}
