v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -60 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 1240 -60 0 1 {name=p2 lab=BLB}
C {devices/ipin.sym} 140 0 0 0 {name=p3 lab=WL0}
C {devices/ipin.sym} 140 1000 0 0 {name=p4 lab=WL1}
C {devices/ipin.sym} 620 540 0 0 {name=p5 lab=CTRL}
C {devices/iopin.sym} 860 60 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 860 400 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 160 290 2 1 {name=MA0 L=0.4 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 290 2 0 {name=MAB0 L=0.4 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 460 340 0 1 {name=MN0 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 780 340 0 0 {name=MNB0 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 460 120 0 1 {name=MP0 L=0.5 W=0.42 nf=1 mult=1 body=VDD ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 780 120 0 0 {name=MPB0 L=0.5 W=0.42 nf=1 mult=1 body=VDD ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 400 230 0 0 {name=node_q0 sig_type=std_logic lab=Q0}
C {devices/lab_wire.sym} 870 230 0 0 {name=node_qb0 sig_type=std_logic lab=QB0}
C {sky130_fd_pr/nfet3_01v8.sym} 160 710 0 0 {name=MA1 L=0.4 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 710 0 1 {name=MAB1 L=0.4 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 460 660 2 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 780 660 2 1 {name=MNB1 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 460 880 2 0 {name=MP1 L=0.5 W=0.42 nf=1 mult=1 body=VDD ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 780 880 2 1 {name=MPB1 L=0.5 W=0.42 nf=1 mult=1 body=VDD ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 400 770 0 0 {name=node_q1 sig_type=std_logic lab=Q1}
C {devices/lab_wire.sym} 870 770 0 0 {name=node_qb1 sig_type=std_logic lab=QB1}
C {devices/lab_pin.sym} 860 600 0 1 {name=l_vss lab=VSS}
C {devices/lab_pin.sym} 860 940 0 1 {name=l_vdd lab=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 320 500 0 1 {name=MT L=0.15 W=1.68 nf=1 mult=1 body=VSS ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 920 500 0 0 {name=MTB L=0.15 W=1.68 nf=1 mult=1 body=VSS ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 140 0 140 290 {}
N 140 0 1100 0 {}
N 1100 0 1100 290 {}
N 180 320 180 350 {}
N 180 350 0 350 {}
N 1060 320 1060 350 {}
N 1060 350 1240 350 {}
N 180 260 180 230 {}
N 180 230 300 230 {}
N 300 230 440 230 {}
N 1060 260 1060 230 {}
N 1060 230 940 230 {}
N 940 230 800 230 {}
N 440 150 440 190 {}
N 440 190 440 230 {}
N 440 230 440 310 {}
N 800 150 800 230 {}
N 800 230 800 270 {}
N 800 270 800 310 {}
N 480 120 520 120 {}
N 520 120 520 270 {}
N 520 270 520 340 {}
N 520 340 480 340 {}
N 760 120 720 120 {}
N 720 120 720 190 {}
N 720 190 720 340 {}
N 720 340 760 340 {}
N 440 190 720 190 {}
N 800 270 520 270 {}
N 440 90 440 60 {}
N 440 60 800 60 {}
N 800 60 860 60 {}
N 800 90 800 60 {}
N 440 370 440 400 {}
N 440 400 800 400 {}
N 800 400 860 400 {}
N 800 370 800 400 {}
N 0 -60 0 350 {}
N 0 350 0 650 {}
N 1240 -60 1240 350 {}
N 1240 350 1240 650 {}
N 140 1000 140 710 {}
N 140 1000 1100 1000 {}
N 1100 1000 1100 710 {}
N 180 680 180 650 {}
N 180 650 0 650 {}
N 1060 680 1060 650 {}
N 1060 650 1240 650 {}
N 180 740 180 770 {}
N 180 770 300 770 {}
N 300 770 440 770 {}
N 1060 740 1060 770 {}
N 1060 770 940 770 {}
N 940 770 800 770 {}
N 440 850 440 810 {}
N 440 810 440 770 {}
N 440 770 440 690 {}
N 800 850 800 770 {}
N 800 770 800 730 {}
N 800 730 800 690 {}
N 480 880 520 880 {}
N 520 880 520 730 {}
N 520 730 520 660 {}
N 520 660 480 660 {}
N 760 880 720 880 {}
N 720 880 720 810 {}
N 720 810 720 660 {}
N 720 660 760 660 {}
N 440 810 720 810 {}
N 800 730 520 730 {}
N 440 910 440 940 {}
N 440 940 800 940 {}
N 800 940 860 940 {}
N 800 910 800 940 {}
N 440 630 440 600 {}
N 440 600 800 600 {}
N 800 600 860 600 {}
N 800 630 800 600 {}
N 300 230 300 470 {}
N 300 530 300 770 {}
N 940 230 940 470 {}
N 940 530 940 770 {}
N 340 500 620 500 {}
N 620 500 900 500 {}
N 620 500 620 540 {}
T {access: longer than minimum,
sets the cell current} 20 375 0 0 0.2 0.2 {}
T {access: matches MA0} 1080 375 0 0 0.2 0.2 {}
T {access: matches MA0} 20 600 0 0 0.2 0.2 {}
T {access: matches MA0} 1080 600 0 0 0.2 0.2 {}
T {pull-up: weak for writes, L 0.50 for leakage} 450 25 0 0 0.2 0.2 {}
T {pull-up: matches MP0} 720 25 0 0 0.2 0.2 {}
T {pull-down: cell ratio 2.67} 450 415 0 0 0.2 0.2 {}
T {pull-down: matches MN0} 720 415 0 0 0.2 0.2 {}
T {pull-down: matches MN0} 450 570 0 0 0.2 0.2 {}
T {pull-down: matches MN0} 720 570 0 0 0.2 0.2 {}
T {pull-up: matches MP0} 450 955 0 0 0.2 0.2 {}
T {pull-up: matches MP0} 720 955 0 0 0.2 0.2 {}
T {tie: 4x the pull-down's W/L
for the dependable ratio} 20 485 0 0 0.2 0.2 {}
T {tie: matches MT} 1060 485 0 0 0.2 0.2 {}
