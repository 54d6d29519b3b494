v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {EARLY next to the output: the pulse ends without charging N1} 245 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 0 {name=M2 L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {LATE starts the pulse} 565 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=M3 L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static pair select} 885 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 100 0 0 {name=M4 L=0.15 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {rise as fast as the three-high fall} 1205 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 320 0 0 {name=M5 L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {ends the pulse} 245 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 320 0 0 {name=M6 L=0.15 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=Y}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=EARLY}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=N1}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 540 70 0 1 {name=l5 lab=N1}
C {devices/lab_pin.sym} 500 100 0 0 {name=l6 lab=LATE}
C {devices/lab_pin.sym} 540 130 0 1 {name=l7 lab=N2}
C {devices/lab_pin.sym} 540 100 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 860 70 0 1 {name=l9 lab=N2}
C {devices/lab_pin.sym} 820 100 0 0 {name=l10 lab=PAIR}
C {devices/lab_pin.sym} 860 130 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 860 100 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 1180 70 0 1 {name=l13 lab=VDDP}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l14 lab=LATE}
C {devices/lab_pin.sym} 1180 130 0 1 {name=l15 lab=Y}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l16 lab=VDDP}
C {devices/lab_pin.sym} 220 290 0 1 {name=l17 lab=VDDP}
C {devices/lab_pin.sym} 180 320 0 0 {name=l18 lab=EARLY}
C {devices/lab_pin.sym} 220 350 0 1 {name=l19 lab=Y}
C {devices/lab_pin.sym} 220 320 0 1 {name=l20 lab=VDDP}
C {devices/lab_pin.sym} 540 290 0 1 {name=l21 lab=VDDP}
C {devices/lab_pin.sym} 500 320 0 0 {name=l22 lab=PAIR}
C {devices/lab_pin.sym} 540 350 0 1 {name=l23 lab=Y}
C {devices/lab_pin.sym} 540 320 0 1 {name=l24 lab=VDDP}
C {devices/ipin.sym} -100 -100 0 0 {name=p1 lab=PAIR}
C {devices/ipin.sym} -100 -60 0 0 {name=p2 lab=EARLY}
C {devices/ipin.sym} -100 -20 0 0 {name=p3 lab=LATE}
C {devices/opin.sym} -100 20 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} -100 60 0 0 {name=p5 lab=VDDP}
C {devices/iopin.sym} -100 100 0 0 {name=p6 lab=VSS}
