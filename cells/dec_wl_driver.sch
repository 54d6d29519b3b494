v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by cells/typeset.py from its table; edit the table, not this file} 0 -120 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=PAIRB}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=SELECT}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=CLAMP}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=WL}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=VDDP}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l_M1_t lab=PAIR}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_M1_g lab=PAIRB}
C {devices/lab_pin.sym} 220 130 0 1 {name=l_M1_u lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l_M1_b lab=VSS}
T {fan-out 3 into the NAND: passes short pulses} 230 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=M2 L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 70 0 1 {name=l_M2_t lab=VDDP}
C {devices/lab_pin.sym} 500 100 0 0 {name=l_M2_g lab=PAIRB}
C {devices/lab_pin.sym} 540 130 0 1 {name=l_M2_u lab=PAIR}
C {devices/lab_pin.sym} 540 100 0 1 {name=l_M2_b lab=VDDP}
T {twice the n} 550 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=M3 L=0.15 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 70 0 1 {name=l_M3_t lab=WLB}
C {devices/lab_pin.sym} 820 100 0 0 {name=l_M3_g lab=PAIR}
C {devices/lab_pin.sym} 860 130 0 1 {name=l_M3_u lab=N1}
C {devices/lab_pin.sym} 860 100 0 1 {name=l_M3_b lab=VSS}
T {pair next to the output, select static} 870 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 100 0 0 {name=M4 L=0.15 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 70 0 1 {name=l_M4_t lab=N1}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l_M4_g lab=SELECT}
C {devices/lab_pin.sym} 1180 130 0 1 {name=l_M4_u lab=VSS}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l_M4_b lab=VSS}
T {two in series: a sharp WLB fall} 1190 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M5 L=0.15 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l_M5_t lab=VDDP}
C {devices/lab_pin.sym} 180 300 0 0 {name=l_M5_g lab=PAIR}
C {devices/lab_pin.sym} 220 330 0 1 {name=l_M5_u lab=WLB}
C {devices/lab_pin.sym} 220 300 0 1 {name=l_M5_b lab=VDDP}
T {WL fall delay equal to its rise} 230 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 1 {name=l_M6_t lab=VDDP}
C {devices/lab_pin.sym} 500 300 0 0 {name=l_M6_g lab=SELECT}
C {devices/lab_pin.sym} 540 330 0 1 {name=l_M6_u lab=WLB}
C {devices/lab_pin.sym} 540 300 0 1 {name=l_M6_b lab=VDDP}
T {only holds an unselected row off} 550 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=M7 L=0.15 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 270 0 1 {name=l_M7_t lab=WL}
C {devices/lab_pin.sym} 820 300 0 0 {name=l_M7_g lab=WLB}
C {devices/lab_pin.sym} 860 330 0 1 {name=l_M7_u lab=VSS}
C {devices/lab_pin.sym} 860 300 0 1 {name=l_M7_b lab=VSS}
T {WL below 0.3 V soon after WLEN falls} 870 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 300 0 0 {name=M8 L=0.15 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 270 0 1 {name=l_M8_t lab=VDDP}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l_M8_g lab=WLB}
C {devices/lab_pin.sym} 1180 330 0 1 {name=l_M8_u lab=WL}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l_M8_b lab=VDDP}
T {far-column rise near 30 ps, self-loaded beyond} 1190 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=l_M9_t lab=WL}
C {devices/lab_pin.sym} 180 500 0 0 {name=l_M9_g lab=CLAMP}
C {devices/lab_pin.sym} 220 530 0 1 {name=l_M9_u lab=VSS}
C {devices/lab_pin.sym} 220 500 0 1 {name=l_M9_b lab=VSS}
T {clamp, gate on VDD: sinks the floating driver's leakage} 230 540 0 0 0.15 0.15 {}
