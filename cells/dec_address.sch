v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input stage: minimum load on A} 245 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twice the n for equal edges} 565 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives a 50 um address line} 885 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 100 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twice the n} 1205 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches the true line's driver} 245 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 320 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twice the n} 565 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=ABAR}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 540 70 0 1 {name=l5 lab=VDDP}
C {devices/lab_pin.sym} 500 100 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 540 130 0 1 {name=l7 lab=ABAR}
C {devices/lab_pin.sym} 540 100 0 1 {name=l8 lab=VDDP}
C {devices/lab_pin.sym} 860 70 0 1 {name=l9 lab=TRUE}
C {devices/lab_pin.sym} 820 100 0 0 {name=l10 lab=ABAR}
C {devices/lab_pin.sym} 860 130 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 860 100 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 1180 70 0 1 {name=l13 lab=VDDP}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l14 lab=ABAR}
C {devices/lab_pin.sym} 1180 130 0 1 {name=l15 lab=TRUE}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l16 lab=VDDP}
C {devices/lab_pin.sym} 220 290 0 1 {name=l17 lab=COMPLEMENT}
C {devices/lab_pin.sym} 180 320 0 0 {name=l18 lab=A}
C {devices/lab_pin.sym} 220 350 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 220 320 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 540 290 0 1 {name=l21 lab=VDDP}
C {devices/lab_pin.sym} 500 320 0 0 {name=l22 lab=A}
C {devices/lab_pin.sym} 540 350 0 1 {name=l23 lab=COMPLEMENT}
C {devices/lab_pin.sym} 540 320 0 1 {name=l24 lab=VDDP}
C {devices/ipin.sym} -100 -100 0 0 {name=p1 lab=A}
C {devices/opin.sym} -100 -60 0 0 {name=p2 lab=TRUE}
C {devices/opin.sym} -100 -20 0 0 {name=p3 lab=COMPLEMENT}
C {devices/iopin.sym} -100 20 0 0 {name=p4 lab=VDDP}
C {devices/iopin.sym} -100 60 0 0 {name=p5 lab=VSS}
