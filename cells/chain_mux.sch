v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by cells/typeset.py from its table; edit the table, not this file} 0 -120 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=DELAYED}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=DIRECT}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=SELECT}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=SELECTB}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=VDDP}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l_M1_t lab=PICKB}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_M1_g lab=SELECT}
C {devices/lab_pin.sym} 220 130 0 1 {name=l_M1_u lab=N1}
C {devices/lab_pin.sym} 220 100 0 1 {name=l_M1_b lab=VSS}
T {select next to the output, so both branches load alike} 230 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 0 {name=M2 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 70 0 1 {name=l_M2_t lab=N1}
C {devices/lab_pin.sym} 500 100 0 0 {name=l_M2_g lab=DELAYED}
C {devices/lab_pin.sym} 540 130 0 1 {name=l_M2_u lab=VSS}
C {devices/lab_pin.sym} 540 100 0 1 {name=l_M2_b lab=VSS}
T {two in series} 550 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 100 0 0 {name=M3 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 70 0 1 {name=l_M3_t lab=VDDP}
C {devices/lab_pin.sym} 820 100 0 0 {name=l_M3_g lab=DELAYED}
C {devices/lab_pin.sym} 860 130 0 1 {name=l_M3_u lab=PICKB}
C {devices/lab_pin.sym} 860 100 0 1 {name=l_M3_b lab=VDDP}
T {restores between accesses} 870 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 100 0 0 {name=M4 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 70 0 1 {name=l_M4_t lab=VDDP}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l_M4_g lab=SELECT}
C {devices/lab_pin.sym} 1180 130 0 1 {name=l_M4_u lab=PICKB}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l_M4_b lab=VDDP}
T {as M3} 1190 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M5 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l_M5_t lab=PASSB}
C {devices/lab_pin.sym} 180 300 0 0 {name=l_M5_g lab=SELECTB}
C {devices/lab_pin.sym} 220 330 0 1 {name=l_M5_u lab=N2}
C {devices/lab_pin.sym} 220 300 0 1 {name=l_M5_b lab=VSS}
T {bypass branch, a copy of the delayed one} 230 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=M6 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 1 {name=l_M6_t lab=N2}
C {devices/lab_pin.sym} 500 300 0 0 {name=l_M6_g lab=DIRECT}
C {devices/lab_pin.sym} 540 330 0 1 {name=l_M6_u lab=VSS}
C {devices/lab_pin.sym} 540 300 0 1 {name=l_M6_b lab=VSS}
T {as M2} 550 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=M7 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 270 0 1 {name=l_M7_t lab=VDDP}
C {devices/lab_pin.sym} 820 300 0 0 {name=l_M7_g lab=DIRECT}
C {devices/lab_pin.sym} 860 330 0 1 {name=l_M7_u lab=PASSB}
C {devices/lab_pin.sym} 860 300 0 1 {name=l_M7_b lab=VDDP}
T {as M3} 870 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 300 0 0 {name=M8 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 270 0 1 {name=l_M8_t lab=VDDP}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l_M8_g lab=SELECTB}
C {devices/lab_pin.sym} 1180 330 0 1 {name=l_M8_u lab=PASSB}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l_M8_b lab=VDDP}
T {as M3} 1190 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=l_M9_t lab=OUT}
C {devices/lab_pin.sym} 180 500 0 0 {name=l_M9_g lab=PICKB}
C {devices/lab_pin.sym} 220 530 0 1 {name=l_M9_u lab=N3}
C {devices/lab_pin.sym} 220 500 0 1 {name=l_M9_b lab=VSS}
T {output NAND, small n: little charge at N3 on the bypass path} 230 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 500 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 470 0 1 {name=l_M10_t lab=N3}
C {devices/lab_pin.sym} 500 500 0 0 {name=l_M10_g lab=PASSB}
C {devices/lab_pin.sym} 540 530 0 1 {name=l_M10_u lab=VSS}
C {devices/lab_pin.sym} 540 500 0 1 {name=l_M10_b lab=VSS}
T {as M9} 550 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 500 0 0 {name=M11 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 470 0 1 {name=l_M11_t lab=VDDP}
C {devices/lab_pin.sym} 820 500 0 0 {name=l_M11_g lab=PICKB}
C {devices/lab_pin.sym} 860 530 0 1 {name=l_M11_u lab=OUT}
C {devices/lab_pin.sym} 860 500 0 1 {name=l_M11_b lab=VDDP}
T {parallel: same rise from either branch} 870 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 500 0 0 {name=M12 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 470 0 1 {name=l_M12_t lab=VDDP}
C {devices/lab_pin.sym} 1140 500 0 0 {name=l_M12_g lab=PASSB}
C {devices/lab_pin.sym} 1180 530 0 1 {name=l_M12_u lab=OUT}
C {devices/lab_pin.sym} 1180 500 0 1 {name=l_M12_b lab=VDDP}
T {as M11} 1190 540 0 0 0.15 0.15 {}
