v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -100 0 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -100 -560 0 0 {name=p2 lab=CKB}
C {devices/ipin.sym} -100 -520 0 0 {name=p3 lab=CKI}
C {devices/opin.sym} 1360 0 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -100 -680 0 1 {name=p5 lab=VDDP}
C {devices/iopin.sym} -100 -640 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 0 -130 1 0 {name=MNin L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 130 3 0 {name=MPin L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l2 lab=CKB}
C {devices/lab_pin.sym} 0 170 0 1 {name=l3 lab=CKI}
C {sky130_fd_pr/pfet3_01v8.sym} 240 -90 0 0 {name=MPm L=0.15 W=0.84 nf=1 mult=1 body=VDDP ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 240 90 0 0 {name=MNm L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -140 0 1 {name=l6 lab=VDDP}
C {devices/lab_pin.sym} 260 160 0 1 {name=l7 lab=VSS}
C {devices/lab_wire.sym} 100 0 0 0 {name=n8 sig_type=std_logic lab=m}
C {sky130_fd_pr/pfet3_01v8.sym} 480 670 0 1 {name=MPmf L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 480 850 0 1 {name=MNmf L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 620 0 1 {name=l11 lab=VDDP}
C {devices/lab_pin.sym} 460 920 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 310 630 3 1 {name=MNmk L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 310 890 1 1 {name=MPmk L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 310 590 0 1 {name=l15 lab=CKI}
C {devices/lab_pin.sym} 310 930 0 1 {name=l16 lab=CKB}
C {sky130_fd_pr/nfet3_01v8.sym} 600 -130 1 0 {name=MNsl L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 600 130 3 0 {name=MPsl L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -170 0 1 {name=l19 lab=CKI}
C {devices/lab_pin.sym} 600 170 0 1 {name=l20 lab=CKB}
C {sky130_fd_pr/pfet3_01v8.sym} 840 -90 0 0 {name=MPs L=0.15 W=0.84 nf=1 mult=1 body=VDDP ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 840 90 0 0 {name=MNs L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -140 0 1 {name=l23 lab=VDDP}
C {devices/lab_pin.sym} 860 160 0 1 {name=l24 lab=VSS}
C {devices/lab_wire.sym} 700 0 0 0 {name=n25 sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet3_01v8.sym} 940 670 0 1 {name=MPsf L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 940 850 0 1 {name=MNsf L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 620 0 1 {name=l28 lab=VDDP}
C {devices/lab_pin.sym} 920 920 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 770 630 3 1 {name=MNsk L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 770 890 1 1 {name=MPsk L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 590 0 1 {name=l32 lab=CKB}
C {devices/lab_pin.sym} 770 930 0 1 {name=l33 lab=CKI}
C {sky130_fd_pr/pfet3_01v8.sym} 1180 -90 0 0 {name=MPq L=0.15 W=1.68 nf=1 mult=1 body=VDDP ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 90 0 0 {name=MNq L=0.15 W=0.84 nf=1 mult=1 body=VSS ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -140 0 1 {name=l36 lab=VDDP}
C {devices/lab_pin.sym} 1200 160 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} -40 -560 0 1 {name=l38 lab=CKB}
C {devices/lab_pin.sym} -40 -520 0 1 {name=l39 lab=CKI}
C {devices/lab_pin.sym} -40 -680 0 1 {name=l40 lab=VDDP}
C {devices/lab_pin.sym} -40 -640 0 1 {name=l41 lab=VSS}
N -30 -110 -30 0 {}
N -30 0 -30 110 {}
N 30 -110 30 0 {}
N 30 0 30 110 {}
N 0 -150 0 -170 {}
N 0 150 0 170 {}
N -100 0 -30 0 {}
N 260 -120 260 -140 {}
N 260 120 260 160 {}
N 260 -60 260 0 {}
N 260 0 260 60 {}
N 220 -90 200 -90 {}
N 200 -90 200 0 {}
N 200 0 200 90 {}
N 200 90 220 90 {}
N 30 0 100 0 {}
N 100 0 200 0 {}
N 460 640 460 620 {}
N 460 880 460 920 {}
N 460 700 460 760 {}
N 460 760 460 820 {}
N 500 670 520 670 {}
N 520 670 520 760 {}
N 520 760 520 850 {}
N 520 850 500 850 {}
N 260 0 520 0 {}
N 520 0 570 0 {}
N 520 0 520 670 {}
N 280 650 280 760 {}
N 280 760 280 870 {}
N 340 650 340 760 {}
N 340 760 340 870 {}
N 310 610 310 590 {}
N 310 910 310 930 {}
N 460 760 340 760 {}
N 280 760 100 760 {}
N 100 760 100 0 {}
N 570 -110 570 0 {}
N 570 0 570 110 {}
N 630 -110 630 0 {}
N 630 0 630 110 {}
N 600 -150 600 -170 {}
N 600 150 600 170 {}
N 860 -120 860 -140 {}
N 860 120 860 160 {}
N 860 -60 860 0 {}
N 860 0 860 60 {}
N 820 -90 800 -90 {}
N 800 -90 800 0 {}
N 800 0 800 90 {}
N 800 90 820 90 {}
N 630 0 660 0 {}
N 660 0 680 0 {}
N 680 0 700 0 {}
N 700 0 800 0 {}
N 920 640 920 620 {}
N 920 880 920 920 {}
N 920 700 920 760 {}
N 920 760 920 820 {}
N 960 670 980 670 {}
N 980 670 980 760 {}
N 980 760 980 850 {}
N 980 850 960 850 {}
N 860 0 980 0 {}
N 980 0 980 670 {}
N 740 650 740 760 {}
N 740 760 740 870 {}
N 800 650 800 760 {}
N 800 760 800 870 {}
N 770 610 770 590 {}
N 770 910 770 930 {}
N 920 760 800 760 {}
N 740 760 680 760 {}
N 680 760 680 0 {}
N 1200 -120 1200 -140 {}
N 1200 120 1200 160 {}
N 1200 -60 1200 0 {}
N 1200 0 1200 60 {}
N 1160 -90 1140 -90 {}
N 1140 -90 1140 90 {}
N 1140 90 1160 90 {}
N 660 0 660 -420 {}
N 660 -420 1140 -420 {}
N 1140 -420 1140 -90 {}
N -100 -560 -40 -560 {}
N -100 -520 -40 -520 {}
N 1200 0 1360 0 {}
N -100 -680 -40 -680 {}
N -100 -640 -40 -640 {}
T {master input} 50 -200 0 0 0.2 0.2 {}
T {master} 270 -62 0 0 0.2 0.2 {}
T {master} 270 118 0 0 0.2 0.2 {}
T {weak keeper} 370 698 0 0 0.2 0.2 {}
T {weak keeper} 370 878 0 0 0.2 0.2 {}
T {master keeper} 360 560 0 0 0.2 0.2 {}
T {slave input} 650 -200 0 0 0.2 0.2 {}
T {slave} 870 -62 0 0 0.2 0.2 {}
T {slave} 870 118 0 0 0.2 0.2 {}
T {weak keeper} 830 698 0 0 0.2 0.2 {}
T {weak keeper} 830 878 0 0 0.2 0.2 {}
T {slave keeper} 820 560 0 0 0.2 0.2 {}
T {matches the pull-down} 1210 -62 0 0 0.2 0.2 {}
T {drives a block input} 1210 118 0 0 0.2 0.2 {}
T {Both clock phases come from the control's clock tree,
so the flop has no clock inverters of its own.} 100 -680 0 0 0.3 0.3 {}
