v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -160 300 0 0 {name=p1 lab=PAIRB}
C {devices/ipin.sym} -160 -40 0 0 {name=p2 lab=SELECT}
C {devices/ipin.sym} 300 530 0 0 {name=p7 lab=SELECTB}
C {devices/ipin.sym} 1440 530 0 0 {name=p3 lab=CLAMP}
C {devices/opin.sym} 1800 300 0 0 {name=p4 lab=WL}
C {devices/iopin.sym} 540 -80 0 1 {name=p5 lab=VDDP}
C {devices/iopin.sym} -160 600 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 60 70 0 0 {name=M2 L=0.15 W=8 nf=1 mult=1 body=VDDP ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 60 530 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 body=VSS ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 520 70 0 0 {name=M5 L=0.15 W=20 nf=1 mult=1 body=VDDP ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 900 410 0 0 {name=M3 L=0.15 W=10 nf=1 mult=1 body=VSS ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1240 70 0 0 {name=M8 L=0.15 W=40 nf=1 mult=1 body=VDDP ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1240 530 0 0 {name=M7 L=0.15 W=10 nf=1 mult=1 body=VSS ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 360 530 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1540 530 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 80 40 80 -40 {}
N -160 -40 80 -40 {}
N 80 560 80 600 {}
N 80 100 80 410 {}
N 80 410 80 500 {}
N 40 70 20 70 {}
N 20 70 20 300 {}
N 20 300 20 530 {}
N 20 530 40 530 {}
N 540 40 540 0 {}
N 540 100 540 140 {}
N 540 140 920 140 {}
N 920 140 920 380 {}
N 80 410 380 410 {}
N 380 410 480 410 {}
N 380 410 380 500 {}
N 380 560 380 600 {}
N 300 530 340 530 {}
N 920 440 920 600 {}
N 480 410 880 410 {}
N 500 70 480 70 {}
N 480 70 480 410 {}
N 1260 40 1260 0 {}
N 1260 560 1260 600 {}
N 1260 100 1260 300 {}
N 1260 300 1260 500 {}
N 1220 70 1200 70 {}
N 1200 70 1200 140 {}
N 1200 140 1200 530 {}
N 1200 530 1220 530 {}
N 920 140 1200 140 {}
N 1260 300 1560 300 {}
N 1560 300 1800 300 {}
N 1560 500 1560 300 {}
N 1560 560 1560 600 {}
N -160 300 20 300 {}
N 1440 530 1520 530 {}
N 540 -80 540 0 {}
N 540 0 1260 0 {}
N 1260 0 1600 0 {}
N -160 600 80 600 {}
N 80 600 380 600 {}
N 380 600 920 600 {}
N 920 600 1260 600 {}
N 1260 600 1560 600 {}
N 1560 600 1600 600 {}
T {twice the n; source on
SELECT: only the selected
row's stage rises} 90 98 0 0 0.2 0.2 {}
T {fan-out 2.5 into the
inverter: passes
short pulses} 90 558 0 0 0.2 0.2 {}
T {WL fall delay
equal to its rise} 550 98 0 0 0.2 0.2 {}
T {holds an unselected
row's stage low;
minimum: leakage only} 390 558 0 0 0.2 0.2 {}
T {one device: a sharp
WLB fall} 930 438 0 0 0.2 0.2 {}
T {far-column rise near 30 ps,
self-loaded beyond} 1270 98 0 0 0.2 0.2 {}
T {WL below 0.3 V soon
after WLEN falls} 1270 558 0 0 0.2 0.2 {}
T {clamp, gate on VDD:
sinks the floating
driver's leakage} 1570 558 0 0 0.2 0.2 {}
