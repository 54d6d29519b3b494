v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by cells/typeset.py from its table; edit the table, not this file} 0 -120 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=B}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=C}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=VDDP}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNa L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l_MNa_t lab=Y}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_MNa_g lab=A}
C {devices/lab_pin.sym} 220 130 0 1 {name=l_MNa_u lab=xa}
C {devices/lab_pin.sym} 220 100 0 1 {name=l_MNa_b lab=VSS}
T {stack of three} 230 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 0 {name=MNb L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 70 0 1 {name=l_MNb_t lab=xa}
C {devices/lab_pin.sym} 500 100 0 0 {name=l_MNb_g lab=B}
C {devices/lab_pin.sym} 540 130 0 1 {name=l_MNb_u lab=xb}
C {devices/lab_pin.sym} 540 100 0 1 {name=l_MNb_b lab=VSS}
T {stack of three} 550 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=MNc L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 70 0 1 {name=l_MNc_t lab=xb}
C {devices/lab_pin.sym} 820 100 0 0 {name=l_MNc_g lab=C}
C {devices/lab_pin.sym} 860 130 0 1 {name=l_MNc_u lab=VSS}
C {devices/lab_pin.sym} 860 100 0 1 {name=l_MNc_b lab=VSS}
T {stack of three} 870 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 100 0 0 {name=MPa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 70 0 1 {name=l_MPa_t lab=VDDP}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l_MPa_g lab=A}
C {devices/lab_pin.sym} 1180 130 0 1 {name=l_MPa_u lab=Y}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l_MPa_b lab=VDDP}
T {single pull-up} 1190 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MPb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l_MPb_t lab=VDDP}
C {devices/lab_pin.sym} 180 300 0 0 {name=l_MPb_g lab=B}
C {devices/lab_pin.sym} 220 330 0 1 {name=l_MPb_u lab=Y}
C {devices/lab_pin.sym} 220 300 0 1 {name=l_MPb_b lab=VDDP}
T {single pull-up} 230 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=MPc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 1 {name=l_MPc_t lab=VDDP}
C {devices/lab_pin.sym} 500 300 0 0 {name=l_MPc_g lab=C}
C {devices/lab_pin.sym} 540 330 0 1 {name=l_MPc_u lab=Y}
C {devices/lab_pin.sym} 540 300 0 1 {name=l_MPc_b lab=VDDP}
T {single pull-up} 550 340 0 0 0.15 0.15 {}
