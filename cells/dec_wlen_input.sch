v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -160 160 0 0 {name=p1 lab=A}
C {devices/opin.sym} 560 160 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -160 0 0 1 {name=p3 lab=VDDP}
C {devices/iopin.sym} -160 320 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 60 70 0 0 {name=M2 L=0.15 W=2.52 nf=1 mult=1 body=VDDP ad=0.7308 pd=5.62 as=0.7308 ps=5.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 60 250 0 0 {name=M1 L=0.15 W=1.26 nf=1 mult=1 body=VSS ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 360 70 0 0 {name=M4 L=0.15 W=8 nf=1 mult=1 body=VDDP ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 360 250 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 body=VSS ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -160 0 80 0 {}
N 80 0 380 0 {}
N 380 0 440 0 {}
N -160 320 80 320 {}
N 80 320 380 320 {}
N 380 320 440 320 {}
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
N 380 160 560 160 {}
T {twice the n} 90 98 0 0 0.2 0.2 {}
T {light load on the
control's WLEN gate} 90 278 0 0 0.2 0.2 {}
T {twice the n} 390 98 0 0 0.2 0.2 {}
T {sharp edges into the rise
delay and the early line} 390 278 0 0 0.2 0.2 {}
