v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fan-out 4 into the NAND} 245 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=M2 L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twice the n} 565 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=M3 L=0.15 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pair next to the output, select static} 885 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 100 0 0 {name=M4 L=0.15 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series: a sharp WLB fall} 1205 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 320 0 0 {name=M5 L=0.15 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {WL fall delay equal to its rise} 245 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 320 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {only holds an unselected row off} 565 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 320 0 0 {name=M7 L=0.15 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {WL below 0.3 V soon after WLEN falls} 885 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 320 0 0 {name=M8 L=0.15 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {far-column rise near 30 ps, self-loaded beyond} 1205 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clamp, gate on VDD: sinks the floating driver's leakage} 245 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=PAIR}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=PAIRB}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 540 70 0 1 {name=l5 lab=VDDP}
C {devices/lab_pin.sym} 500 100 0 0 {name=l6 lab=PAIRB}
C {devices/lab_pin.sym} 540 130 0 1 {name=l7 lab=PAIR}
C {devices/lab_pin.sym} 540 100 0 1 {name=l8 lab=VDDP}
C {devices/lab_pin.sym} 860 70 0 1 {name=l9 lab=WLB}
C {devices/lab_pin.sym} 820 100 0 0 {name=l10 lab=PAIR}
C {devices/lab_pin.sym} 860 130 0 1 {name=l11 lab=N1}
C {devices/lab_pin.sym} 860 100 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 1180 70 0 1 {name=l13 lab=N1}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l14 lab=SELECT}
C {devices/lab_pin.sym} 1180 130 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 220 290 0 1 {name=l17 lab=VDDP}
C {devices/lab_pin.sym} 180 320 0 0 {name=l18 lab=PAIR}
C {devices/lab_pin.sym} 220 350 0 1 {name=l19 lab=WLB}
C {devices/lab_pin.sym} 220 320 0 1 {name=l20 lab=VDDP}
C {devices/lab_pin.sym} 540 290 0 1 {name=l21 lab=VDDP}
C {devices/lab_pin.sym} 500 320 0 0 {name=l22 lab=SELECT}
C {devices/lab_pin.sym} 540 350 0 1 {name=l23 lab=WLB}
C {devices/lab_pin.sym} 540 320 0 1 {name=l24 lab=VDDP}
C {devices/lab_pin.sym} 860 290 0 1 {name=l25 lab=WL}
C {devices/lab_pin.sym} 820 320 0 0 {name=l26 lab=WLB}
C {devices/lab_pin.sym} 860 350 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 860 320 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 1180 290 0 1 {name=l29 lab=VDDP}
C {devices/lab_pin.sym} 1140 320 0 0 {name=l30 lab=WLB}
C {devices/lab_pin.sym} 1180 350 0 1 {name=l31 lab=WL}
C {devices/lab_pin.sym} 1180 320 0 1 {name=l32 lab=VDDP}
C {devices/lab_pin.sym} 220 510 0 1 {name=l33 lab=WL}
C {devices/lab_pin.sym} 180 540 0 0 {name=l34 lab=CLAMP}
C {devices/lab_pin.sym} 220 570 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 220 540 0 1 {name=l36 lab=VSS}
C {devices/ipin.sym} -100 -100 0 0 {name=p1 lab=PAIRB}
C {devices/ipin.sym} -100 -60 0 0 {name=p2 lab=SELECT}
C {devices/ipin.sym} -100 -20 0 0 {name=p3 lab=CLAMP}
C {devices/opin.sym} -100 20 0 0 {name=p4 lab=WL}
C {devices/iopin.sym} -100 60 0 0 {name=p5 lab=VDDP}
C {devices/iopin.sym} -100 100 0 0 {name=p6 lab=VSS}
