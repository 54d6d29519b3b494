v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -160 160 0 0 {name=p1 lab=A}
C {devices/opin.sym} 220 160 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -160 0 0 1 {name=p3 lab=VDDP}
C {devices/iopin.sym} -160 320 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 60 70 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 body=VDDP ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 60 250 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -160 0 80 0 {}
N 80 0 160 0 {}
N -160 320 80 320 {}
N 80 320 160 320 {}
N 80 40 80 0 {}
N 80 280 80 320 {}
N 80 100 80 160 {}
N 80 160 80 220 {}
N 40 70 20 70 {}
N 20 70 20 160 {}
N 20 160 20 250 {}
N 20 250 40 250 {}
N -160 160 20 160 {}
N 80 160 220 160 {}
T {twice the n} 90 98 0 0 0.2 0.2 {}
T {static pair line: minimum size} 90 278 0 0 0.2 0.2 {}
