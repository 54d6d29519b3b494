v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by cells/typeset.py from its table; edit the table, not this file} 0 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=WL0}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=WL1}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=CTRL}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MA0 L=0.4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l_MA0_t lab=BL}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_MA0_g lab=WL0}
C {devices/lab_pin.sym} 220 130 0 1 {name=l_MA0_u lab=Q0}
C {devices/lab_pin.sym} 220 100 0 1 {name=l_MA0_b lab=VSS}
T {access: longer than minimum, sets the cell current} 230 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 0 {name=MAB0 L=0.4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 70 0 1 {name=l_MAB0_t lab=BLB}
C {devices/lab_pin.sym} 500 100 0 0 {name=l_MAB0_g lab=WL0}
C {devices/lab_pin.sym} 540 130 0 1 {name=l_MAB0_u lab=QB0}
C {devices/lab_pin.sym} 540 100 0 1 {name=l_MAB0_b lab=VSS}
T {access: matches MA} 550 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=MN0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 70 0 1 {name=l_MN0_t lab=Q0}
C {devices/lab_pin.sym} 820 100 0 0 {name=l_MN0_g lab=QB0}
C {devices/lab_pin.sym} 860 130 0 1 {name=l_MN0_u lab=VSS}
C {devices/lab_pin.sym} 860 100 0 1 {name=l_MN0_b lab=VSS}
T {pull-down: cell ratio 2.67} 870 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 100 0 0 {name=MNB0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 70 0 1 {name=l_MNB0_t lab=QB0}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l_MNB0_g lab=Q0}
C {devices/lab_pin.sym} 1180 130 0 1 {name=l_MNB0_u lab=VSS}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l_MNB0_b lab=VSS}
T {pull-down: cell ratio 2.67} 1190 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MP0 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l_MP0_t lab=VDD}
C {devices/lab_pin.sym} 180 300 0 0 {name=l_MP0_g lab=QB0}
C {devices/lab_pin.sym} 220 330 0 1 {name=l_MP0_u lab=Q0}
C {devices/lab_pin.sym} 220 300 0 1 {name=l_MP0_b lab=VDD}
T {pull-up: weak for writes, L 0.50 for leakage} 230 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=MPB0 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 1 {name=l_MPB0_t lab=VDD}
C {devices/lab_pin.sym} 500 300 0 0 {name=l_MPB0_g lab=Q0}
C {devices/lab_pin.sym} 540 330 0 1 {name=l_MPB0_u lab=QB0}
C {devices/lab_pin.sym} 540 300 0 1 {name=l_MPB0_b lab=VDD}
T {pull-up: matches MP} 550 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=MA1 L=0.4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 270 0 1 {name=l_MA1_t lab=BL}
C {devices/lab_pin.sym} 820 300 0 0 {name=l_MA1_g lab=WL1}
C {devices/lab_pin.sym} 860 330 0 1 {name=l_MA1_u lab=Q1}
C {devices/lab_pin.sym} 860 300 0 1 {name=l_MA1_b lab=VSS}
T {access: longer than minimum, sets the cell current} 870 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 300 0 0 {name=MAB1 L=0.4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 270 0 1 {name=l_MAB1_t lab=BLB}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l_MAB1_g lab=WL1}
C {devices/lab_pin.sym} 1180 330 0 1 {name=l_MAB1_u lab=QB1}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l_MAB1_b lab=VSS}
T {access: matches MA} 1190 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=l_MN1_t lab=Q1}
C {devices/lab_pin.sym} 180 500 0 0 {name=l_MN1_g lab=QB1}
C {devices/lab_pin.sym} 220 530 0 1 {name=l_MN1_u lab=VSS}
C {devices/lab_pin.sym} 220 500 0 1 {name=l_MN1_b lab=VSS}
T {pull-down: cell ratio 2.67} 230 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 500 0 0 {name=MNB1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 470 0 1 {name=l_MNB1_t lab=QB1}
C {devices/lab_pin.sym} 500 500 0 0 {name=l_MNB1_g lab=Q1}
C {devices/lab_pin.sym} 540 530 0 1 {name=l_MNB1_u lab=VSS}
C {devices/lab_pin.sym} 540 500 0 1 {name=l_MNB1_b lab=VSS}
T {pull-down: cell ratio 2.67} 550 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 500 0 0 {name=MP1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 470 0 1 {name=l_MP1_t lab=VDD}
C {devices/lab_pin.sym} 820 500 0 0 {name=l_MP1_g lab=QB1}
C {devices/lab_pin.sym} 860 530 0 1 {name=l_MP1_u lab=Q1}
C {devices/lab_pin.sym} 860 500 0 1 {name=l_MP1_b lab=VDD}
T {pull-up: weak for writes, L 0.50 for leakage} 870 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 500 0 0 {name=MPB1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 470 0 1 {name=l_MPB1_t lab=VDD}
C {devices/lab_pin.sym} 1140 500 0 0 {name=l_MPB1_g lab=Q1}
C {devices/lab_pin.sym} 1180 530 0 1 {name=l_MPB1_u lab=QB1}
C {devices/lab_pin.sym} 1180 500 0 1 {name=l_MPB1_b lab=VDD}
T {pull-up: matches MP} 1190 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MT L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 1 {name=l_MT_t lab=Q0}
C {devices/lab_pin.sym} 180 700 0 0 {name=l_MT_g lab=CTRL}
C {devices/lab_pin.sym} 220 730 0 1 {name=l_MT_u lab=Q1}
C {devices/lab_pin.sym} 220 700 0 1 {name=l_MT_b lab=VSS}
T {tie: 4x the pull-down's W/L for the dependable ratio} 230 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 700 0 0 {name=MTB L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 670 0 1 {name=l_MTB_t lab=QB0}
C {devices/lab_pin.sym} 500 700 0 0 {name=l_MTB_g lab=CTRL}
C {devices/lab_pin.sym} 540 730 0 1 {name=l_MTB_u lab=QB1}
C {devices/lab_pin.sym} 540 700 0 1 {name=l_MTB_b lab=VSS}
T {tie: matches MT} 550 740 0 0 0.15 0.15 {}
