v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 900 0 0 {name=p1 lab=SO}
C {devices/ipin.sym} -500 0 0 0 {name=p2 lab=SOB}
C {devices/opin.sym} 1300 1160 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -500 -400 0 1 {name=p4 lab=VDDP}
C {devices/iopin.sym} -500 -360 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -300 -90 0 0 {name=MPset L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -300 90 0 0 {name=MNset L=0.15 W=0.84 nf=1 mult=1 body=VSS ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -140 0 1 {name=l2 lab=VDDP}
C {devices/lab_pin.sym} -280 160 0 1 {name=l3 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -300 810 0 0 {name=MPclr L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -300 990 0 0 {name=MNclr L=0.15 W=0.84 nf=1 mult=1 body=VSS ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 760 0 1 {name=l6 lab=VDDP}
C {devices/lab_pin.sym} -280 1060 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 380 0 0 0 {name=MPlba L=0.15 W=1.68 nf=1 mult=1 body=VDDP ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 380 120 0 0 {name=MPlbb L=0.15 W=1.68 nf=1 mult=1 body=VDDP ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 320 0 0 {name=MNlba L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 240 320 0 0 {name=MNlbb L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -50 0 1 {name=l12 lab=VDDP}
C {devices/lab_pin.sym} 20 390 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 260 390 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 380 900 0 0 {name=MPlqa L=0.15 W=1.68 nf=1 mult=1 body=VDDP ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 380 1020 0 0 {name=MPlqb L=0.15 W=1.68 nf=1 mult=1 body=VDDP ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 1220 0 0 {name=MNlqa L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 240 1220 0 0 {name=MNlqb L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 850 0 1 {name=l19 lab=VDDP}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 260 1290 0 1 {name=l21 lab=VSS}
C {devices/lab_wire.sym} 520 1160 0 0 {name=n22 sig_type=std_logic lab=held}
C {devices/lab_wire.sym} 520 260 0 0 {name=n23 sig_type=std_logic lab=heldb}
C {sky130_fd_pr/pfet3_01v8.sym} 800 1070 0 0 {name=MPd1 L=0.15 W=0.84 nf=1 mult=1 body=VDDP ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 800 1250 0 0 {name=MNd1 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1020 0 1 {name=l26 lab=VDDP}
C {devices/lab_pin.sym} 820 1320 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 1070 0 0 {name=MPd2 L=0.15 W=3.36 nf=2 mult=1 body=VDDP ad=0.4872 pd=3.94 as=0.9744 ps=7.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 1250 0 0 {name=MNd2 L=0.15 W=1.68 nf=2 mult=1 body=VSS ad=0.2436 pd=2.26 as=0.4872 ps=4.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1020 0 1 {name=l30 lab=VDDP}
C {devices/lab_pin.sym} 1120 1320 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} -420 -400 0 1 {name=l32 lab=VDDP}
C {devices/lab_pin.sym} -420 -360 0 1 {name=l33 lab=VSS}
N -280 -120 -280 -140 {}
N -280 120 -280 160 {}
N -280 -60 -280 0 {}
N -280 0 -280 60 {}
N -320 -90 -340 -90 {}
N -340 -90 -340 0 {}
N -340 0 -340 90 {}
N -340 90 -320 90 {}
N -280 780 -280 760 {}
N -280 1020 -280 1060 {}
N -280 840 -280 900 {}
N -280 900 -280 960 {}
N -320 810 -340 810 {}
N -340 810 -340 900 {}
N -340 900 -340 990 {}
N -340 990 -320 990 {}
N 400 -30 400 -50 {}
N 400 30 400 90 {}
N 20 350 20 390 {}
N 260 350 260 390 {}
N 20 290 20 260 {}
N 260 290 260 260 {}
N 20 260 260 260 {}
N 260 260 400 260 {}
N 400 260 400 150 {}
N -20 320 -40 320 {}
N -40 320 -40 0 {}
N -40 0 360 0 {}
N 220 320 200 320 {}
N 200 320 200 120 {}
N 200 120 360 120 {}
N 400 870 400 850 {}
N 400 930 400 990 {}
N 20 1250 20 1290 {}
N 260 1250 260 1290 {}
N 20 1190 20 1160 {}
N 260 1190 260 1160 {}
N 20 1160 260 1160 {}
N 260 1160 400 1160 {}
N 400 1160 400 1050 {}
N -20 1220 -40 1220 {}
N -40 1220 -40 900 {}
N -40 900 360 900 {}
N 220 1220 200 1220 {}
N 200 1220 200 1020 {}
N 200 1020 300 1020 {}
N 300 1020 360 1020 {}
N -280 0 -40 0 {}
N -280 900 -40 900 {}
N 400 1160 520 1160 {}
N 520 1160 640 1160 {}
N 640 1160 640 700 {}
N 640 700 200 700 {}
N 200 700 200 320 {}
N 400 260 520 260 {}
N 520 260 560 260 {}
N 560 260 560 640 {}
N 560 640 300 640 {}
N 300 640 300 1020 {}
N 820 1040 820 1020 {}
N 820 1280 820 1320 {}
N 820 1100 820 1160 {}
N 820 1160 820 1220 {}
N 780 1070 760 1070 {}
N 760 1070 760 1160 {}
N 760 1160 760 1250 {}
N 760 1250 780 1250 {}
N 1120 1040 1120 1020 {}
N 1120 1280 1120 1320 {}
N 1120 1100 1120 1160 {}
N 1120 1160 1120 1220 {}
N 1080 1070 1060 1070 {}
N 1060 1070 1060 1160 {}
N 1060 1160 1060 1250 {}
N 1060 1250 1080 1250 {}
N 640 1160 760 1160 {}
N 820 1160 1060 1160 {}
N -500 900 -340 900 {}
N -500 0 -340 0 {}
N 1120 1160 1300 1160 {}
N -500 -400 -420 -400 {}
N -500 -360 -420 -360 {}
T {weak, sets the
low threshold} -270 -62 0 0 0.2 0.2 {}
T {low threshold: ignores
the latch's common dip} -270 118 0 0 0.2 0.2 {}
T {weak, sets the
low threshold} -270 838 0 0 0.2 0.2 {}
T {low threshold: ignores
the latch's common dip} -270 1018 0 0 0.2 0.2 {}
T {stack of two} 410 28 0 0 0.2 0.2 {}
T {stack of two} 410 148 0 0 0.2 0.2 {}
T {latch} 30 348 0 0 0.2 0.2 {}
T {latch} 270 348 0 0 0.2 0.2 {}
T {stack of two} 410 928 0 0 0.2 0.2 {}
T {stack of two} 410 1048 0 0 0.2 0.2 {}
T {latch} 30 1248 0 0 0.2 0.2 {}
T {latch} 270 1248 0 0 0.2 0.2 {}
T {The latch nodes are held and heldb, never q:
SPICE names are case-blind and Q is the port.} 700 400 0 0 0.2 0.2 {}
T {matches the pull-down} 830 1098 0 0 0.2 0.2 {}
T {isolates the latch} 830 1278 0 0 0.2 0.2 {}
T {matches the pull-down} 1130 1098 0 0 0.2 0.2 {}
T {20 fF pin load} 1130 1278 0 0 0.2 0.2 {}
