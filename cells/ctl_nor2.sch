v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 70 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -200 190 0 0 {name=p2 lab=B}
C {devices/opin.sym} 640 300 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -200 0 0 1 {name=p4 lab=VDDP}
C {devices/iopin.sym} -200 440 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 420 70 0 0 {name=MPa L=0.15 W=1.68 nf=1 mult=1 body=VDDP ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 420 190 0 0 {name=MPb L=0.15 W=1.68 nf=1 mult=1 body=VDDP ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 40 370 0 0 {name=MNa L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 280 370 0 0 {name=MNb L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 440 40 440 0 {}
N 440 100 440 160 {}
N 60 400 60 440 {}
N 300 400 300 440 {}
N 60 340 60 300 {}
N 300 340 300 300 {}
N 60 300 300 300 {}
N 300 300 440 300 {}
N 440 300 440 220 {}
N -200 70 0 70 {}
N 0 70 400 70 {}
N 20 370 0 370 {}
N 0 370 0 70 {}
N -200 190 240 190 {}
N 240 190 400 190 {}
N 260 370 240 370 {}
N 240 370 240 190 {}
N -200 0 440 0 {}
N 440 0 500 0 {}
N -200 440 60 440 {}
N 60 440 300 440 {}
N 300 440 500 440 {}
N 440 300 640 300 {}
T {stack of two} 450 98 0 0 0.2 0.2 {}
T {stack of two} 450 218 0 0 0.2 0.2 {}
T {single pull-down} 70 398 0 0 0.2 0.2 {}
T {single pull-down} 310 398 0 0 0.2 0.2 {}
