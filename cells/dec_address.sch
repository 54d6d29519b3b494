v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -160 160 0 0 {name=p1 lab=A}
C {devices/opin.sym} 620 160 0 0 {name=p2 lab=TRUE}
C {devices/opin.sym} 620 600 0 0 {name=p3 lab=COMPLEMENT}
C {devices/iopin.sym} -160 0 0 1 {name=p4 lab=VDDP}
C {devices/iopin.sym} -160 760 0 1 {name=p5 lab=VSS}
C {devices/lab_pin.sym} -40 320 0 0 {name=l0 lab=VSS}
C {devices/lab_pin.sym} -40 440 0 0 {name=l1 lab=VDDP}
C {sky130_fd_pr/pfet3_01v8.sym} 60 70 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 body=VDDP ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 60 250 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 360 70 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 body=VDDP ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 360 250 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 360 510 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 body=VDDP ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 360 690 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -160 0 80 0 {}
N 80 0 380 0 {}
N 380 0 440 0 {}
N -40 320 80 320 {}
N 80 320 380 320 {}
N 380 320 440 320 {}
N -40 440 380 440 {}
N 380 440 440 440 {}
N -160 760 380 760 {}
N 380 760 440 760 {}
N 80 40 80 0 {}
N 80 280 80 320 {}
N 80 100 80 160 {}
N 80 160 80 220 {}
N 40 70 20 70 {}
N 20 70 20 160 {}
N 20 160 20 250 {}
N 20 250 40 250 {}
N 380 40 380 0 {}
N 380 280 380 320 {}
N 380 100 380 160 {}
N 380 160 380 220 {}
N 340 70 320 70 {}
N 320 70 320 160 {}
N 320 160 320 250 {}
N 320 250 340 250 {}
N 380 480 380 440 {}
N 380 720 380 760 {}
N 380 540 380 600 {}
N 380 600 380 660 {}
N 340 510 320 510 {}
N 320 510 320 600 {}
N 320 600 320 690 {}
N 320 690 340 690 {}
N -160 160 -80 160 {}
N -80 160 20 160 {}
N -80 160 -80 600 {}
N -80 600 320 600 {}
N 80 160 320 160 {}
N 380 160 620 160 {}
N 380 600 620 600 {}
T {twice the n} 90 98 0 0 0.2 0.2 {}
T {input stage:
minimum load on A} 90 278 0 0 0.2 0.2 {}
T {twice the n} 390 98 0 0 0.2 0.2 {}
T {drives a 50 um line of
small gates, settled
before WLEN} 390 278 0 0 0.2 0.2 {}
T {twice the n} 390 538 0 0 0.2 0.2 {}
T {matches the true
line's driver} 390 718 0 0 0.2 0.2 {}
