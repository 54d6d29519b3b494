v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by cells/typeset.py from its table; edit the table, not this file} 0 -120 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 0 40 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=VDDP}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M1 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l_M1_t lab=VDDP}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_M1_g lab=IN}
C {devices/lab_pin.sym} 220 130 0 1 {name=l_M1_u lab=SLOW}
C {devices/lab_pin.sym} 220 100 0 1 {name=l_M1_b lab=VDDP}
T {resets SLOW quickly} 230 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 0 {name=M2 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 70 0 1 {name=l_M2_t lab=SLOW}
C {devices/lab_pin.sym} 500 100 0 0 {name=l_M2_g lab=IN}
C {devices/lab_pin.sym} 540 130 0 1 {name=l_M2_u lab=LEG}
C {devices/lab_pin.sym} 540 100 0 1 {name=l_M2_b lab=VSS}
T {switch, input load as a mux input} 550 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=M3 L=0.4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 70 0 1 {name=l_M3_t lab=LEG}
C {devices/lab_pin.sym} 820 100 0 0 {name=l_M3_g lab=VDDP}
C {devices/lab_pin.sym} 860 130 0 1 {name=l_M3_u lab=MID1}
C {devices/lab_pin.sym} 860 100 0 1 {name=l_M3_b lab=VSS}
T {access replica} 870 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 100 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 70 0 1 {name=l_M4_t lab=MID1}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l_M4_g lab=VDDP}
C {devices/lab_pin.sym} 1180 130 0 1 {name=l_M4_u lab=VSS}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l_M4_b lab=VSS}
T {pull-down replica} 1190 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M5 L=0.4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l_M5_t lab=LEG}
C {devices/lab_pin.sym} 180 300 0 0 {name=l_M5_g lab=VDDP}
C {devices/lab_pin.sym} 220 330 0 1 {name=l_M5_u lab=MID2}
C {devices/lab_pin.sym} 220 300 0 1 {name=l_M5_b lab=VSS}
T {second leg} 230 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 1 {name=l_M6_t lab=MID2}
C {devices/lab_pin.sym} 500 300 0 0 {name=l_M6_g lab=VDDP}
C {devices/lab_pin.sym} 540 330 0 1 {name=l_M6_u lab=VSS}
C {devices/lab_pin.sym} 540 300 0 1 {name=l_M6_b lab=VSS}
T {as M4} 550 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=M9 L=0.4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 270 0 1 {name=l_M9_t lab=LEG}
C {devices/lab_pin.sym} 820 300 0 0 {name=l_M9_g lab=VDDP}
C {devices/lab_pin.sym} 860 330 0 1 {name=l_M9_u lab=MID3}
C {devices/lab_pin.sym} 860 300 0 1 {name=l_M9_b lab=VSS}
T {three legs: about 100 mV of split a unit on the drawn bitline} 870 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 300 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 270 0 1 {name=l_M10_t lab=MID3}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l_M10_g lab=VDDP}
C {devices/lab_pin.sym} 1180 330 0 1 {name=l_M10_u lab=VSS}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l_M10_b lab=VSS}
T {as M4} 1190 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=l_M7_t lab=OUT}
C {devices/lab_pin.sym} 180 500 0 0 {name=l_M7_g lab=SLOW}
C {devices/lab_pin.sym} 220 530 0 1 {name=l_M7_u lab=N3}
C {devices/lab_pin.sym} 220 500 0 1 {name=l_M7_b lab=VSS}
T {restoring NAND, one input high: edges as a mux output} 230 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 500 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 470 0 1 {name=l_M8_t lab=N3}
C {devices/lab_pin.sym} 500 500 0 0 {name=l_M8_g lab=VDDP}
C {devices/lab_pin.sym} 540 530 0 1 {name=l_M8_u lab=VSS}
C {devices/lab_pin.sym} 540 500 0 1 {name=l_M8_b lab=VSS}
T {as M7, gate high} 550 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 500 0 0 {name=M13 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 470 0 1 {name=l_M13_t lab=VDDP}
C {devices/lab_pin.sym} 820 500 0 0 {name=l_M13_g lab=SLOW}
C {devices/lab_pin.sym} 860 530 0 1 {name=l_M13_u lab=OUT}
C {devices/lab_pin.sym} 860 500 0 1 {name=l_M13_b lab=VDDP}
T {restoring p, as the mux output} 870 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 500 0 0 {name=M14 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 470 0 1 {name=l_M14_t lab=VDDP}
C {devices/lab_pin.sym} 1140 500 0 0 {name=l_M14_g lab=VDDP}
C {devices/lab_pin.sym} 1180 530 0 1 {name=l_M14_u lab=OUT}
C {devices/lab_pin.sym} 1180 500 0 1 {name=l_M14_b lab=VDDP}
T {gate high, drain load as the mux} 1190 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M11 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 1 {name=l_M11_t lab=VSS}
C {devices/lab_pin.sym} 180 700 0 0 {name=l_M11_g lab=OUT}
C {devices/lab_pin.sym} 220 730 0 1 {name=l_M11_u lab=VSS}
C {devices/lab_pin.sym} 220 700 0 1 {name=l_M11_b lab=VSS}
T {dummy gate: each chain node drives two inputs} 230 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 700 0 0 {name=M12 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 670 0 1 {name=l_M12_t lab=VDDP}
C {devices/lab_pin.sym} 500 700 0 0 {name=l_M12_g lab=OUT}
C {devices/lab_pin.sym} 540 730 0 1 {name=l_M12_u lab=VDDP}
C {devices/lab_pin.sym} 540 700 0 1 {name=l_M12_b lab=VDDP}
T {as M11} 550 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 700 0 0 {name=C1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 670 0 1 {name=l_C1_t lab=SLOW}
C {devices/lab_pin.sym} 840 730 0 1 {name=l_C1_u lab=VSS}
T {MIM as on the bitline: tracks its capacitance} 870 740 0 0 0.15 0.15 {}
