v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -100 0 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -100 -560 0 0 {name=p2 lab=CKB}
C {devices/ipin.sym} -100 -520 0 0 {name=p3 lab=CKI}
C {devices/ipin.sym} 180 320 0 0 {name=p4 lab=R}
C {devices/opin.sym} 1920 -130 0 0 {name=p5 lab=Q}
C {devices/iopin.sym} -100 -680 0 1 {name=p6 lab=VDDP}
C {devices/iopin.sym} -100 -640 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 0 -130 1 0 {name=MNin L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 130 3 0 {name=MPin L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l2 lab=CKB}
C {devices/lab_pin.sym} 0 170 0 1 {name=l3 lab=CKI}
C {sky130_fd_pr/pfet3_01v8.sym} 240 -190 0 0 {name=MPma L=0.15 W=0.84 nf=1 mult=1 body=VDDP ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 480 -190 0 0 {name=MPmb L=0.15 W=0.84 nf=1 mult=1 body=VDDP ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 620 0 0 0 {name=MNma L=0.15 W=0.84 nf=1 mult=1 body=VSS ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 620 120 0 0 {name=MNmb L=0.15 W=0.84 nf=1 mult=1 body=VSS ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -240 0 1 {name=l8 lab=VDDP}
C {devices/lab_pin.sym} 500 -240 0 1 {name=l9 lab=VDDP}
C {devices/lab_pin.sym} 640 190 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 300 230 0 0 {name=MPrb L=0.15 W=0.84 nf=1 mult=1 body=VDDP ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 300 410 0 0 {name=MNrb L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 180 0 1 {name=l13 lab=VDDP}
C {devices/lab_pin.sym} 320 480 0 1 {name=l14 lab=VSS}
C {devices/lab_wire.sym} 100 0 0 0 {name=n15 sig_type=std_logic lab=m}
C {sky130_fd_pr/pfet3_01v8.sym} 680 670 0 1 {name=MPmf L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 680 850 0 1 {name=MNmf L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 620 0 1 {name=l18 lab=VDDP}
C {devices/lab_pin.sym} 660 920 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 510 630 3 1 {name=MNmk L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 510 890 1 1 {name=MPmk L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 510 590 0 1 {name=l22 lab=CKI}
C {devices/lab_pin.sym} 510 930 0 1 {name=l23 lab=CKB}
C {sky130_fd_pr/nfet3_01v8.sym} 800 -260 1 0 {name=MNsl L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 800 0 3 0 {name=MPsl L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -300 0 1 {name=l26 lab=CKI}
C {devices/lab_pin.sym} 800 40 0 1 {name=l27 lab=CKB}
C {sky130_fd_pr/pfet3_01v8.sym} 1420 -130 0 0 {name=MPsa L=0.15 W=1.68 nf=1 mult=1 body=VDDP ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1420 -10 0 0 {name=MPsb L=0.15 W=1.68 nf=1 mult=1 body=VDDP ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 190 0 0 {name=MNsa L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 190 0 0 {name=MNsb L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -180 0 1 {name=l32 lab=VDDP}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1180 -10 0 0 {name=l35 lab=R}
C {devices/lab_wire.sym} 900 -130 0 0 {name=n36 sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 670 0 1 {name=MPsf L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 850 0 1 {name=MNsf L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 620 0 1 {name=l39 lab=VDDP}
C {devices/lab_pin.sym} 1480 920 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1330 630 3 1 {name=MNsk L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1330 890 1 1 {name=MPsk L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1330 590 0 1 {name=l43 lab=CKB}
C {devices/lab_pin.sym} 1330 930 0 1 {name=l44 lab=CKI}
C {sky130_fd_pr/pfet3_01v8.sym} 1740 -220 0 0 {name=MPq L=0.15 W=1.68 nf=1 mult=1 body=VDDP ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1740 -40 0 0 {name=MNq L=0.15 W=0.84 nf=1 mult=1 body=VSS ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -270 0 1 {name=l47 lab=VDDP}
C {devices/lab_pin.sym} 1760 30 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} -40 -560 0 1 {name=l49 lab=CKB}
C {devices/lab_pin.sym} -40 -520 0 1 {name=l50 lab=CKI}
C {devices/lab_pin.sym} -40 -680 0 1 {name=l51 lab=VDDP}
C {devices/lab_pin.sym} -40 -640 0 1 {name=l52 lab=VSS}
N -30 -110 -30 0 {}
N -30 0 -30 110 {}
N 30 -110 30 0 {}
N 30 0 30 110 {}
N 0 -150 0 -170 {}
N 0 150 0 170 {}
N -100 0 -30 0 {}
N 260 -220 260 -240 {}
N 500 -220 500 -240 {}
N 640 30 640 90 {}
N 640 150 640 190 {}
N 260 -160 260 -130 {}
N 500 -160 500 -130 {}
N 260 -130 500 -130 {}
N 500 -130 640 -130 {}
N 640 -130 640 -30 {}
N 220 -190 200 -190 {}
N 200 -190 200 0 {}
N 200 0 600 0 {}
N 460 -190 440 -190 {}
N 440 -190 440 120 {}
N 440 120 600 120 {}
N 30 0 100 0 {}
N 100 0 200 0 {}
N 320 200 320 180 {}
N 320 440 320 480 {}
N 320 260 320 320 {}
N 320 320 320 380 {}
N 280 230 260 230 {}
N 260 230 260 320 {}
N 260 320 260 410 {}
N 260 410 280 410 {}
N 320 320 440 320 {}
N 440 320 440 120 {}
N 180 320 260 320 {}
N 660 640 660 620 {}
N 660 880 660 920 {}
N 660 700 660 760 {}
N 660 760 660 820 {}
N 700 670 720 670 {}
N 720 670 720 760 {}
N 720 760 720 850 {}
N 720 850 700 850 {}
N 640 -130 720 -130 {}
N 720 -130 770 -130 {}
N 720 -130 720 670 {}
N 480 650 480 760 {}
N 480 760 480 870 {}
N 540 650 540 760 {}
N 540 760 540 870 {}
N 510 610 510 590 {}
N 510 910 510 930 {}
N 660 760 540 760 {}
N 480 760 100 760 {}
N 100 760 100 0 {}
N 770 -240 770 -130 {}
N 770 -130 770 -20 {}
N 830 -240 830 -130 {}
N 830 -130 830 -20 {}
N 800 -280 800 -300 {}
N 800 20 800 40 {}
N 1440 -160 1440 -180 {}
N 1440 -100 1440 -40 {}
N 1060 220 1060 260 {}
N 1300 220 1300 260 {}
N 1060 160 1060 130 {}
N 1300 160 1300 130 {}
N 1060 130 1300 130 {}
N 1300 130 1440 130 {}
N 1440 130 1440 20 {}
N 1020 190 1000 190 {}
N 1000 190 1000 -130 {}
N 1000 -130 1400 -130 {}
N 1260 190 1240 190 {}
N 1240 190 1240 -10 {}
N 1240 -10 1400 -10 {}
N 830 -130 860 -130 {}
N 860 -130 880 -130 {}
N 880 -130 900 -130 {}
N 900 -130 1000 -130 {}
N 1180 -10 1240 -10 {}
N 1480 640 1480 620 {}
N 1480 880 1480 920 {}
N 1480 700 1480 760 {}
N 1480 760 1480 820 {}
N 1520 670 1540 670 {}
N 1540 670 1540 760 {}
N 1540 760 1540 850 {}
N 1540 850 1520 850 {}
N 1440 130 1540 130 {}
N 1540 130 1540 670 {}
N 1300 650 1300 760 {}
N 1300 760 1300 870 {}
N 1360 650 1360 760 {}
N 1360 760 1360 870 {}
N 1330 610 1330 590 {}
N 1330 910 1330 930 {}
N 1480 760 1360 760 {}
N 1300 760 880 760 {}
N 880 760 880 -130 {}
N 1760 -250 1760 -270 {}
N 1760 -10 1760 30 {}
N 1760 -190 1760 -130 {}
N 1760 -130 1760 -70 {}
N 1720 -220 1700 -220 {}
N 1700 -220 1700 -40 {}
N 1700 -40 1720 -40 {}
N 860 -130 860 -420 {}
N 860 -420 1700 -420 {}
N 1700 -420 1700 -220 {}
N -100 -560 -40 -560 {}
N -100 -520 -40 -520 {}
N 1760 -130 1920 -130 {}
N -100 -680 -40 -680 {}
N -100 -640 -40 -640 {}
T {master input} 50 -200 0 0 0.2 0.2 {}
T {master} 270 -162 0 0 0.2 0.2 {}
T {master} 510 -162 0 0 0.2 0.2 {}
T {master, reset
forces high} 650 28 0 0 0.2 0.2 {}
T {master, reset
forces high} 650 148 0 0 0.2 0.2 {}
T {reset complement} 330 258 0 0 0.2 0.2 {}
T {reset complement} 330 438 0 0 0.2 0.2 {}
T {weak keeper} 570 698 0 0 0.2 0.2 {}
T {weak keeper} 570 878 0 0 0.2 0.2 {}
T {master keeper} 560 560 0 0 0.2 0.2 {}
T {slave input} 850 -330 0 0 0.2 0.2 {}
T {slave} 1450 -102 0 0 0.2 0.2 {}
T {slave} 1450 18 0 0 0.2 0.2 {}
T {slave, reset
forces low} 1070 218 0 0 0.2 0.2 {}
T {slave, reset
forces low} 1310 218 0 0 0.2 0.2 {}
T {weak keeper} 1390 698 0 0 0.2 0.2 {}
T {weak keeper} 1390 878 0 0 0.2 0.2 {}
T {slave keeper} 1380 560 0 0 0.2 0.2 {}
T {matches the pull-down} 1770 -192 0 0 0.2 0.2 {}
T {drives a block input} 1770 -12 0 0 0.2 0.2 {}
T {Both clock phases come from the control's clock tree,
so the flop has no clock inverters of its own.} 100 -680 0 0 0.3 0.3 {}
