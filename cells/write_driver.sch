v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 100 120 0 1 {name=p1 lab=BL}
C {devices/iopin.sym} 1200 120 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} 620 160 0 0 {name=p3 lab=WEN}
C {devices/ipin.sym} 760 540 0 0 {name=p4 lab=D}
C {devices/iopin.sym} 700 240 0 0 {name=p5 lab=VDDP}
C {devices/iopin.sym} 1200 560 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 340 200 0 1 {name=MWL L=0.15 W=1.5 nf=1 mult=1 body=VSS ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 340 500 0 1 {name=MDL L=0.15 W=1.5 nf=1 mult=1 body=VSS ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 900 200 0 0 {name=MWR L=0.15 W=1.5 nf=1 mult=1 body=VSS ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 900 500 0 0 {name=MDR L=0.15 W=1.5 nf=1 mult=1 body=VSS ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 600 300 0 1 {name=MPD L=0.15 W=0.84 nf=1 mult=1 body=VDDP ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 600 420 0 1 {name=MND L=0.15 W=0.42 nf=1 mult=1 body=VSS ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 320 350 0 0 {name=node_nl sig_type=std_logic lab=NL}
C {devices/lab_wire.sym} 920 350 0 0 {name=node_nr sig_type=std_logic lab=NR}
C {devices/lab_wire.sym} 520 360 0 0 {name=node_db sig_type=std_logic lab=DB}
N 100 120 320 120 {}
N 320 120 320 170 {}
N 1200 120 920 120 {}
N 920 120 920 170 {}
N 320 230 320 470 {}
N 920 230 920 470 {}
N 360 200 620 200 {}
N 620 200 880 200 {}
N 620 160 620 200 {}
N 580 270 580 240 {}
N 580 240 700 240 {}
N 580 330 580 360 {}
N 580 360 580 390 {}
N 620 300 660 300 {}
N 660 300 660 420 {}
N 620 420 660 420 {}
N 660 420 660 500 {}
N 660 500 760 500 {}
N 760 500 880 500 {}
N 760 500 760 540 {}
N 580 360 400 360 {}
N 400 360 400 500 {}
N 400 500 360 500 {}
N 320 530 320 560 {}
N 320 560 580 560 {}
N 580 450 580 560 {}
N 580 560 920 560 {}
N 920 530 920 560 {}
N 920 560 1200 560 {}
T {write: flips a high-speed pair
well inside 1 ns at sf_cold} 70 190 0 0 0.2 0.2 {}
T {in series with MWL} 70 490 0 0 0.2 0.2 {}
T {write: matches MWL} 1020 190 0 0 0.2 0.2 {}
T {matches MDL} 1020 490 0 0 0.2 0.2 {}
T {data inverter} 440 250 0 0 0.2 0.2 {}
T {data inverter} 440 460 0 0 0.2 0.2 {}
