v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by cells/typeset.py from its table; edit the table, not this file} 0 -120 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=SO}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=SOB}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=VDDP}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNset L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l_MNset_t lab=set}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_MNset_g lab=SOB}
C {devices/lab_pin.sym} 220 130 0 1 {name=l_MNset_u lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l_MNset_b lab=VSS}
T {low threshold: ignores the latch's common dip} 230 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=MPset L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 70 0 1 {name=l_MPset_t lab=VDDP}
C {devices/lab_pin.sym} 500 100 0 0 {name=l_MPset_g lab=SOB}
C {devices/lab_pin.sym} 540 130 0 1 {name=l_MPset_u lab=set}
C {devices/lab_pin.sym} 540 100 0 1 {name=l_MPset_b lab=VDDP}
T {weak, sets the low threshold} 550 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=MNclr L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 70 0 1 {name=l_MNclr_t lab=clr}
C {devices/lab_pin.sym} 820 100 0 0 {name=l_MNclr_g lab=SO}
C {devices/lab_pin.sym} 860 130 0 1 {name=l_MNclr_u lab=VSS}
C {devices/lab_pin.sym} 860 100 0 1 {name=l_MNclr_b lab=VSS}
T {low threshold: ignores the latch's common dip} 870 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 100 0 0 {name=MPclr L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 70 0 1 {name=l_MPclr_t lab=VDDP}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l_MPclr_g lab=SO}
C {devices/lab_pin.sym} 1180 130 0 1 {name=l_MPclr_u lab=clr}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l_MPclr_b lab=VDDP}
T {weak, sets the low threshold} 1190 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MNlqa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l_MNlqa_t lab=held}
C {devices/lab_pin.sym} 180 300 0 0 {name=l_MNlqa_g lab=clr}
C {devices/lab_pin.sym} 220 330 0 1 {name=l_MNlqa_u lab=VSS}
C {devices/lab_pin.sym} 220 300 0 1 {name=l_MNlqa_b lab=VSS}
T {latch} 230 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=MNlqb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 1 {name=l_MNlqb_t lab=held}
C {devices/lab_pin.sym} 500 300 0 0 {name=l_MNlqb_g lab=heldb}
C {devices/lab_pin.sym} 540 330 0 1 {name=l_MNlqb_u lab=VSS}
C {devices/lab_pin.sym} 540 300 0 1 {name=l_MNlqb_b lab=VSS}
T {latch} 550 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=MPlqa L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 270 0 1 {name=l_MPlqa_t lab=VDDP}
C {devices/lab_pin.sym} 820 300 0 0 {name=l_MPlqa_g lab=clr}
C {devices/lab_pin.sym} 860 330 0 1 {name=l_MPlqa_u lab=xlq}
C {devices/lab_pin.sym} 860 300 0 1 {name=l_MPlqa_b lab=VDDP}
T {stack of two} 870 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 300 0 0 {name=MPlqb L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 270 0 1 {name=l_MPlqb_t lab=xlq}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l_MPlqb_g lab=heldb}
C {devices/lab_pin.sym} 1180 330 0 1 {name=l_MPlqb_u lab=held}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l_MPlqb_b lab=VDDP}
T {stack of two} 1190 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MNlba L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=l_MNlba_t lab=heldb}
C {devices/lab_pin.sym} 180 500 0 0 {name=l_MNlba_g lab=set}
C {devices/lab_pin.sym} 220 530 0 1 {name=l_MNlba_u lab=VSS}
C {devices/lab_pin.sym} 220 500 0 1 {name=l_MNlba_b lab=VSS}
T {latch} 230 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 500 0 0 {name=MNlbb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 470 0 1 {name=l_MNlbb_t lab=heldb}
C {devices/lab_pin.sym} 500 500 0 0 {name=l_MNlbb_g lab=held}
C {devices/lab_pin.sym} 540 530 0 1 {name=l_MNlbb_u lab=VSS}
C {devices/lab_pin.sym} 540 500 0 1 {name=l_MNlbb_b lab=VSS}
T {latch} 550 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 500 0 0 {name=MPlba L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 470 0 1 {name=l_MPlba_t lab=VDDP}
C {devices/lab_pin.sym} 820 500 0 0 {name=l_MPlba_g lab=set}
C {devices/lab_pin.sym} 860 530 0 1 {name=l_MPlba_u lab=xlb}
C {devices/lab_pin.sym} 860 500 0 1 {name=l_MPlba_b lab=VDDP}
T {stack of two} 870 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 500 0 0 {name=MPlbb L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 470 0 1 {name=l_MPlbb_t lab=xlb}
C {devices/lab_pin.sym} 1140 500 0 0 {name=l_MPlbb_g lab=held}
C {devices/lab_pin.sym} 1180 530 0 1 {name=l_MPlbb_u lab=heldb}
C {devices/lab_pin.sym} 1180 500 0 1 {name=l_MPlbb_b lab=VDDP}
T {stack of two} 1190 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MNd1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 1 {name=l_MNd1_t lab=qd}
C {devices/lab_pin.sym} 180 700 0 0 {name=l_MNd1_g lab=held}
C {devices/lab_pin.sym} 220 730 0 1 {name=l_MNd1_u lab=VSS}
C {devices/lab_pin.sym} 220 700 0 1 {name=l_MNd1_b lab=VSS}
T {isolates the latch} 230 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 700 0 0 {name=MPd1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 670 0 1 {name=l_MPd1_t lab=VDDP}
C {devices/lab_pin.sym} 500 700 0 0 {name=l_MPd1_g lab=held}
C {devices/lab_pin.sym} 540 730 0 1 {name=l_MPd1_u lab=qd}
C {devices/lab_pin.sym} 540 700 0 1 {name=l_MPd1_b lab=VDDP}
T {matches pull-down} 550 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 700 0 0 {name=MNd2 L=0.15 W=1.68 nf=2 mult=1 ad=0.2436 pd=2.26 as=0.4872 ps=4.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 670 0 1 {name=l_MNd2_t lab=Q}
C {devices/lab_pin.sym} 820 700 0 0 {name=l_MNd2_g lab=qd}
C {devices/lab_pin.sym} 860 730 0 1 {name=l_MNd2_u lab=VSS}
C {devices/lab_pin.sym} 860 700 0 1 {name=l_MNd2_b lab=VSS}
T {20 fF pin load} 870 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 700 0 0 {name=MPd2 L=0.15 W=3.36 nf=2 mult=1 ad=0.4872 pd=3.94 as=0.9744 ps=7.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 670 0 1 {name=l_MPd2_t lab=VDDP}
C {devices/lab_pin.sym} 1140 700 0 0 {name=l_MPd2_g lab=qd}
C {devices/lab_pin.sym} 1180 730 0 1 {name=l_MPd2_u lab=Q}
C {devices/lab_pin.sym} 1180 700 0 1 {name=l_MPd2_b lab=VDDP}
T {matches pull-down} 1190 740 0 0 0.15 0.15 {}
