v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by cells/typeset.py from its table; edit the table, not this file} 0 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=PREB}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MPL L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l_MPL_t lab=VDDP}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_MPL_g lab=PREB}
C {devices/lab_pin.sym} 220 130 0 1 {name=l_MPL_u lab=BL}
C {devices/lab_pin.sym} 220 100 0 1 {name=l_MPL_b lab=VDDP}
T {precharge: restores a write swing well inside 4 ns at ss_cold} 230 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=MPR L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 70 0 1 {name=l_MPR_t lab=VDDP}
C {devices/lab_pin.sym} 500 100 0 0 {name=l_MPR_g lab=PREB}
C {devices/lab_pin.sym} 540 130 0 1 {name=l_MPR_u lab=BLB}
C {devices/lab_pin.sym} 540 100 0 1 {name=l_MPR_b lab=VDDP}
T {matches MPL} 550 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 100 0 0 {name=MEQ L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 70 0 1 {name=l_MEQ_t lab=BLB}
C {devices/lab_pin.sym} 820 100 0 0 {name=l_MEQ_g lab=PREB}
C {devices/lab_pin.sym} 860 130 0 1 {name=l_MEQ_u lab=BL}
C {devices/lab_pin.sym} 860 100 0 1 {name=l_MEQ_b lab=VDDP}
T {equaliser: evens out the two precharge devices} 870 140 0 0 0.15 0.15 {}
