v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -160 70 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -160 190 0 0 {name=p2 lab=BOTH}
C {devices/ipin.sym} -160 530 0 0 {name=p3 lab=BLOCK}
C {devices/opin.sym} 1280 300 0 0 {name=p4 lab=Y}
C {devices/opin.sym} 1280 200 0 0 {name=p7 lab=YB}
C {devices/lab_pin.sym} 960 270 0 0 {name=l10 sig_type=std_logic lab=YB}
C {devices/iopin.sym} -160 0 0 1 {name=p5 lab=VDDP}
C {devices/iopin.sym} -160 600 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 200 70 0 0 {name=M4 L=0.15 W=0.65 nf=1 mult=1 body=VDDP ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 200 190 0 0 {name=M5 L=0.15 W=0.65 nf=1 mult=1 body=VDDP ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 680 70 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 200 370 0 0 {name=M1 L=0.15 W=1.68 nf=1 mult=1 body=VSS ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 440 370 0 0 {name=M2 L=0.15 W=1.68 nf=1 mult=1 body=VSS ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 440 530 0 0 {name=M3 L=0.15 W=1.68 nf=1 mult=1 body=VSS ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 460 450 0 1 {name=n6 sig_type=std_logic lab=N1}
C {sky130_fd_pr/pfet3_01v8.sym} 1020 70 0 0 {name=M8 L=0.15 W=12 nf=1 mult=1 body=VDDP ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1020 530 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 body=VSS ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l9 lab=BLOCK}
N 220 40 220 0 {}
N 700 40 700 0 {}
N 220 100 220 160 {}
N 220 220 220 270 {}
N 700 100 700 270 {}
N 220 340 220 270 {}
N 460 340 460 270 {}
N 220 400 220 440 {}
N 220 440 460 440 {}
N 460 400 460 440 {}
N 460 440 460 450 {}
N 460 450 460 500 {}
N 460 560 460 600 {}
N 1040 40 1040 0 {}
N 1040 560 1040 600 {}
N 1040 100 1040 300 {}
N 1040 300 1040 500 {}
N 1000 70 980 70 {}
N 980 70 980 270 {}
N 980 270 980 530 {}
N 980 530 1000 530 {}
N 220 270 460 270 {}
N 460 270 700 270 {}
N 700 270 960 270 {}
N 960 270 980 270 {}
N 1040 300 1280 300 {}
N -160 70 160 70 {}
N 160 70 180 70 {}
N 160 70 160 370 {}
N 160 370 180 370 {}
N -160 190 100 190 {}
N 100 190 180 190 {}
N 100 190 100 480 {}
N 100 480 400 480 {}
N 400 480 400 370 {}
N 400 370 420 370 {}
N -160 530 420 530 {}
N 660 70 620 70 {}
N -160 0 220 0 {}
N 220 0 700 0 {}
N 700 0 1040 0 {}
N 1040 0 1100 0 {}
N -160 600 460 600 {}
N 460 600 1040 600 {}
N 1040 600 1100 600 {}
T {two in series,
small on A0} 230 98 0 0 0.2 0.2 {}
T {as M4} 230 218 0 0 0.2 0.2 {}
T {block off: static,
minimum on A3} 710 98 0 0 0.2 0.2 {}
T {row select: pulls down
the output p's 12 um gate} 230 398 0 0 0.2 0.2 {}
T {as M1} 470 398 0 0 0.2 0.2 {}
T {block: the idle block's
lines stay low as A0 moves} 470 558 0 0 0.2 0.2 {}
T {supply of the selected
row's first stage: in
series with its 8 um p} 1050 98 0 0 0.2 0.2 {}
T {4 drivers on a 25 um line;
the fall only deselects;
YB turns their keepers on} 1050 558 0 0 0.2 0.2 {}
