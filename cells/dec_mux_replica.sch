v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 890 0 0 {name=p1 lab=DIRECT}
C {devices/opin.sym} 1900 140 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -200 0 0 1 {name=p3 lab=VDDP}
C {devices/iopin.sym} -200 960 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 40 70 0 0 {name=M4 L=0.15 W=1.26 nf=1 mult=1 body=VDDP ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 280 70 0 0 {name=M3 L=0.15 W=1.26 nf=1 mult=1 body=VDDP ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 420 250 0 0 {name=M1 L=0.15 W=1.26 nf=1 mult=1 body=VSS ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 420 370 0 0 {name=M2 L=0.15 W=1.26 nf=1 mult=1 body=VSS ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 40 590 0 0 {name=M8 L=0.15 W=1.26 nf=1 mult=1 body=VDDP ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 280 590 0 0 {name=M7 L=0.15 W=1.26 nf=1 mult=1 body=VDDP ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 420 770 0 0 {name=M5 L=0.15 W=1.26 nf=1 mult=1 body=VSS ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 420 890 0 0 {name=M6 L=0.15 W=1.26 nf=1 mult=1 body=VSS ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 760 70 0 0 {name=M11 L=0.15 W=1.68 nf=1 mult=1 body=VDDP ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 70 0 0 {name=M12 L=0.15 W=1.68 nf=1 mult=1 body=VDDP ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1140 250 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1140 370 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 1160 310 0 0 {name=n12 sig_type=std_logic lab=N3}
C {devices/lab_wire.sym} 520 140 0 0 {name=n13 sig_type=std_logic lab=PICKB}
C {devices/lab_wire.sym} 520 660 0 0 {name=n14 sig_type=std_logic lab=PASSB}
C {devices/lab_pin.sym} -200 440 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1160 440 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} -200 520 0 0 {name=l17 lab=VDDP}
C {devices/lab_pin.sym} -200 250 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -200 370 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -200 770 0 0 {name=l20 lab=VDDP}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 70 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 370 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l23 lab=VDDP}
C {devices/lab_pin.sym} 1520 320 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l25 lab=VSS}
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
N 60 560 60 520 {}
N 300 560 300 520 {}
N 440 800 440 860 {}
N 440 920 440 960 {}
N 60 620 60 660 {}
N 300 620 300 660 {}
N 60 660 300 660 {}
N 300 660 440 660 {}
N 440 660 440 740 {}
N -200 770 0 770 {}
N 0 770 400 770 {}
N 20 590 0 590 {}
N 0 590 0 770 {}
N -200 890 240 890 {}
N 240 890 400 890 {}
N 260 590 240 590 {}
N 240 590 240 890 {}
N 780 40 780 0 {}
N 1020 40 1020 0 {}
N 1160 280 1160 310 {}
N 1160 310 1160 340 {}
N 1160 400 1160 440 {}
N 780 100 780 140 {}
N 1020 100 1020 140 {}
N 780 140 1020 140 {}
N 1020 140 1160 140 {}
N 1160 140 1160 220 {}
N 640 250 720 250 {}
N 720 250 1120 250 {}
N 740 70 720 70 {}
N 720 70 720 250 {}
N 640 370 960 370 {}
N 960 370 1120 370 {}
N 980 70 960 70 {}
N 960 70 960 370 {}
N 440 140 520 140 {}
N 520 140 600 140 {}
N 600 140 600 250 {}
N 600 250 640 250 {}
N 440 660 520 660 {}
N 520 660 640 660 {}
N 640 660 640 370 {}
N -200 0 60 0 {}
N 60 0 300 0 {}
N 300 0 780 0 {}
N 780 0 1020 0 {}
N 1020 0 1200 0 {}
N -200 440 440 440 {}
N 440 440 500 440 {}
N -200 520 60 520 {}
N 60 520 300 520 {}
N 300 520 500 520 {}
N -200 960 440 960 {}
N 440 960 500 960 {}
N 1520 40 1520 0 {}
N 1200 0 1520 0 {}
N 1520 100 1520 120 {}
N 1520 340 1520 320 {}
N 1520 400 1520 430 {}
N 1480 70 1460 70 {}
N 1460 70 1460 140 {}
N 1460 140 1460 370 {}
N 1460 370 1480 370 {}
N 1160 140 1460 140 {}
N 1460 140 1900 140 {}
T {as chain_mux} 70 98 0 0 0.2 0.2 {}
T {as chain_mux} 310 98 0 0 0.2 0.2 {}
T {copy of chain_mux
with its bit at 0} 450 278 0 0 0.2 0.2 {}
T {as M1} 450 398 0 0 0.2 0.2 {}
T {as chain_mux} 70 618 0 0 0.2 0.2 {}
T {as chain_mux} 310 618 0 0 0.2 0.2 {}
T {bypass branch
as in the chain} 450 798 0 0 0.2 0.2 {}
T {as M5} 450 918 0 0 0.2 0.2 {}
T {as chain_mux} 790 98 0 0 0.2 0.2 {}
T {as M11} 1030 98 0 0 0.2 0.2 {}
T {output NAND, small n:
little charge at N3
on the bypass path} 1170 278 0 0 0.2 0.2 {}
T {as M9} 1170 398 0 0 0.2 0.2 {}
T {light dummy load: trims
code 0 below the
shortest pulse} 1640 30 0 0 0.2 0.2 {}
T {as M13} 1530 398 0 0 0.2 0.2 {}
