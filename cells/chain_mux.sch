v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {select next to the output, so both branches load alike} 245 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 0 {name=M2 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series} 565 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 100 0 0 {name=M3 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {restores between accesses} 885 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 100 0 0 {name=M4 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=M5 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bypass branch, a copy of the delayed one} 245 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 320 0 0 {name=M6 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 320 0 0 {name=M7 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 320 0 0 {name=M8 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output NAND, small n: little charge at N3 on the bypass path} 245 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 540 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 540 0 0 {name=M11 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {parallel: same rise from either branch} 885 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 540 0 0 {name=M12 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=PICKB}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=SELECT}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=N1}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 540 70 0 1 {name=l5 lab=N1}
C {devices/lab_pin.sym} 500 100 0 0 {name=l6 lab=DELAYED}
C {devices/lab_pin.sym} 540 130 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 540 100 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 860 70 0 1 {name=l9 lab=VDDP}
C {devices/lab_pin.sym} 820 100 0 0 {name=l10 lab=DELAYED}
C {devices/lab_pin.sym} 860 130 0 1 {name=l11 lab=PICKB}
C {devices/lab_pin.sym} 860 100 0 1 {name=l12 lab=VDDP}
C {devices/lab_pin.sym} 1180 70 0 1 {name=l13 lab=VDDP}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l14 lab=SELECT}
C {devices/lab_pin.sym} 1180 130 0 1 {name=l15 lab=PICKB}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l16 lab=VDDP}
C {devices/lab_pin.sym} 220 290 0 1 {name=l17 lab=PASSB}
C {devices/lab_pin.sym} 180 320 0 0 {name=l18 lab=SELECTB}
C {devices/lab_pin.sym} 220 350 0 1 {name=l19 lab=N2}
C {devices/lab_pin.sym} 220 320 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 540 290 0 1 {name=l21 lab=N2}
C {devices/lab_pin.sym} 500 320 0 0 {name=l22 lab=DIRECT}
C {devices/lab_pin.sym} 540 350 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 540 320 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 860 290 0 1 {name=l25 lab=VDDP}
C {devices/lab_pin.sym} 820 320 0 0 {name=l26 lab=DIRECT}
C {devices/lab_pin.sym} 860 350 0 1 {name=l27 lab=PASSB}
C {devices/lab_pin.sym} 860 320 0 1 {name=l28 lab=VDDP}
C {devices/lab_pin.sym} 1180 290 0 1 {name=l29 lab=VDDP}
C {devices/lab_pin.sym} 1140 320 0 0 {name=l30 lab=SELECTB}
C {devices/lab_pin.sym} 1180 350 0 1 {name=l31 lab=PASSB}
C {devices/lab_pin.sym} 1180 320 0 1 {name=l32 lab=VDDP}
C {devices/lab_pin.sym} 220 510 0 1 {name=l33 lab=OUT}
C {devices/lab_pin.sym} 180 540 0 0 {name=l34 lab=PICKB}
C {devices/lab_pin.sym} 220 570 0 1 {name=l35 lab=N3}
C {devices/lab_pin.sym} 220 540 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 540 510 0 1 {name=l37 lab=N3}
C {devices/lab_pin.sym} 500 540 0 0 {name=l38 lab=PASSB}
C {devices/lab_pin.sym} 540 570 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 540 540 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 860 510 0 1 {name=l41 lab=VDDP}
C {devices/lab_pin.sym} 820 540 0 0 {name=l42 lab=PICKB}
C {devices/lab_pin.sym} 860 570 0 1 {name=l43 lab=OUT}
C {devices/lab_pin.sym} 860 540 0 1 {name=l44 lab=VDDP}
C {devices/lab_pin.sym} 1180 510 0 1 {name=l45 lab=VDDP}
C {devices/lab_pin.sym} 1140 540 0 0 {name=l46 lab=PASSB}
C {devices/lab_pin.sym} 1180 570 0 1 {name=l47 lab=OUT}
C {devices/lab_pin.sym} 1180 540 0 1 {name=l48 lab=VDDP}
C {devices/ipin.sym} -100 -100 0 0 {name=p1 lab=DELAYED}
C {devices/ipin.sym} -100 -60 0 0 {name=p2 lab=DIRECT}
C {devices/ipin.sym} -100 -20 0 0 {name=p3 lab=SELECT}
C {devices/ipin.sym} -100 20 0 0 {name=p4 lab=SELECTB}
C {devices/opin.sym} -100 60 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -100 100 0 0 {name=p6 lab=VDDP}
C {devices/iopin.sym} -100 140 0 0 {name=p7 lab=VSS}
