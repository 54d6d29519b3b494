v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by cells/typeset.py from its table; edit the table, not this file} 0 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=WEN}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=D}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=VDDP}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MWL L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l_MWL_t lab=BL}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_MWL_g lab=WEN}
C {devices/lab_pin.sym} 220 130 0 1 {name=l_MWL_u lab=NL}
C {devices/lab_pin.sym} 220 100 0 1 {name=l_MWL_b lab=VSS}
T {write: flips a high-speed pair well inside 1 ns at sf_cold} 230 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 0 {name=MDL L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 70 0 1 {name=l_MDL_t lab=NL}
C {devices/lab_pin.sym} 500 100 0 0 {name=l_MDL_g lab=DB}
C {devices/lab_pin.sym} 540 130 0 1 {name=l_MDL_u lab=VSS}
C {devices/lab_pin.sym} 540 100 0 1 {name=l_MDL_b lab=VSS}
T {in series with MWL} 550 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=MWR L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 70 0 1 {name=l_MWR_t lab=BLB}
C {devices/lab_pin.sym} 820 100 0 0 {name=l_MWR_g lab=WEN}
C {devices/lab_pin.sym} 860 130 0 1 {name=l_MWR_u lab=NR}
C {devices/lab_pin.sym} 860 100 0 1 {name=l_MWR_b lab=VSS}
T {matches MWL} 870 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 100 0 0 {name=MDR L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 70 0 1 {name=l_MDR_t lab=NR}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l_MDR_g lab=D}
C {devices/lab_pin.sym} 1180 130 0 1 {name=l_MDR_u lab=VSS}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l_MDR_b lab=VSS}
T {matches MDL} 1190 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MPD L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l_MPD_t lab=VDDP}
C {devices/lab_pin.sym} 180 300 0 0 {name=l_MPD_g lab=D}
C {devices/lab_pin.sym} 220 330 0 1 {name=l_MPD_u lab=DB}
C {devices/lab_pin.sym} 220 300 0 1 {name=l_MPD_b lab=VDDP}
T {data inverter} 230 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=MND L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 1 {name=l_MND_t lab=DB}
C {devices/lab_pin.sym} 500 300 0 0 {name=l_MND_g lab=D}
C {devices/lab_pin.sym} 540 330 0 1 {name=l_MND_u lab=VSS}
C {devices/lab_pin.sym} 540 300 0 1 {name=l_MND_b lab=VSS}
T {data inverter} 550 340 0 0 0.15 0.15 {}
