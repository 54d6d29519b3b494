v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 250 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -200 370 0 0 {name=p2 lab=BLOCK}
C {devices/opin.sym} 1000 220 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -200 0 0 1 {name=p4 lab=VDDP}
C {devices/iopin.sym} -200 440 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 40 70 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 body=VDDP ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 280 70 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 body=VDDP ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 420 250 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 body=VSS ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 420 370 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 body=VSS ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 760 70 0 0 {name=M6 L=0.15 W=16 nf=1 mult=1 body=VDDP ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 760 370 0 0 {name=M5 L=0.15 W=8 nf=1 mult=1 body=VSS ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 60 40 60 0 {}
N 300 40 300 0 {}
N 440 280 440 340 {}
N 440 400 440 440 {}
N 60 100 60 140 {}
N 300 100 300 140 {}
N 60 140 300 140 {}
N 300 140 440 140 {}
N 440 140 440 220 {}
N -200 250 0 250 {}
N 0 250 400 250 {}
N 20 70 0 70 {}
N 0 70 0 250 {}
N -200 370 240 370 {}
N 240 370 400 370 {}
N 260 70 240 70 {}
N 240 70 240 370 {}
N 780 40 780 0 {}
N 780 400 780 440 {}
N 780 100 780 220 {}
N 780 220 780 340 {}
N 740 70 720 70 {}
N 720 70 720 140 {}
N 720 140 720 370 {}
N 720 370 740 370 {}
N -200 0 60 0 {}
N 60 0 300 0 {}
N 300 0 780 0 {}
N 780 0 840 0 {}
N -200 440 440 440 {}
N 440 440 780 440 {}
N 780 440 840 440 {}
N 440 140 720 140 {}
N 780 220 1000 220 {}
T {rise as the
stack's fall} 70 98 0 0 0.2 0.2 {}
T {holds an idle
block off} 310 98 0 0 0.2 0.2 {}
T {A next to the output:
edges start at once} 450 278 0 0 0.2 0.2 {}
T {block select,
settled before WLEN} 450 398 0 0 0.2 0.2 {}
T {twice the n} 790 98 0 0 0.2 0.2 {}
T {four pair gates on
25 um of met2:
edges near 25 ps} 790 398 0 0 0.2 0.2 {}
