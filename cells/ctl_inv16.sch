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
C {sky130_fd_pr/pfet3_01v8.sym} 60 70 0 0 {name=MP L=0.15 W=13.44 nf=8 mult=1 body=VDDP ad=1.949 pd=15.76 as=2.436 ps=19.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 60 250 0 0 {name=MN L=0.15 W=6.72 nf=4 mult=1 body=VSS ad=0.9744 pd=7.88 as=1.462 ps=11.82 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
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
T {matches the pull-down} 90 98 0 0 0.2 0.2 {}
T {drives a 16-column line} 90 278 0 0 0.2 0.2 {}
