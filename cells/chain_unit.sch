v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -160 160 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 1860 140 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -160 0 0 1 {name=p3 lab=VDDP}
C {devices/iopin.sym} -160 640 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 60 70 0 0 {name=M1 L=0.15 W=1.26 nf=1 mult=1 body=VDDP ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 60 250 0 0 {name=M2 L=0.15 W=1.26 nf=1 mult=1 body=VSS ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 60 370 0 0 {name=M3 L=0.4 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 60 490 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l4 lab=VDDP}
C {devices/lab_pin.sym} 20 490 0 0 {name=l5 lab=VDDP}
C {sky130_fd_pr/nfet3_01v8.sym} 280 370 0 0 {name=M5 L=0.4 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 280 490 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 370 0 0 {name=l8 lab=VDDP}
C {devices/lab_pin.sym} 240 490 0 0 {name=l9 lab=VDDP}
C {sky130_fd_pr/nfet3_01v8.sym} 500 370 0 0 {name=M9 L=0.4 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 500 490 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 370 0 0 {name=l12 lab=VDDP}
C {devices/lab_pin.sym} 460 490 0 0 {name=l13 lab=VDDP}
C {devices/lab_wire.sym} 300 310 0 0 {name=n14 sig_type=std_logic lab=LEG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 300 0 0 {name=C1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 900 70 0 0 {name=M13 L=0.15 W=1.68 nf=1 mult=1 body=VDDP ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1140 70 0 0 {name=M14 L=0.15 W=1.68 nf=1 mult=1 body=VDDP ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 450 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 570 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 400 160 0 0 {name=n20 sig_type=std_logic lab=SLOW}
C {devices/lab_pin.sym} 820 570 0 0 {name=l21 lab=VDDP}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 70 0 0 {name=M12 L=0.15 W=1.26 nf=1 mult=1 body=VDDP ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 570 0 0 {name=M11 L=0.15 W=1.26 nf=1 mult=1 body=VSS ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l24 lab=VDDP}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l25 lab=VSS}
N 80 40 80 0 {}
N 80 100 80 160 {}
N 80 160 80 220 {}
N 40 70 20 70 {}
N 20 70 20 160 {}
N 20 160 20 250 {}
N 20 250 40 250 {}
N -160 160 20 160 {}
N 80 340 80 310 {}
N 80 400 80 460 {}
N 80 520 80 640 {}
N 40 370 20 370 {}
N 40 490 20 490 {}
N 300 340 300 310 {}
N 300 400 300 460 {}
N 300 520 300 640 {}
N 260 370 240 370 {}
N 260 490 240 490 {}
N 520 340 520 310 {}
N 520 400 520 460 {}
N 520 520 520 640 {}
N 480 370 460 370 {}
N 480 490 460 490 {}
N 80 280 80 310 {}
N 80 310 300 310 {}
N 300 310 520 310 {}
N 700 270 700 160 {}
N 700 330 700 640 {}
N 920 40 920 0 {}
N 1160 40 1160 0 {}
N 1300 480 1300 540 {}
N 1300 600 1300 640 {}
N 920 100 920 140 {}
N 1160 100 1160 140 {}
N 920 140 1160 140 {}
N 1160 140 1300 140 {}
N 1300 140 1300 420 {}
N 820 450 860 450 {}
N 860 450 1260 450 {}
N 880 70 860 70 {}
N 860 70 860 450 {}
N 820 570 1100 570 {}
N 1100 570 1260 570 {}
N 1120 70 1100 70 {}
N 1100 70 1100 570 {}
N 80 160 400 160 {}
N 400 160 700 160 {}
N 700 160 820 160 {}
N 820 160 820 450 {}
N 1620 40 1620 0 {}
N 1620 600 1620 640 {}
N 1620 100 1620 120 {}
N 1620 540 1620 520 {}
N 1580 70 1560 70 {}
N 1560 70 1560 140 {}
N 1560 140 1560 570 {}
N 1560 570 1580 570 {}
N 1300 140 1560 140 {}
N 1560 140 1860 140 {}
N -160 0 80 0 {}
N 80 0 920 0 {}
N 920 0 1160 0 {}
N 1160 0 1620 0 {}
N 1620 0 1660 0 {}
N -160 640 80 640 {}
N 80 640 300 640 {}
N 300 640 520 640 {}
N 520 640 700 640 {}
N 700 640 1300 640 {}
N 1300 640 1620 640 {}
N 1620 640 1660 640 {}
T {resets SLOW quickly} 90 98 0 0 0.2 0.2 {}
T {switch, input load
as a mux input} 90 278 0 0 0.2 0.2 {}
T {access replica} 90 398 0 0 0.2 0.2 {}
T {pull-down replica} 90 518 0 0 0.2 0.2 {}
T {second leg} 310 398 0 0 0.2 0.2 {}
T {as M4} 310 518 0 0 0.2 0.2 {}
T {three legs: about
100 mV of split a unit
on the drawn bitline} 530 398 0 0 0.2 0.2 {}
T {as M4} 530 518 0 0 0.2 0.2 {}
T {MIM as on the bitline:
tracks its capacitance} 720 340 0 0 0.2 0.2 {}
T {restoring p,
as the mux output} 930 98 0 0 0.2 0.2 {}
T {gate high, drain
load as the mux} 1170 98 0 0 0.2 0.2 {}
T {restoring NAND, one
input high: edges
as a mux output} 1310 478 0 0 0.2 0.2 {}
T {as M7, gate high} 1310 598 0 0 0.2 0.2 {}
T {as M11} 1630 98 0 0 0.2 0.2 {}
T {dummy gate: each chain
node drives two inputs} 1630 598 0 0 0.2 0.2 {}
