v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 200 420 0 1 {name=p1 lab=BL}
C {devices/iopin.sym} 600 420 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} 60 160 0 0 {name=p3 lab=PREB}
C {devices/iopin.sym} 100 40 0 1 {name=p4 lab=VDDP}
C {sky130_fd_pr/pfet3_01v8.sym} 220 100 0 1 {name=MPL L=0.15 W=0.84 nf=1 mult=1 body=VDDP ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 580 100 0 0 {name=MPR L=0.15 W=0.84 nf=1 mult=1 body=VDDP ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 400 260 0 0 {name=MEQ L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 100 40 200 40 {}
N 200 40 600 40 {}
N 600 40 600 70 {}
N 200 40 200 70 {}
N 200 130 200 320 {}
N 200 320 200 420 {}
N 600 130 600 200 {}
N 600 200 600 420 {}
N 420 230 420 200 {}
N 420 200 600 200 {}
N 420 290 420 320 {}
N 420 320 200 320 {}
N 60 160 240 160 {}
N 240 100 240 160 {}
N 240 160 380 160 {}
N 380 160 560 160 {}
N 560 160 560 100 {}
N 380 160 380 260 {}
T {precharge: restores a
write swing inside 4 ns
at ss_cold} 20 190 0 0 0.2 0.2 {}
T {precharge:
matches MPL} 615 145 0 0 0.2 0.2 {}
T {equaliser: evens out the two
precharge devices} 220 345 0 0 0.2 0.2 {}
