v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -160 160 0 0 {name=p1 lab=A}
C {devices/opin.sym} 1760 160 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -160 0 0 1 {name=p3 lab=VDDP}
C {devices/iopin.sym} -160 320 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 60 70 0 0 {name=MPt0 L=0.15 W=0.84 nf=1 mult=1 body=VDDP ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 60 250 0 0 {name=MNt0 L=2.5 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 360 70 0 0 {name=MPt1 L=1.5 W=1 nf=1 mult=1 body=VDDP ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 360 250 0 0 {name=MNt1 L=0.15 W=0.84 nf=1 mult=1 body=VSS ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 660 70 0 0 {name=MPt2 L=0.15 W=0.84 nf=1 mult=1 body=VDDP ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 660 250 0 0 {name=MNt2 L=2.5 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 960 70 0 0 {name=MPt3 L=1.5 W=1 nf=1 mult=1 body=VDDP ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 960 250 0 0 {name=MNt3 L=0.15 W=0.84 nf=1 mult=1 body=VSS ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1260 70 0 0 {name=MPo1 L=0.15 W=0.84 nf=1 mult=1 body=VDDP ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 250 0 0 {name=MNo1 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1560 70 0 0 {name=MPo2 L=0.15 W=1.68 nf=1 mult=1 body=VDDP ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1560 250 0 0 {name=MNo2 L=0.15 W=0.84 nf=1 mult=1 body=VSS ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -160 0 80 0 {}
N 80 0 380 0 {}
N 380 0 680 0 {}
N 680 0 980 0 {}
N 980 0 1280 0 {}
N 1280 0 1580 0 {}
N 1580 0 1640 0 {}
N -160 320 80 320 {}
N 80 320 380 320 {}
N 380 320 680 320 {}
N 680 320 980 320 {}
N 980 320 1280 320 {}
N 1280 320 1580 320 {}
N 1580 320 1640 320 {}
N 80 40 80 0 {}
N 80 280 80 320 {}
N 80 100 80 160 {}
N 80 160 80 220 {}
N 40 70 20 70 {}
N 20 70 20 160 {}
N 20 160 20 250 {}
N 20 250 40 250 {}
N -160 160 20 160 {}
N 380 40 380 0 {}
N 380 280 380 320 {}
N 380 100 380 160 {}
N 380 160 380 220 {}
N 340 70 320 70 {}
N 320 70 320 160 {}
N 320 160 320 250 {}
N 320 250 340 250 {}
N 80 160 320 160 {}
N 680 40 680 0 {}
N 680 280 680 320 {}
N 680 100 680 160 {}
N 680 160 680 220 {}
N 640 70 620 70 {}
N 620 70 620 160 {}
N 620 160 620 250 {}
N 620 250 640 250 {}
N 380 160 620 160 {}
N 980 40 980 0 {}
N 980 280 980 320 {}
N 980 100 980 160 {}
N 980 160 980 220 {}
N 940 70 920 70 {}
N 920 70 920 160 {}
N 920 160 920 250 {}
N 920 250 940 250 {}
N 680 160 920 160 {}
N 1280 40 1280 0 {}
N 1280 280 1280 320 {}
N 1280 100 1280 160 {}
N 1280 160 1280 220 {}
N 1240 70 1220 70 {}
N 1220 70 1220 160 {}
N 1220 160 1220 250 {}
N 1220 250 1240 250 {}
N 980 160 1220 160 {}
N 1580 40 1580 0 {}
N 1580 280 1580 320 {}
N 1580 100 1580 160 {}
N 1580 160 1580 220 {}
N 1540 70 1520 70 {}
N 1520 70 1520 160 {}
N 1520 160 1520 250 {}
N 1520 250 1540 250 {}
N 1280 160 1520 160 {}
N 1580 160 1760 160 {}
T {fast reset} 90 98 0 0 0.2 0.2 {}
T {long: slow fall
sets the pulse} 90 278 0 0 0.2 0.2 {}
T {long: slow rise
sets the pulse} 390 98 0 0 0.2 0.2 {}
T {fast reset} 390 278 0 0 0.2 0.2 {}
T {fast reset} 690 98 0 0 0.2 0.2 {}
T {long: slow fall
sets the pulse} 690 278 0 0 0.2 0.2 {}
T {long: slow rise
sets the pulse} 990 98 0 0 0.2 0.2 {}
T {fast reset} 990 278 0 0 0.2 0.2 {}
T {squares the edge} 1290 98 0 0 0.2 0.2 {}
T {squares the edge} 1290 278 0 0 0.2 0.2 {}
T {matches the pull-down} 1590 98 0 0 0.2 0.2 {}
T {drives the control gates} 1590 278 0 0 0.2 0.2 {}
