v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M1 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {resets SLOW quickly} 245 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 0 {name=M2 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch, input load as a mux input} 565 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=M3 L=0.4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {access replica} 885 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 100 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pull-down replica} 1205 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=M5 L=0.4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {second leg} 245 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 320 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 320 0 0 {name=M9 L=0.4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {third leg} 885 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 320 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=M15 L=0.4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 540 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 540 0 0 {name=M17 L=0.4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 540 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 760 0 0 {name=M19 L=0.4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {six legs: about 100 mV of split a unit} 245 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 760 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 760 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {restoring NAND, one input high: edges as a mux output} 885 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 760 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 980 0 0 {name=M13 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 980 0 0 {name=M14 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 980 0 0 {name=M11 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dummy gate: every node of the chain drives two inputs} 885 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 980 0 0 {name=M12 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=C1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
T {MIM as on the bitline: tracks its capacitance} 245 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=VDDP}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=SLOW}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=VDDP}
C {devices/lab_pin.sym} 540 70 0 1 {name=l5 lab=SLOW}
C {devices/lab_pin.sym} 500 100 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 540 130 0 1 {name=l7 lab=LEG}
C {devices/lab_pin.sym} 540 100 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 860 70 0 1 {name=l9 lab=LEG}
C {devices/lab_pin.sym} 820 100 0 0 {name=l10 lab=VDDP}
C {devices/lab_pin.sym} 860 130 0 1 {name=l11 lab=MID1}
C {devices/lab_pin.sym} 860 100 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 1180 70 0 1 {name=l13 lab=MID1}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l14 lab=VDDP}
C {devices/lab_pin.sym} 1180 130 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 220 290 0 1 {name=l17 lab=LEG}
C {devices/lab_pin.sym} 180 320 0 0 {name=l18 lab=VDDP}
C {devices/lab_pin.sym} 220 350 0 1 {name=l19 lab=MID2}
C {devices/lab_pin.sym} 220 320 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 540 290 0 1 {name=l21 lab=MID2}
C {devices/lab_pin.sym} 500 320 0 0 {name=l22 lab=VDDP}
C {devices/lab_pin.sym} 540 350 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 540 320 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 860 290 0 1 {name=l25 lab=LEG}
C {devices/lab_pin.sym} 820 320 0 0 {name=l26 lab=VDDP}
C {devices/lab_pin.sym} 860 350 0 1 {name=l27 lab=MID3}
C {devices/lab_pin.sym} 860 320 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 1180 290 0 1 {name=l29 lab=MID3}
C {devices/lab_pin.sym} 1140 320 0 0 {name=l30 lab=VDDP}
C {devices/lab_pin.sym} 1180 350 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1180 320 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 220 510 0 1 {name=l33 lab=LEG}
C {devices/lab_pin.sym} 180 540 0 0 {name=l34 lab=VDDP}
C {devices/lab_pin.sym} 220 570 0 1 {name=l35 lab=MID4}
C {devices/lab_pin.sym} 220 540 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 540 510 0 1 {name=l37 lab=MID4}
C {devices/lab_pin.sym} 500 540 0 0 {name=l38 lab=VDDP}
C {devices/lab_pin.sym} 540 570 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 540 540 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 860 510 0 1 {name=l41 lab=LEG}
C {devices/lab_pin.sym} 820 540 0 0 {name=l42 lab=VDDP}
C {devices/lab_pin.sym} 860 570 0 1 {name=l43 lab=MID5}
C {devices/lab_pin.sym} 860 540 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1180 510 0 1 {name=l45 lab=MID5}
C {devices/lab_pin.sym} 1140 540 0 0 {name=l46 lab=VDDP}
C {devices/lab_pin.sym} 1180 570 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1180 540 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 220 730 0 1 {name=l49 lab=LEG}
C {devices/lab_pin.sym} 180 760 0 0 {name=l50 lab=VDDP}
C {devices/lab_pin.sym} 220 790 0 1 {name=l51 lab=MID6}
C {devices/lab_pin.sym} 220 760 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 540 730 0 1 {name=l53 lab=MID6}
C {devices/lab_pin.sym} 500 760 0 0 {name=l54 lab=VDDP}
C {devices/lab_pin.sym} 540 790 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 540 760 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 860 730 0 1 {name=l57 lab=OUT}
C {devices/lab_pin.sym} 820 760 0 0 {name=l58 lab=SLOW}
C {devices/lab_pin.sym} 860 790 0 1 {name=l59 lab=N3}
C {devices/lab_pin.sym} 860 760 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 1180 730 0 1 {name=l61 lab=N3}
C {devices/lab_pin.sym} 1140 760 0 0 {name=l62 lab=VDDP}
C {devices/lab_pin.sym} 1180 790 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1180 760 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 220 950 0 1 {name=l65 lab=VDDP}
C {devices/lab_pin.sym} 180 980 0 0 {name=l66 lab=SLOW}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l67 lab=OUT}
C {devices/lab_pin.sym} 220 980 0 1 {name=l68 lab=VDDP}
C {devices/lab_pin.sym} 540 950 0 1 {name=l69 lab=VDDP}
C {devices/lab_pin.sym} 500 980 0 0 {name=l70 lab=VDDP}
C {devices/lab_pin.sym} 540 1010 0 1 {name=l71 lab=OUT}
C {devices/lab_pin.sym} 540 980 0 1 {name=l72 lab=VDDP}
C {devices/lab_pin.sym} 860 950 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 820 980 0 0 {name=l74 lab=OUT}
C {devices/lab_pin.sym} 860 1010 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 860 980 0 1 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 1180 950 0 1 {name=l77 lab=VDDP}
C {devices/lab_pin.sym} 1140 980 0 0 {name=l78 lab=OUT}
C {devices/lab_pin.sym} 1180 1010 0 1 {name=l79 lab=VDDP}
C {devices/lab_pin.sym} 1180 980 0 1 {name=l80 lab=VDDP}
C {devices/lab_pin.sym} 200 1170 0 1 {name=l81 lab=SLOW}
C {devices/lab_pin.sym} 200 1230 0 1 {name=l82 lab=VSS}
C {devices/ipin.sym} -100 -100 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -100 -60 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -100 -20 0 0 {name=p3 lab=VDDP}
C {devices/iopin.sym} -100 20 0 0 {name=p4 lab=VSS}
