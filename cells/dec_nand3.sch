v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 250 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -200 370 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -200 490 0 0 {name=p3 lab=C}
C {devices/opin.sym} 880 140 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} -200 0 0 1 {name=p5 lab=VDDP}
C {devices/iopin.sym} -200 560 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 40 70 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 280 70 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 520 70 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 660 250 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 660 370 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 660 490 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 60 40 60 0 {}
N 300 40 300 0 {}
N 540 40 540 0 {}
N 680 280 680 340 {}
N 680 400 680 460 {}
N 680 520 680 560 {}
N 60 100 60 140 {}
N 300 100 300 140 {}
N 540 100 540 140 {}
N 60 140 300 140 {}
N 300 140 540 140 {}
N 540 140 680 140 {}
N 680 140 680 220 {}
N -200 250 0 250 {}
N 0 250 640 250 {}
N 20 70 0 70 {}
N 0 70 0 250 {}
N -200 370 240 370 {}
N 240 370 640 370 {}
N 260 70 240 70 {}
N 240 70 240 370 {}
N -200 490 480 490 {}
N 480 490 640 490 {}
N 500 70 480 70 {}
N 480 70 480 490 {}
N -200 0 60 0 {}
N 60 0 300 0 {}
N 300 0 540 0 {}
N 540 0 740 0 {}
N -200 560 680 560 {}
N 680 560 740 560 {}
N 680 140 880 140 {}
T {minimum: one small
inverter behind it} 70 98 0 0 0.2 0.2 {}
T {as M4} 310 98 0 0 0.2 0.2 {}
T {as M4} 550 98 0 0 0.2 0.2 {}
T {three in series, minimum:
the gate is on each address
line four times} 690 278 0 0 0.2 0.2 {}
T {as M1} 690 398 0 0 0.2 0.2 {}
T {as M1} 690 518 0 0 0.2 0.2 {}
