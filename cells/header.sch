v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 0 0 0 {name=p1 lab=PD}
C {devices/ipin.sym} -900 -760 0 0 {name=p2 lab=CLK}
C {devices/opin.sym} 1500 2770 0 0 {name=p3 lab=RSTB}
C {devices/opin.sym} 1800 3220 0 0 {name=p4 lab=CLAMP}
C {devices/iopin.sym} -900 -1100 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} 3400 700 0 0 {name=p6 lab=VDDP}
C {devices/iopin.sym} -900 -1060 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -700 -850 0 0 {name=MPfck0 L=0.25 W=0.84 nf=1 mult=1 body=VDD ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -700 -670 0 0 {name=MNfck0 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 -900 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -680 -600 0 1 {name=l3 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -400 -850 0 0 {name=MPfck1 L=0.25 W=0.84 nf=1 mult=1 body=VDD ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -400 -670 0 0 {name=MNfck1 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -900 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} -380 -600 0 1 {name=l7 lab=VSS}
C {devices/lab_wire.sym} -560 -760 0 0 {name=n8 sig_type=std_logic lab=fckb}
C {devices/lab_pin.sym} -240 -760 0 1 {name=l9 lab=fcki}
C {sky130_fd_pr/pfet3_01v8.sym} -400 230 0 0 {name=MPpdb L=0.25 W=0.84 nf=1 mult=1 body=VDD ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -400 410 0 0 {name=MNpdb L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 180 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} -380 480 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 100 -130 1 0 {name=MNfin L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 100 130 3 0 {name=MPfin L=0.25 W=0.42 nf=1 mult=1 body=VDD ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 -170 0 1 {name=l16 lab=fckb}
C {devices/lab_pin.sym} 100 170 0 1 {name=l17 lab=fcki}
C {sky130_fd_pr/pfet3_01v8.sym} 340 -190 0 0 {name=MPfma L=0.25 W=0.84 nf=1 mult=1 body=VDD ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 580 -190 0 0 {name=MPfmb L=0.25 W=0.84 nf=1 mult=1 body=VDD ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 720 0 0 0 {name=MNfma L=0.15 W=0.84 nf=1 mult=1 body=VSS ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 720 120 0 0 {name=MNfmb L=0.15 W=0.84 nf=1 mult=1 body=VSS ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -240 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 600 -240 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 740 190 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 400 230 0 0 {name=MPfrb L=0.25 W=0.84 nf=1 mult=1 body=VDD ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 400 410 0 0 {name=MNfrb L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 180 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 420 480 0 1 {name=l28 lab=VSS}
C {devices/lab_wire.sym} 200 0 0 0 {name=n29 sig_type=std_logic lab=fm}
C {sky130_fd_pr/pfet3_01v8.sym} 780 670 0 1 {name=MPfmf L=0.25 W=0.42 nf=1 mult=1 body=VDD ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 780 850 0 1 {name=MNfmf L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 620 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 760 920 0 1 {name=l33 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 610 630 3 1 {name=MNfmk L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 610 890 1 1 {name=MPfmk L=0.25 W=0.42 nf=1 mult=1 body=VDD ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 610 590 0 1 {name=l36 lab=fcki}
C {devices/lab_pin.sym} 610 930 0 1 {name=l37 lab=fckb}
C {sky130_fd_pr/nfet3_01v8.sym} 900 -260 1 0 {name=MNfsl L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 900 0 3 0 {name=MPfsl L=0.25 W=0.42 nf=1 mult=1 body=VDD ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -300 0 1 {name=l40 lab=fcki}
C {devices/lab_pin.sym} 900 40 0 1 {name=l41 lab=fckb}
C {sky130_fd_pr/pfet3_01v8.sym} 1520 -130 0 0 {name=MPfsa L=0.25 W=1.68 nf=1 mult=1 body=VDD ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1520 -10 0 0 {name=MPfsb L=0.25 W=1.68 nf=1 mult=1 body=VDD ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1140 190 0 0 {name=MNfsa L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 190 0 0 {name=MNfsb L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -180 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1160 260 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1400 260 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 1280 -10 0 0 {name=l49 lab=pdb}
C {devices/lab_wire.sym} 1000 -130 0 0 {name=n50 sig_type=std_logic lab=fs}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 670 0 1 {name=MPfsf L=0.25 W=0.42 nf=1 mult=1 body=VDD ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 850 0 1 {name=MNfsf L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 620 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1580 920 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1430 630 3 1 {name=MNfsk L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1430 890 1 1 {name=MPfsk L=0.25 W=0.42 nf=1 mult=1 body=VDD ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1430 590 0 1 {name=l57 lab=fckb}
C {devices/lab_pin.sym} 1430 930 0 1 {name=l58 lab=fcki}
C {sky130_fd_pr/pfet3_01v8.sym} 1840 -220 0 0 {name=MPfq L=0.25 W=1.68 nf=1 mult=1 body=VDD ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1840 -40 0 0 {name=MNfq L=0.15 W=0.84 nf=1 mult=1 body=VSS ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 -270 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1860 30 0 1 {name=l62 lab=VSS}
C {devices/lab_wire.sym} -200 320 0 0 {name=n63 sig_type=std_logic lab=pdb}
C {sky130_fd_pr/pfet3_01v8.sym} 2300 -220 0 0 {name=MPg1a L=0.25 W=0.84 nf=1 mult=1 body=VDD ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2300 -40 0 0 {name=MNg1a L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -270 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 2600 -220 0 0 {name=MPg1 L=0.25 W=1.68 nf=1 mult=1 body=VDD ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2600 -40 0 0 {name=MNg1 L=0.15 W=0.84 nf=1 mult=1 body=VSS ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l71 lab=VSS}
C {devices/lab_wire.sym} 2000 -130 0 0 {name=n72 sig_type=std_logic lab=pdq}
C {sky130_fd_pr/pfet3_01v8.sym} 2900 -130 0 0 {name=MPh1 L=0.25 W=16 nf=4 mult=1 body=VDD ad=2.32 pd=17.16 as=3.48 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -180 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 2300 230 0 0 {name=MPpdqb L=0.25 W=0.84 nf=1 mult=1 body=VDD ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2300 410 0 0 {name=MNpdqb L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 180 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 2320 480 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 2440 320 0 1 {name=l79 lab=pdqb}
C {sky130_fd_pr/pfet3_01v8.sym} -400 1410 0 0 {name=MPsns L=0.25 W=1 nf=1 mult=1 body=VDD ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -400 1590 0 0 {name=MNsns L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 1360 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} -380 1660 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} -520 1500 0 0 {name=l84 lab=VDDP}
C {sky130_fd_pr/pfet3_01v8.sym} -100 1410 0 0 {name=MPok L=0.25 W=0.84 nf=1 mult=1 body=VDD ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -100 1590 0 0 {name=MNok L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1360 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} -80 1660 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 580 1500 0 0 {name=MPoffa L=0.25 W=1.68 nf=1 mult=1 body=VDD ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 580 1620 0 0 {name=MPoffb L=0.25 W=1.68 nf=1 mult=1 body=VDD ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 200 1820 0 0 {name=MNoffa L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 440 1820 0 0 {name=MNoffb L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 1450 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 220 1890 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 460 1890 0 1 {name=l95 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1480 1500 0 0 {name=MPona L=0.25 W=1.68 nf=1 mult=1 body=VDD ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1480 1620 0 0 {name=MPonb L=0.25 W=1.68 nf=1 mult=1 body=VDD ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 1820 0 0 {name=MNona L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1340 1820 0 0 {name=MNonb L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1450 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 1120 1890 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 1360 1890 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l103 lab=pdq}
C {devices/lab_wire.sym} 760 1760 0 0 {name=n104 sig_type=std_logic lab=off}
C {devices/lab_wire.sym} 1600 1760 0 0 {name=n105 sig_type=std_logic lab=on}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 1670 0 0 {name=MPg2a L=0.25 W=0.84 nf=1 mult=1 body=VDD ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 1850 0 0 {name=MNg2a L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1620 0 1 {name=l108 lab=VDD}
C {devices/lab_pin.sym} 1820 1920 0 1 {name=l109 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 2100 1670 0 0 {name=MPg2b L=0.25 W=3.36 nf=2 mult=1 body=VDD ad=0.4872 pd=3.94 as=0.9744 ps=7.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 1850 0 0 {name=MNg2b L=0.15 W=1.68 nf=2 mult=1 body=VSS ad=0.2436 pd=2.26 as=0.4872 ps=4.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1620 0 1 {name=l112 lab=VDD}
C {devices/lab_pin.sym} 2120 1920 0 1 {name=l113 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 2400 1670 0 0 {name=MPg2 L=0.25 W=13.44 nf=8 mult=1 body=VDD ad=1.949 pd=15.76 as=2.436 ps=19.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 1850 0 0 {name=MNg2 L=0.15 W=6.72 nf=4 mult=1 body=VSS ad=0.9744 pd=7.88 as=1.462 ps=11.82 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1620 0 1 {name=l116 lab=VDD}
C {devices/lab_pin.sym} 2420 1920 0 1 {name=l117 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 2900 1760 0 0 {name=MPh2 L=0.25 W=120 nf=30 mult=1 body=VDD ad=17.4 pd=128.7 as=18.56 ps=137.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 1710 0 1 {name=l119 lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} -700 2810 0 0 {name=MPr1 L=0.25 W=0.84 nf=1 mult=1 body=VDD ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -700 2990 0 0 {name=MNr1 L=1 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 2760 0 1 {name=l122 lab=VDD}
C {devices/lab_pin.sym} -680 3060 0 1 {name=l123 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -400 2810 0 0 {name=MPr2 L=0.25 W=0.84 nf=1 mult=1 body=VDD ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -400 2990 0 0 {name=MNr2 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 2760 0 1 {name=l126 lab=VDD}
C {devices/lab_pin.sym} -380 3060 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} -820 2900 0 0 {name=l128 lab=on}
C {sky130_fd_pr/pfet3_01v8.sym} -700 3370 0 0 {name=MPc1 L=0.25 W=0.84 nf=1 mult=1 body=VDD ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -700 3550 0 0 {name=MNc1 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 3320 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} -680 3620 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -400 3370 0 0 {name=MPc2 L=0.25 W=0.84 nf=1 mult=1 body=VDD ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -400 3550 0 0 {name=MNc2 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 3320 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} -380 3620 0 1 {name=l136 lab=VSS}
C {devices/lab_pin.sym} -820 3460 0 0 {name=l137 lab=CLK}
C {devices/lab_wire.sym} -560 3460 0 0 {name=n138 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -240 3460 0 1 {name=l139 lab=clkd}
C {sky130_fd_pr/nfet3_01v8.sym} 0 2770 1 0 {name=MNrl L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 3030 3 0 {name=MPrl L=0.25 W=0.42 nf=1 mult=1 body=VDD ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 2730 0 1 {name=l142 lab=clkd}
C {devices/lab_pin.sym} 0 3070 0 1 {name=l143 lab=clkb}
C {sky130_fd_pr/pfet3_01v8.sym} 340 2710 0 0 {name=MPxba L=0.25 W=0.84 nf=1 mult=1 body=VDD ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 580 2710 0 0 {name=MPxbb L=0.25 W=0.84 nf=1 mult=1 body=VDD ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 720 2900 0 0 {name=MNxba L=0.15 W=0.84 nf=1 mult=1 body=VSS ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 720 3020 0 0 {name=MNxbb L=0.15 W=0.84 nf=1 mult=1 body=VSS ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 2660 0 1 {name=l148 lab=VDD}
C {devices/lab_pin.sym} 600 2660 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 740 3090 0 1 {name=l150 lab=VSS}
C {devices/lab_wire.sym} 180 2900 0 0 {name=n151 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 460 3020 0 0 {name=l152 lab=pdqb}
C {sky130_fd_pr/pfet3_01v8.sym} 820 3570 0 1 {name=MPxk L=0.25 W=0.42 nf=1 mult=1 body=VDD ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 820 3750 0 1 {name=MNxk L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 3520 0 1 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 800 3820 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 440 3530 3 1 {name=MNxt L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 440 3790 1 1 {name=MPxt L=0.25 W=0.42 nf=1 mult=1 body=VDD ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 3490 0 1 {name=l159 lab=clkb}
C {devices/lab_pin.sym} 440 3830 0 1 {name=l160 lab=clkd}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 2680 0 0 {name=MPrst L=0.25 W=1.68 nf=1 mult=1 body=VDD ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 2860 0 0 {name=MNrst L=0.15 W=0.84 nf=1 mult=1 body=VSS ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2630 0 1 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 1220 2930 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 3130 0 0 {name=MPcl1 L=0.25 W=0.84 nf=1 mult=1 body=VDD ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 3310 0 0 {name=MNcl1 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3080 0 1 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 1220 3380 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 3130 0 0 {name=MPcl2 L=0.25 W=3.36 nf=2 mult=1 body=VDD ad=0.4872 pd=3.94 as=0.9744 ps=7.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 3310 0 0 {name=MNcl2 L=0.15 W=1.68 nf=2 mult=1 body=VSS ad=0.2436 pd=2.26 as=0.4872 ps=4.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 3080 0 1 {name=l171 lab=VDD}
C {devices/lab_pin.sym} 1520 3380 0 1 {name=l172 lab=VSS}
C {devices/lab_wire.sym} 960 2770 0 0 {name=n173 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} -820 -1100 0 1 {name=l174 lab=VDD}
C {devices/lab_pin.sym} -820 -1060 0 1 {name=l175 lab=VSS}
N -680 -880 -680 -900 {}
N -680 -640 -680 -600 {}
N -680 -820 -680 -760 {}
N -680 -760 -680 -700 {}
N -720 -850 -740 -850 {}
N -740 -850 -740 -760 {}
N -740 -760 -740 -670 {}
N -740 -670 -720 -670 {}
N -380 -880 -380 -900 {}
N -380 -640 -380 -600 {}
N -380 -820 -380 -760 {}
N -380 -760 -380 -700 {}
N -420 -850 -440 -850 {}
N -440 -850 -440 -760 {}
N -440 -760 -440 -670 {}
N -440 -670 -420 -670 {}
N -900 -760 -740 -760 {}
N -680 -760 -560 -760 {}
N -560 -760 -440 -760 {}
N -380 -760 -240 -760 {}
N -380 200 -380 180 {}
N -380 440 -380 480 {}
N -380 260 -380 320 {}
N -380 320 -380 380 {}
N -420 230 -440 230 {}
N -440 230 -440 320 {}
N -440 320 -440 410 {}
N -440 410 -420 410 {}
N 70 -110 70 0 {}
N 70 0 70 110 {}
N 130 -110 130 0 {}
N 130 0 130 110 {}
N 100 -150 100 -170 {}
N 100 150 100 170 {}
N 0 0 70 0 {}
N 360 -220 360 -240 {}
N 600 -220 600 -240 {}
N 740 30 740 90 {}
N 740 150 740 190 {}
N 360 -160 360 -130 {}
N 600 -160 600 -130 {}
N 360 -130 600 -130 {}
N 600 -130 740 -130 {}
N 740 -130 740 -30 {}
N 320 -190 300 -190 {}
N 300 -190 300 0 {}
N 300 0 700 0 {}
N 560 -190 540 -190 {}
N 540 -190 540 120 {}
N 540 120 700 120 {}
N 130 0 200 0 {}
N 200 0 300 0 {}
N 420 200 420 180 {}
N 420 440 420 480 {}
N 420 260 420 320 {}
N 420 320 420 380 {}
N 380 230 360 230 {}
N 360 230 360 320 {}
N 360 320 360 410 {}
N 360 410 380 410 {}
N 420 320 540 320 {}
N 540 320 540 120 {}
N 280 320 360 320 {}
N 760 640 760 620 {}
N 760 880 760 920 {}
N 760 700 760 760 {}
N 760 760 760 820 {}
N 800 670 820 670 {}
N 820 670 820 760 {}
N 820 760 820 850 {}
N 820 850 800 850 {}
N 740 -130 820 -130 {}
N 820 -130 870 -130 {}
N 820 -130 820 670 {}
N 580 650 580 760 {}
N 580 760 580 870 {}
N 640 650 640 760 {}
N 640 760 640 870 {}
N 610 610 610 590 {}
N 610 910 610 930 {}
N 760 760 640 760 {}
N 580 760 200 760 {}
N 200 760 200 0 {}
N 870 -240 870 -130 {}
N 870 -130 870 -20 {}
N 930 -240 930 -130 {}
N 930 -130 930 -20 {}
N 900 -280 900 -300 {}
N 900 20 900 40 {}
N 1540 -160 1540 -180 {}
N 1540 -100 1540 -40 {}
N 1160 220 1160 260 {}
N 1400 220 1400 260 {}
N 1160 160 1160 130 {}
N 1400 160 1400 130 {}
N 1160 130 1400 130 {}
N 1400 130 1540 130 {}
N 1540 130 1540 20 {}
N 1120 190 1100 190 {}
N 1100 190 1100 -130 {}
N 1100 -130 1500 -130 {}
N 1360 190 1340 190 {}
N 1340 190 1340 -10 {}
N 1340 -10 1500 -10 {}
N 930 -130 960 -130 {}
N 960 -130 980 -130 {}
N 980 -130 1000 -130 {}
N 1000 -130 1100 -130 {}
N 1280 -10 1340 -10 {}
N 1580 640 1580 620 {}
N 1580 880 1580 920 {}
N 1580 700 1580 760 {}
N 1580 760 1580 820 {}
N 1620 670 1640 670 {}
N 1640 670 1640 760 {}
N 1640 760 1640 850 {}
N 1640 850 1620 850 {}
N 1540 130 1640 130 {}
N 1640 130 1640 670 {}
N 1400 650 1400 760 {}
N 1400 760 1400 870 {}
N 1460 650 1460 760 {}
N 1460 760 1460 870 {}
N 1430 610 1430 590 {}
N 1430 910 1430 930 {}
N 1580 760 1460 760 {}
N 1400 760 980 760 {}
N 980 760 980 -130 {}
N 1860 -250 1860 -270 {}
N 1860 -10 1860 30 {}
N 1860 -190 1860 -130 {}
N 1860 -130 1860 -70 {}
N 1820 -220 1800 -220 {}
N 1800 -220 1800 -40 {}
N 1800 -40 1820 -40 {}
N 960 -130 960 -420 {}
N 960 -420 1800 -420 {}
N 1800 -420 1800 -220 {}
N -900 0 -600 0 {}
N -600 0 0 0 {}
N -600 0 -600 320 {}
N -600 320 -440 320 {}
N -380 320 -200 320 {}
N -200 320 280 320 {}
N 2320 -250 2320 -270 {}
N 2320 -10 2320 30 {}
N 2320 -190 2320 -130 {}
N 2320 -130 2320 -70 {}
N 2280 -220 2260 -220 {}
N 2260 -220 2260 -130 {}
N 2260 -130 2260 -40 {}
N 2260 -40 2280 -40 {}
N 2620 -250 2620 -270 {}
N 2620 -10 2620 30 {}
N 2620 -190 2620 -130 {}
N 2620 -130 2620 -70 {}
N 2580 -220 2560 -220 {}
N 2560 -220 2560 -130 {}
N 2560 -130 2560 -40 {}
N 2560 -40 2580 -40 {}
N 1860 -130 2000 -130 {}
N 2000 -130 2260 -130 {}
N 2320 -130 2560 -130 {}
N 2620 -130 2880 -130 {}
N 2920 -160 2920 -180 {}
N 2320 200 2320 180 {}
N 2320 440 2320 480 {}
N 2320 260 2320 320 {}
N 2320 320 2320 380 {}
N 2280 230 2260 230 {}
N 2260 230 2260 320 {}
N 2260 320 2260 410 {}
N 2260 410 2280 410 {}
N 2000 -130 2000 320 {}
N 2000 320 2260 320 {}
N 2320 320 2440 320 {}
N -380 1380 -380 1360 {}
N -380 1620 -380 1660 {}
N -380 1440 -380 1500 {}
N -380 1500 -380 1560 {}
N -420 1410 -440 1410 {}
N -440 1410 -440 1500 {}
N -440 1500 -440 1590 {}
N -440 1590 -420 1590 {}
N -520 1500 -440 1500 {}
N -80 1380 -80 1360 {}
N -80 1620 -80 1660 {}
N -80 1440 -80 1500 {}
N -80 1500 -80 1560 {}
N -120 1410 -140 1410 {}
N -140 1410 -140 1500 {}
N -140 1500 -140 1590 {}
N -140 1590 -120 1590 {}
N -380 1500 -140 1500 {}
N 600 1470 600 1450 {}
N 600 1530 600 1590 {}
N 220 1850 220 1890 {}
N 460 1850 460 1890 {}
N 220 1790 220 1760 {}
N 460 1790 460 1760 {}
N 220 1760 460 1760 {}
N 460 1760 600 1760 {}
N 600 1760 600 1650 {}
N 180 1820 160 1820 {}
N 160 1820 160 1500 {}
N 160 1500 560 1500 {}
N 420 1820 400 1820 {}
N 400 1820 400 1620 {}
N 400 1620 560 1620 {}
N -80 1500 160 1500 {}
N 1500 1470 1500 1450 {}
N 1500 1530 1500 1590 {}
N 1120 1850 1120 1890 {}
N 1360 1850 1360 1890 {}
N 1120 1790 1120 1760 {}
N 1360 1790 1360 1760 {}
N 1120 1760 1360 1760 {}
N 1360 1760 1500 1760 {}
N 1500 1760 1500 1650 {}
N 1080 1820 1060 1820 {}
N 1060 1820 1060 1500 {}
N 1060 1500 1460 1500 {}
N 1320 1820 1300 1820 {}
N 1300 1820 1300 1620 {}
N 1300 1620 1460 1620 {}
N 980 1500 1060 1500 {}
N 600 1760 760 1760 {}
N 760 1760 860 1760 {}
N 860 1760 860 1620 {}
N 860 1620 1300 1620 {}
N 1500 1760 1560 1760 {}
N 1560 1760 1600 1760 {}
N 1560 1760 1560 2060 {}
N 1560 2060 120 2060 {}
N 120 2060 120 1620 {}
N 120 1620 400 1620 {}
N 1820 1640 1820 1620 {}
N 1820 1880 1820 1920 {}
N 1820 1700 1820 1760 {}
N 1820 1760 1820 1820 {}
N 1780 1670 1760 1670 {}
N 1760 1670 1760 1760 {}
N 1760 1760 1760 1850 {}
N 1760 1850 1780 1850 {}
N 2120 1640 2120 1620 {}
N 2120 1880 2120 1920 {}
N 2120 1700 2120 1760 {}
N 2120 1760 2120 1820 {}
N 2080 1670 2060 1670 {}
N 2060 1670 2060 1760 {}
N 2060 1760 2060 1850 {}
N 2060 1850 2080 1850 {}
N 2420 1640 2420 1620 {}
N 2420 1880 2420 1920 {}
N 2420 1700 2420 1760 {}
N 2420 1760 2420 1820 {}
N 2380 1670 2360 1670 {}
N 2360 1670 2360 1760 {}
N 2360 1760 2360 1850 {}
N 2360 1850 2380 1850 {}
N 1600 1760 1760 1760 {}
N 1820 1760 2060 1760 {}
N 2120 1760 2360 1760 {}
N 2420 1760 2880 1760 {}
N 2920 1730 2920 1710 {}
N 2920 -100 2920 -40 {}
N 2920 -40 3200 -40 {}
N 3200 -40 3200 700 {}
N 3200 700 3200 1850 {}
N 3200 1850 2920 1850 {}
N 2920 1850 2920 1790 {}
N -680 2780 -680 2760 {}
N -680 3020 -680 3060 {}
N -680 2840 -680 2900 {}
N -680 2900 -680 2960 {}
N -720 2810 -740 2810 {}
N -740 2810 -740 2900 {}
N -740 2900 -740 2990 {}
N -740 2990 -720 2990 {}
N -380 2780 -380 2760 {}
N -380 3020 -380 3060 {}
N -380 2840 -380 2900 {}
N -380 2900 -380 2960 {}
N -420 2810 -440 2810 {}
N -440 2810 -440 2900 {}
N -440 2900 -440 2990 {}
N -440 2990 -420 2990 {}
N -820 2900 -740 2900 {}
N -680 2900 -440 2900 {}
N -680 3340 -680 3320 {}
N -680 3580 -680 3620 {}
N -680 3400 -680 3460 {}
N -680 3460 -680 3520 {}
N -720 3370 -740 3370 {}
N -740 3370 -740 3460 {}
N -740 3460 -740 3550 {}
N -740 3550 -720 3550 {}
N -380 3340 -380 3320 {}
N -380 3580 -380 3620 {}
N -380 3400 -380 3460 {}
N -380 3460 -380 3520 {}
N -420 3370 -440 3370 {}
N -440 3370 -440 3460 {}
N -440 3460 -440 3550 {}
N -440 3550 -420 3550 {}
N -820 3460 -740 3460 {}
N -680 3460 -560 3460 {}
N -560 3460 -440 3460 {}
N -380 3460 -240 3460 {}
N -30 2790 -30 2900 {}
N -30 2900 -30 3010 {}
N 30 2790 30 2900 {}
N 30 2900 30 3010 {}
N 0 2750 0 2730 {}
N 0 3050 0 3070 {}
N -380 2900 -30 2900 {}
N 360 2680 360 2660 {}
N 600 2680 600 2660 {}
N 740 2930 740 2990 {}
N 740 3050 740 3090 {}
N 360 2740 360 2770 {}
N 600 2740 600 2770 {}
N 360 2770 600 2770 {}
N 600 2770 740 2770 {}
N 740 2770 740 2870 {}
N 320 2710 300 2710 {}
N 300 2710 300 2900 {}
N 300 2900 700 2900 {}
N 560 2710 540 2710 {}
N 540 2710 540 3020 {}
N 540 3020 700 3020 {}
N 30 2900 180 2900 {}
N 180 2900 300 2900 {}
N 460 3020 540 3020 {}
N 800 3540 800 3520 {}
N 800 3780 800 3820 {}
N 800 3600 800 3660 {}
N 800 3660 800 3720 {}
N 840 3570 860 3570 {}
N 860 3570 860 3660 {}
N 860 3660 860 3750 {}
N 860 3750 840 3750 {}
N 740 2770 860 2770 {}
N 860 2770 860 3570 {}
N 410 3550 410 3660 {}
N 410 3660 410 3770 {}
N 470 3550 470 3660 {}
N 470 3660 470 3770 {}
N 440 3510 440 3490 {}
N 440 3810 440 3830 {}
N 800 3660 470 3660 {}
N 410 3660 180 3660 {}
N 180 3660 180 2900 {}
N 1220 2650 1220 2630 {}
N 1220 2890 1220 2930 {}
N 1220 2710 1220 2770 {}
N 1220 2770 1220 2830 {}
N 1180 2680 1160 2680 {}
N 1160 2680 1160 2770 {}
N 1160 2770 1160 2860 {}
N 1160 2860 1180 2860 {}
N 860 2770 960 2770 {}
N 960 2770 1040 2770 {}
N 1040 2770 1160 2770 {}
N 1220 3100 1220 3080 {}
N 1220 3340 1220 3380 {}
N 1220 3160 1220 3220 {}
N 1220 3220 1220 3280 {}
N 1180 3130 1160 3130 {}
N 1160 3130 1160 3220 {}
N 1160 3220 1160 3310 {}
N 1160 3310 1180 3310 {}
N 1520 3100 1520 3080 {}
N 1520 3340 1520 3380 {}
N 1520 3160 1520 3220 {}
N 1520 3220 1520 3280 {}
N 1480 3130 1460 3130 {}
N 1460 3130 1460 3220 {}
N 1460 3220 1460 3310 {}
N 1460 3310 1480 3310 {}
N 1040 2770 1040 3220 {}
N 1040 3220 1160 3220 {}
N 1220 3220 1460 3220 {}
N 1220 2770 1500 2770 {}
N 1520 3220 1800 3220 {}
N -900 -1100 -820 -1100 {}
N 3200 700 3400 700 {}
N -900 -1060 -820 -1060 {}
T {local clock} -670 -822 0 0 0.2 0.2 {}
T {local clock} -670 -642 0 0 0.2 0.2 {}
T {local clock} -370 -822 0 0 0.2 0.2 {}
T {local clock} -370 -642 0 0 0.2 0.2 {}
T {always on} -370 258 0 0 0.2 0.2 {}
T {power-down
complement} -370 438 0 0 0.2 0.2 {}
T {master input} 150 -200 0 0 0.2 0.2 {}
T {master} 370 -162 0 0 0.2 0.2 {}
T {master} 610 -162 0 0 0.2 0.2 {}
T {master, reset
forces high} 750 28 0 0 0.2 0.2 {}
T {master, reset
forces high} 750 148 0 0 0.2 0.2 {}
T {reset complement} 430 258 0 0 0.2 0.2 {}
T {reset complement} 430 438 0 0 0.2 0.2 {}
T {weak keeper} 670 698 0 0 0.2 0.2 {}
T {weak keeper} 670 878 0 0 0.2 0.2 {}
T {master keeper} 660 560 0 0 0.2 0.2 {}
T {slave input} 950 -330 0 0 0.2 0.2 {}
T {slave} 1550 -102 0 0 0.2 0.2 {}
T {slave} 1550 18 0 0 0.2 0.2 {}
T {slave, reset
forces low} 1170 218 0 0 0.2 0.2 {}
T {slave, reset
forces low} 1410 218 0 0 0.2 0.2 {}
T {weak keeper} 1490 698 0 0 0.2 0.2 {}
T {weak keeper} 1490 878 0 0 0.2 0.2 {}
T {slave keeper} 1480 560 0 0 0.2 0.2 {}
T {matches the pull-down} 1870 -192 0 0 0.2 0.2 {}
T {drives a block input} 1870 -12 0 0 0.2 0.2 {}
T {always on} 2330 -192 0 0 0.2 0.2 {}
T {always on} 2330 -12 0 0 0.2 0.2 {}
T {always on} 2630 -192 0 0 0.2 0.2 {}
T {drives the
first header} 2630 -12 0 0 0.2 0.2 {}
T {first step: bounds
the inrush into VDDP} 2930 -102 0 0 0.2 0.2 {}
T {always on} 2330 258 0 0 0.2 0.2 {}
T {always on} 2330 438 0 0 0.2 0.2 {}
T {strong: raises
the trip point} -370 1438 0 0 0.2 0.2 {}
T {weak: trips with
VDDP near 1 V} -370 1618 0 0 0.2 0.2 {}
T {always on} -70 1438 0 0 0.2 0.2 {}
T {always on} -70 1618 0 0 0.2 0.2 {}
T {always on} 610 1528 0 0 0.2 0.2 {}
T {always on} 610 1648 0 0 0.2 0.2 {}
T {second step
latch} 230 1848 0 0 0.2 0.2 {}
T {second step
latch} 470 1848 0 0 0.2 0.2 {}
T {always on} 1510 1528 0 0 0.2 0.2 {}
T {always on} 1510 1648 0 0 0.2 0.2 {}
T {second step
latch} 1130 1848 0 0 0.2 0.2 {}
T {second step
latch} 1370 1848 0 0 0.2 0.2 {}
T {always on} 1830 1698 0 0 0.2 0.2 {}
T {always on} 1830 1878 0 0 0.2 0.2 {}
T {taper} 2130 1698 0 0 0.2 0.2 {}
T {taper} 2130 1878 0 0 0.2 0.2 {}
T {taper} 2430 1698 0 0 0.2 0.2 {}
T {drives 120 um
of header gate} 2430 1878 0 0 0.2 0.2 {}
T {second step: 15 ohm
against the periphery's
peak current} 2930 1788 0 0 0.2 0.2 {}
T {always on} -670 2838 0 0 0.2 0.2 {}
T {ready delay} -670 3018 0 0 0.2 0.2 {}
T {always on} -370 2838 0 0 0.2 0.2 {}
T {ready delay} -370 3018 0 0 0.2 0.2 {}
T {always on} -670 3398 0 0 0.2 0.2 {}
T {release clock} -670 3578 0 0 0.2 0.2 {}
T {always on} -370 3398 0 0 0.2 0.2 {}
T {release clock} -370 3578 0 0 0.2 0.2 {}
T {releases while
CLK is high} 50 2700 0 0 0.2 0.2 {}
T {always on} 370 2738 0 0 0.2 0.2 {}
T {always on} 610 2738 0 0 0.2 0.2 {}
T {power-down
forces reset} 750 2928 0 0 0.2 0.2 {}
T {power-down
forces reset} 750 3048 0 0 0.2 0.2 {}
T {weak keeper} 710 3598 0 0 0.2 0.2 {}
T {weak keeper} 710 3778 0 0 0.2 0.2 {}
T {keeper while
CLK is low} 490 3460 0 0 0.2 0.2 {}
T {always on} 1230 2708 0 0 0.2 0.2 {}
T {drives the
control reset} 1230 2888 0 0 0.2 0.2 {}
T {always on} 1230 3158 0 0 0.2 0.2 {}
T {always on} 1230 3338 0 0 0.2 0.2 {}
T {always on} 1530 3158 0 0 0.2 0.2 {}
T {drives 16
clamp gates} 1530 3338 0 0 0.2 0.2 {}
T {Every PMOS on VDD is 0.25 um long: one of minimum length leaks
about a thousand times more at ff_hot.} -600 -1100 0 0 0.3 0.3 {}
