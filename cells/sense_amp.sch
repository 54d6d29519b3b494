v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 400 460 0 1 {name=p1 lab=BL}
C {devices/iopin.sym} 1160 460 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} 130 740 0 0 {name=p3 lab=SAE}
C {devices/ipin.sym} 320 610 0 0 {name=p4 lab=MRS}
C {devices/opin.sym} 960 250 0 0 {name=p5 lab=SO}
C {devices/opin.sym} 600 250 0 1 {name=p6 lab=SOB}
C {devices/iopin.sym} -20 0 0 1 {name=p7 lab=VDDP}
C {devices/iopin.sym} 350 710 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 800 600 0 1 {name=MTAIL L=0.15 W=2 nf=1 mult=1 body=VSS ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 640 460 0 0 {name=MIL L=0.5 W=4 nf=1 mult=1 body=VSS ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 920 460 0 1 {name=MIR L=0.5 W=4 nf=1 mult=1 body=VSS ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 680 300 0 1 {name=MNL L=0.3 W=2 nf=1 mult=1 body=VSS ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 880 300 0 0 {name=MNR L=0.3 W=2 nf=1 mult=1 body=VSS ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 680 100 0 1 {name=MPL L=0.3 W=1.68 nf=1 mult=1 body=VDDP ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 880 100 0 0 {name=MPR L=0.3 W=1.68 nf=1 mult=1 body=VDDP ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 200 100 0 0 {name=MRL L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1360 100 0 1 {name=MRR L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 60 100 0 1 {name=MXL L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 100 0 0 {name=MXR L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 380 560 0 0 {name=MPM L=0.15 W=0.42 nf=1 mult=1 body=VDDP ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 380 660 0 0 {name=MNM L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 530 0 0 {name=CM model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 530 0 0 {name=CD model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 590 0 1 {name=l_vddp_dummy lab=VDDP}
C {devices/lab_pin.sym} 400 500 0 0 {name=l_vddp_plate lab=VDDP}
C {devices/lab_wire.sym} 880 520 0 0 {name=node_tail sig_type=std_logic lab=TAIL}
C {devices/lab_wire.sym} 300 420 0 0 {name=node_xl sig_type=std_logic lab=XL}
C {devices/lab_wire.sym} 1280 420 0 0 {name=node_xr sig_type=std_logic lab=XR}
C {devices/lab_wire.sym} 520 610 0 0 {name=node_plate sig_type=std_logic lab=PLATE}
N -20 0 40 0 {}
N 40 0 40 70 {}
N 40 0 220 0 {}
N 220 0 220 70 {}
N 220 0 660 0 {}
N 660 0 660 70 {}
N 660 0 900 0 {}
N 900 0 900 70 {}
N 900 0 1340 0 {}
N 1340 0 1340 70 {}
N 1340 0 1520 0 {}
N 1520 0 1520 70 {}
N 660 130 660 170 {}
N 660 170 660 200 {}
N 660 200 660 250 {}
N 660 250 660 270 {}
N 660 250 600 250 {}
N 900 130 900 170 {}
N 900 170 900 200 {}
N 900 200 900 230 {}
N 900 230 900 250 {}
N 900 250 900 270 {}
N 900 250 960 250 {}
N 700 100 740 100 {}
N 740 100 740 230 {}
N 740 230 740 300 {}
N 740 300 700 300 {}
N 860 100 820 100 {}
N 820 100 820 170 {}
N 820 170 820 300 {}
N 820 300 860 300 {}
N 660 170 820 170 {}
N 900 230 740 230 {}
N 220 130 220 200 {}
N 220 200 660 200 {}
N 1340 130 1340 200 {}
N 1340 200 900 200 {}
N 660 330 660 420 {}
N 660 420 660 430 {}
N 900 330 900 420 {}
N 900 420 900 430 {}
N 40 130 40 420 {}
N 40 420 660 420 {}
N 1520 130 1520 420 {}
N 1520 420 900 420 {}
N 660 490 660 520 {}
N 660 520 780 520 {}
N 780 520 900 520 {}
N 900 520 900 490 {}
N 780 520 780 570 {}
N 780 630 780 710 {}
N 350 710 400 710 {}
N 400 710 780 710 {}
N 80 100 130 100 {}
N 130 100 180 100 {}
N 130 100 130 740 {}
N 130 740 840 740 {}
N 840 740 1430 740 {}
N 820 600 840 600 {}
N 840 600 840 740 {}
N 1380 100 1430 100 {}
N 1430 100 1480 100 {}
N 1430 100 1430 740 {}
N 400 460 560 460 {}
N 560 460 620 460 {}
N 560 460 560 500 {}
N 940 460 1000 460 {}
N 1000 460 1160 460 {}
N 1000 460 1000 500 {}
N 1000 560 1000 590 {}
N 400 530 400 500 {}
N 400 590 400 610 {}
N 400 610 400 630 {}
N 400 610 560 610 {}
N 560 610 560 560 {}
N 400 690 400 710 {}
N 360 560 320 560 {}
N 320 560 320 610 {}
N 320 610 320 660 {}
N 320 660 360 660 {}
T {reset: clears
the input
pair's drains} 48 150 0 0 0.2 0.2 {}
T {reset:
matches MXL} 1445 150 0 0 0.2 0.2 {}
T {reset: output high} 230 140 0 0 0.2 0.2 {}
T {reset: output high} 1225 140 0 0 0.2 0.2 {}
T {latch: holds the high side} 500 140 0 0 0.2 0.2 {}
T {latch: matches MPL} 920 140 0 0 0.2 0.2 {}
T {latch: long for a low offset} 400 290 0 0 0.2 0.2 {}
T {latch: matches MNL} 1000 290 0 0 0.2 0.2 {}
T {input: long and
wide for a low
offset} 670 530 0 0 0.2 0.2 {}
T {input: matches MIL} 790 535 0 0 0.2 0.2 {}
T {tail: resolves 100 mV well
inside 0.3 ns at ss_cold} 850 625 0 0 0.2 0.2 {}
T {plate driver: steps
the plate on MRS} 150 515 0 0 0.2 0.2 {}
T {plate driver} 190 640 0 0 0.2 0.2 {}
T {margin-read: smallest
MIM, the same unit as
the bitline's 15} 408 468 0 0 0.2 0.2 {}
T {dummy: gives BLB
the same load} 1110 500 0 0 0.2 0.2 {}
