v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 460 0 0 {name=p1 lab=SO}
C {devices/ipin.sym} -200 -100 0 0 {name=p2 lab=SOB}
C {devices/opin.sym} 800 540 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -200 -360 0 1 {name=p4 lab=VDDP}
C {devices/iopin.sym} -200 -320 0 1 {name=p5 lab=VSS}
C {devices/lab_pin.sym} -120 -360 0 1 {name=l1 lab=VDDP}
C {devices/lab_pin.sym} -120 -320 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -100 0 0 {name=MPset L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 240 -100 0 1 {name=MPheld L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 30 0 0 {name=MNset L=0.15 W=0.84 nf=1 mult=1 body=VSS ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 140 120 0 1 {name=MNheld L=0.15 W=0.84 nf=1 mult=1 body=VSS ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l3 lab=VDDP}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l4 lab=VDDP}
C {devices/lab_pin.sym} 120 170 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 0 460 0 0 {name=MPclr L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 240 460 0 1 {name=MPheldb L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 590 0 0 {name=MNclr L=0.15 W=0.84 nf=1 mult=1 body=VSS ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 140 680 0 1 {name=MNheldb L=0.15 W=0.84 nf=1 mult=1 body=VSS ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l6 lab=VDDP}
C {devices/lab_pin.sym} 220 410 0 1 {name=l7 lab=VDDP}
C {devices/lab_pin.sym} 120 730 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 600 490 0 0 {name=MPq L=0.15 W=1.68 nf=1 mult=1 body=VDDP ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 600 590 0 0 {name=MNq L=0.15 W=0.84 nf=1 mult=1 body=VSS ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 440 0 1 {name=l9 lab=VDDP}
C {devices/lab_pin.sym} 620 640 0 1 {name=l10 lab=VSS}
C {devices/lab_wire.sym} 300 -20 0 0 {name=n1 sig_type=std_logic lab=held}
C {devices/lab_wire.sym} 500 540 0 0 {name=n2 sig_type=std_logic lab=heldb}
N -200 -100 -60 -100 {}
N -60 -100 -20 -100 {}
N -60 -100 -60 30 {}
N -60 30 80 30 {}
N 20 -130 20 -150 {}
N 220 -130 220 -150 {}
N 20 -70 20 -20 {}
N 220 -70 220 -20 {}
N 20 -20 120 -20 {}
N 120 -20 220 -20 {}
N 120 -20 120 0 {}
N 120 60 120 90 {}
N 120 150 120 170 {}
N -200 460 -60 460 {}
N -60 460 -20 460 {}
N -60 460 -60 590 {}
N -60 590 80 590 {}
N 20 430 20 410 {}
N 220 430 220 410 {}
N 20 490 20 540 {}
N 220 490 220 540 {}
N 20 540 120 540 {}
N 120 540 220 540 {}
N 120 540 120 560 {}
N 120 620 120 650 {}
N 120 710 120 730 {}
N 220 -20 340 -20 {}
N 340 -20 340 460 {}
N 340 460 260 460 {}
N 340 460 340 680 {}
N 340 680 160 680 {}
N 220 540 420 540 {}
N 420 540 420 120 {}
N 420 120 160 120 {}
N 420 120 420 -100 {}
N 420 -100 260 -100 {}
N 420 540 560 540 {}
N 560 490 560 540 {}
N 560 540 560 590 {}
N 560 490 580 490 {}
N 560 590 580 590 {}
N 620 460 620 440 {}
N 620 620 620 640 {}
N 620 520 620 540 {}
N 620 540 620 560 {}
N 620 540 800 540 {}
T {weak: trip point under
the sense outputs' common dip} -220 -170 0 0 0.2 0.2 {}
T {keeper, no contention} 260 -170 0 0 0.2 0.2 {}
T {stack of two, twice
MPset: low trip point} 150 10 0 0 0.2 0.2 {}
T {matches MNset} 170 130 0 0 0.2 0.2 {}
T {weak: trip point under
the sense outputs' common dip} -220 390 0 0 0.2 0.2 {}
T {keeper, no contention} 260 390 0 0 0.2 0.2 {}
T {stack of two, twice
MPclr: low trip point} 150 570 0 0 0.2 0.2 {}
T {matches MNclr} 170 690 0 0 0.2 0.2 {}
T {20 fF pin load} 650 470 0 0 0.2 0.2 {}
T {half of MPq} 650 600 0 0 0.2 0.2 {}
T {held = nand(SOB, heldb)} -200 -250 0 0 0.25 0.25 {}
T {heldb = nand(SO, held), Q = not heldb} -200 310 0 0 0.25 0.25 {}
T {The latch nodes are held and heldb, never q:
SPICE names are case-blind and Q is the port.} 460 200 0 0 0.2 0.2 {}
