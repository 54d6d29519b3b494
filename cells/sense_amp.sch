v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by cells/typeset.py from its table; edit the table, not this file} 0 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=SAE}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=MRS}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=SO}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=SOB}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=VDDP}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MTAIL L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l_MTAIL_t lab=TAIL}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_MTAIL_g lab=SAE}
C {devices/lab_pin.sym} 220 130 0 1 {name=l_MTAIL_u lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l_MTAIL_b lab=VSS}
T {tail: resolves 100 mV well inside 0.3 ns at ss_cold} 230 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 0 {name=MIL L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 70 0 1 {name=l_MIL_t lab=XL}
C {devices/lab_pin.sym} 500 100 0 0 {name=l_MIL_g lab=BL}
C {devices/lab_pin.sym} 540 130 0 1 {name=l_MIL_u lab=TAIL}
C {devices/lab_pin.sym} 540 100 0 1 {name=l_MIL_b lab=VSS}
T {input: long and wide for a low offset} 550 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=MIR L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 70 0 1 {name=l_MIR_t lab=XR}
C {devices/lab_pin.sym} 820 100 0 0 {name=l_MIR_g lab=BLB}
C {devices/lab_pin.sym} 860 130 0 1 {name=l_MIR_u lab=TAIL}
C {devices/lab_pin.sym} 860 100 0 1 {name=l_MIR_b lab=VSS}
T {input: matches MIL} 870 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 100 0 0 {name=MNL L=0.3 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 70 0 1 {name=l_MNL_t lab=SOB}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l_MNL_g lab=SO}
C {devices/lab_pin.sym} 1180 130 0 1 {name=l_MNL_u lab=XL}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l_MNL_b lab=VSS}
T {latch: long for a low offset} 1190 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MNR L=0.3 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l_MNR_t lab=SO}
C {devices/lab_pin.sym} 180 300 0 0 {name=l_MNR_g lab=SOB}
C {devices/lab_pin.sym} 220 330 0 1 {name=l_MNR_u lab=XR}
C {devices/lab_pin.sym} 220 300 0 1 {name=l_MNR_b lab=VSS}
T {latch: matches MNL} 230 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=MPL L=0.3 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 1 {name=l_MPL_t lab=VDDP}
C {devices/lab_pin.sym} 500 300 0 0 {name=l_MPL_g lab=SO}
C {devices/lab_pin.sym} 540 330 0 1 {name=l_MPL_u lab=SOB}
C {devices/lab_pin.sym} 540 300 0 1 {name=l_MPL_b lab=VDDP}
T {latch: holds the high side} 550 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=MPR L=0.3 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 270 0 1 {name=l_MPR_t lab=VDDP}
C {devices/lab_pin.sym} 820 300 0 0 {name=l_MPR_g lab=SOB}
C {devices/lab_pin.sym} 860 330 0 1 {name=l_MPR_u lab=SO}
C {devices/lab_pin.sym} 860 300 0 1 {name=l_MPR_b lab=VDDP}
T {latch: matches MPL} 870 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 300 0 0 {name=MRL L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 270 0 1 {name=l_MRL_t lab=VDDP}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l_MRL_g lab=SAE}
C {devices/lab_pin.sym} 1180 330 0 1 {name=l_MRL_u lab=SOB}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l_MRL_b lab=VDDP}
T {reset: output high} 1190 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MRR L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=l_MRR_t lab=VDDP}
C {devices/lab_pin.sym} 180 500 0 0 {name=l_MRR_g lab=SAE}
C {devices/lab_pin.sym} 220 530 0 1 {name=l_MRR_u lab=SO}
C {devices/lab_pin.sym} 220 500 0 1 {name=l_MRR_b lab=VDDP}
T {reset: output high} 230 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 500 0 0 {name=MXL L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 470 0 1 {name=l_MXL_t lab=VDDP}
C {devices/lab_pin.sym} 500 500 0 0 {name=l_MXL_g lab=SAE}
C {devices/lab_pin.sym} 540 530 0 1 {name=l_MXL_u lab=XL}
C {devices/lab_pin.sym} 540 500 0 1 {name=l_MXL_b lab=VDDP}
T {reset: clears the input pair's drains} 550 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 500 0 0 {name=MXR L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 470 0 1 {name=l_MXR_t lab=VDDP}
C {devices/lab_pin.sym} 820 500 0 0 {name=l_MXR_g lab=SAE}
C {devices/lab_pin.sym} 860 530 0 1 {name=l_MXR_u lab=XR}
C {devices/lab_pin.sym} 860 500 0 1 {name=l_MXR_b lab=VDDP}
T {reset: matches MXL} 870 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 500 0 0 {name=MPM L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 470 0 1 {name=l_MPM_t lab=VDDP}
C {devices/lab_pin.sym} 1140 500 0 0 {name=l_MPM_g lab=MRS}
C {devices/lab_pin.sym} 1180 530 0 1 {name=l_MPM_u lab=PLATE}
C {devices/lab_pin.sym} 1180 500 0 1 {name=l_MPM_b lab=VDDP}
T {plate driver: steps the plate on MRS} 1190 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MNM L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 1 {name=l_MNM_t lab=PLATE}
C {devices/lab_pin.sym} 180 700 0 0 {name=l_MNM_g lab=MRS}
C {devices/lab_pin.sym} 220 730 0 1 {name=l_MNM_u lab=VSS}
C {devices/lab_pin.sym} 220 700 0 1 {name=l_MNM_b lab=VSS}
T {plate driver} 230 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/vpp_cap.sym} 520 700 0 0 {name=CM0 model=cap_vpp_01p8x01p8_m1m2_noshield mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 670 0 1 {name=l_CM0_t lab=PLATE}
C {devices/lab_pin.sym} 520 730 0 1 {name=l_CM0_u lab=BL}
C {devices/lab_pin.sym} 500 710 0 0 {name=l_CM0_b lab=VSS}
T {margin-read: three of 0.78 fF against the 53 fF bitline} 550 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/vpp_cap.sym} 840 700 0 0 {name=CD0 model=cap_vpp_01p8x01p8_m1m2_noshield mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 670 0 1 {name=l_CD0_t lab=VDDP}
C {devices/lab_pin.sym} 840 730 0 1 {name=l_CD0_u lab=BLB}
C {devices/lab_pin.sym} 820 710 0 0 {name=l_CD0_b lab=VSS}
T {dummy: gives BLB the same load} 870 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/vpp_cap.sym} 1160 700 0 0 {name=CM1 model=cap_vpp_01p8x01p8_m1m2_noshield mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 670 0 1 {name=l_CM1_t lab=PLATE}
C {devices/lab_pin.sym} 1160 730 0 1 {name=l_CM1_u lab=BL}
C {devices/lab_pin.sym} 1140 710 0 0 {name=l_CM1_b lab=VSS}
T {margin-read: three of 0.78 fF against the 53 fF bitline} 1190 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/vpp_cap.sym} 200 900 0 0 {name=CD1 model=cap_vpp_01p8x01p8_m1m2_noshield mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 870 0 1 {name=l_CD1_t lab=VDDP}
C {devices/lab_pin.sym} 200 930 0 1 {name=l_CD1_u lab=BLB}
C {devices/lab_pin.sym} 180 910 0 0 {name=l_CD1_b lab=VSS}
T {dummy: gives BLB the same load} 230 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/vpp_cap.sym} 520 900 0 0 {name=CM2 model=cap_vpp_01p8x01p8_m1m2_noshield mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 870 0 1 {name=l_CM2_t lab=PLATE}
C {devices/lab_pin.sym} 520 930 0 1 {name=l_CM2_u lab=BL}
C {devices/lab_pin.sym} 500 910 0 0 {name=l_CM2_b lab=VSS}
T {margin-read: three of 0.78 fF against the 53 fF bitline} 550 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/vpp_cap.sym} 840 900 0 0 {name=CD2 model=cap_vpp_01p8x01p8_m1m2_noshield mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 870 0 1 {name=l_CD2_t lab=VDDP}
C {devices/lab_pin.sym} 840 930 0 1 {name=l_CD2_u lab=BLB}
C {devices/lab_pin.sym} 820 910 0 0 {name=l_CD2_b lab=VSS}
T {dummy: gives BLB the same load} 870 940 0 0 0.15 0.15 {}
