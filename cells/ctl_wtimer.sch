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
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNt0 L=2.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l_MNt0_t lab=t0}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_MNt0_g lab=A}
C {devices/lab_pin.sym} 220 130 0 1 {name=l_MNt0_u lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l_MNt0_b lab=VSS}
T {long: slow fall sets the pulse} 230 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=MPt0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 70 0 1 {name=l_MPt0_t lab=VDDP}
C {devices/lab_pin.sym} 500 100 0 0 {name=l_MPt0_g lab=A}
C {devices/lab_pin.sym} 540 130 0 1 {name=l_MPt0_u lab=t0}
C {devices/lab_pin.sym} 540 100 0 1 {name=l_MPt0_b lab=VDDP}
T {fast reset} 550 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=MNt1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 70 0 1 {name=l_MNt1_t lab=t1}
C {devices/lab_pin.sym} 820 100 0 0 {name=l_MNt1_g lab=t0}
C {devices/lab_pin.sym} 860 130 0 1 {name=l_MNt1_u lab=VSS}
C {devices/lab_pin.sym} 860 100 0 1 {name=l_MNt1_b lab=VSS}
T {fast reset} 870 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 100 0 0 {name=MPt1 L=1.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 70 0 1 {name=l_MPt1_t lab=VDDP}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l_MPt1_g lab=t0}
C {devices/lab_pin.sym} 1180 130 0 1 {name=l_MPt1_u lab=t1}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l_MPt1_b lab=VDDP}
T {long: slow rise sets the pulse} 1190 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MNt2 L=2.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l_MNt2_t lab=t2}
C {devices/lab_pin.sym} 180 300 0 0 {name=l_MNt2_g lab=t1}
C {devices/lab_pin.sym} 220 330 0 1 {name=l_MNt2_u lab=VSS}
C {devices/lab_pin.sym} 220 300 0 1 {name=l_MNt2_b lab=VSS}
T {long: slow fall sets the pulse} 230 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=MPt2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 1 {name=l_MPt2_t lab=VDDP}
C {devices/lab_pin.sym} 500 300 0 0 {name=l_MPt2_g lab=t1}
C {devices/lab_pin.sym} 540 330 0 1 {name=l_MPt2_u lab=t2}
C {devices/lab_pin.sym} 540 300 0 1 {name=l_MPt2_b lab=VDDP}
T {fast reset} 550 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=MNt3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 270 0 1 {name=l_MNt3_t lab=t3}
C {devices/lab_pin.sym} 820 300 0 0 {name=l_MNt3_g lab=t2}
C {devices/lab_pin.sym} 860 330 0 1 {name=l_MNt3_u lab=VSS}
C {devices/lab_pin.sym} 860 300 0 1 {name=l_MNt3_b lab=VSS}
T {fast reset} 870 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 300 0 0 {name=MPt3 L=1.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 270 0 1 {name=l_MPt3_t lab=VDDP}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l_MPt3_g lab=t2}
C {devices/lab_pin.sym} 1180 330 0 1 {name=l_MPt3_u lab=t3}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l_MPt3_b lab=VDDP}
T {long: slow rise sets the pulse} 1190 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MNo1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=l_MNo1_t lab=ob}
C {devices/lab_pin.sym} 180 500 0 0 {name=l_MNo1_g lab=t3}
C {devices/lab_pin.sym} 220 530 0 1 {name=l_MNo1_u lab=VSS}
C {devices/lab_pin.sym} 220 500 0 1 {name=l_MNo1_b lab=VSS}
T {squares the edge} 230 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 500 0 0 {name=MPo1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 470 0 1 {name=l_MPo1_t lab=VDDP}
C {devices/lab_pin.sym} 500 500 0 0 {name=l_MPo1_g lab=t3}
C {devices/lab_pin.sym} 540 530 0 1 {name=l_MPo1_u lab=ob}
C {devices/lab_pin.sym} 540 500 0 1 {name=l_MPo1_b lab=VDDP}
T {squares the edge} 550 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 500 0 0 {name=MNo2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 470 0 1 {name=l_MNo2_t lab=Y}
C {devices/lab_pin.sym} 820 500 0 0 {name=l_MNo2_g lab=ob}
C {devices/lab_pin.sym} 860 530 0 1 {name=l_MNo2_u lab=VSS}
C {devices/lab_pin.sym} 860 500 0 1 {name=l_MNo2_b lab=VSS}
T {drives the control gates} 870 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 500 0 0 {name=MPo2 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 470 0 1 {name=l_MPo2_t lab=VDDP}
C {devices/lab_pin.sym} 1140 500 0 0 {name=l_MPo2_g lab=ob}
C {devices/lab_pin.sym} 1180 530 0 1 {name=l_MPo2_u lab=Y}
C {devices/lab_pin.sym} 1180 500 0 1 {name=l_MPo2_b lab=VDDP}
T {matches pull-down} 1190 540 0 0 0.15 0.15 {}
