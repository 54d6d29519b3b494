v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by cells/typeset.py from its table; edit the table, not this file} 0 -120 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=CKB}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=CKI}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=VDDP}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNin L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l_MNin_t lab=m}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_MNin_g lab=CKB}
C {devices/lab_pin.sym} 220 130 0 1 {name=l_MNin_u lab=D}
C {devices/lab_pin.sym} 220 100 0 1 {name=l_MNin_b lab=VSS}
T {master input} 230 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=MPin L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 70 0 1 {name=l_MPin_t lab=D}
C {devices/lab_pin.sym} 500 100 0 0 {name=l_MPin_g lab=CKI}
C {devices/lab_pin.sym} 540 130 0 1 {name=l_MPin_u lab=m}
C {devices/lab_pin.sym} 540 100 0 1 {name=l_MPin_b lab=VDDP}
T {master input} 550 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=MNm L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 70 0 1 {name=l_MNm_t lab=mb}
C {devices/lab_pin.sym} 820 100 0 0 {name=l_MNm_g lab=m}
C {devices/lab_pin.sym} 860 130 0 1 {name=l_MNm_u lab=VSS}
C {devices/lab_pin.sym} 860 100 0 1 {name=l_MNm_b lab=VSS}
T {master} 870 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 100 0 0 {name=MPm L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 70 0 1 {name=l_MPm_t lab=VDDP}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l_MPm_g lab=m}
C {devices/lab_pin.sym} 1180 130 0 1 {name=l_MPm_u lab=mb}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l_MPm_b lab=VDDP}
T {master} 1190 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MNmf L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l_MNmf_t lab=mf}
C {devices/lab_pin.sym} 180 300 0 0 {name=l_MNmf_g lab=mb}
C {devices/lab_pin.sym} 220 330 0 1 {name=l_MNmf_u lab=VSS}
C {devices/lab_pin.sym} 220 300 0 1 {name=l_MNmf_b lab=VSS}
T {weak keeper} 230 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=MPmf L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 1 {name=l_MPmf_t lab=VDDP}
C {devices/lab_pin.sym} 500 300 0 0 {name=l_MPmf_g lab=mb}
C {devices/lab_pin.sym} 540 330 0 1 {name=l_MPmf_u lab=mf}
C {devices/lab_pin.sym} 540 300 0 1 {name=l_MPmf_b lab=VDDP}
T {weak keeper} 550 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=MNmk L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 270 0 1 {name=l_MNmk_t lab=m}
C {devices/lab_pin.sym} 820 300 0 0 {name=l_MNmk_g lab=CKI}
C {devices/lab_pin.sym} 860 330 0 1 {name=l_MNmk_u lab=mf}
C {devices/lab_pin.sym} 860 300 0 1 {name=l_MNmk_b lab=VSS}
T {master keeper} 870 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 300 0 0 {name=MPmk L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 270 0 1 {name=l_MPmk_t lab=mf}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l_MPmk_g lab=CKB}
C {devices/lab_pin.sym} 1180 330 0 1 {name=l_MPmk_u lab=m}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l_MPmk_b lab=VDDP}
T {master keeper} 1190 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MNsl L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=l_MNsl_t lab=s}
C {devices/lab_pin.sym} 180 500 0 0 {name=l_MNsl_g lab=CKI}
C {devices/lab_pin.sym} 220 530 0 1 {name=l_MNsl_u lab=mb}
C {devices/lab_pin.sym} 220 500 0 1 {name=l_MNsl_b lab=VSS}
T {slave input} 230 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 500 0 0 {name=MPsl L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 470 0 1 {name=l_MPsl_t lab=mb}
C {devices/lab_pin.sym} 500 500 0 0 {name=l_MPsl_g lab=CKB}
C {devices/lab_pin.sym} 540 530 0 1 {name=l_MPsl_u lab=s}
C {devices/lab_pin.sym} 540 500 0 1 {name=l_MPsl_b lab=VDDP}
T {slave input} 550 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 500 0 0 {name=MNs L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 470 0 1 {name=l_MNs_t lab=sb}
C {devices/lab_pin.sym} 820 500 0 0 {name=l_MNs_g lab=s}
C {devices/lab_pin.sym} 860 530 0 1 {name=l_MNs_u lab=VSS}
C {devices/lab_pin.sym} 860 500 0 1 {name=l_MNs_b lab=VSS}
T {slave} 870 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 500 0 0 {name=MPs L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 470 0 1 {name=l_MPs_t lab=VDDP}
C {devices/lab_pin.sym} 1140 500 0 0 {name=l_MPs_g lab=s}
C {devices/lab_pin.sym} 1180 530 0 1 {name=l_MPs_u lab=sb}
C {devices/lab_pin.sym} 1180 500 0 1 {name=l_MPs_b lab=VDDP}
T {slave} 1190 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MNsf L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 1 {name=l_MNsf_t lab=sf}
C {devices/lab_pin.sym} 180 700 0 0 {name=l_MNsf_g lab=sb}
C {devices/lab_pin.sym} 220 730 0 1 {name=l_MNsf_u lab=VSS}
C {devices/lab_pin.sym} 220 700 0 1 {name=l_MNsf_b lab=VSS}
T {weak keeper} 230 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 700 0 0 {name=MPsf L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 670 0 1 {name=l_MPsf_t lab=VDDP}
C {devices/lab_pin.sym} 500 700 0 0 {name=l_MPsf_g lab=sb}
C {devices/lab_pin.sym} 540 730 0 1 {name=l_MPsf_u lab=sf}
C {devices/lab_pin.sym} 540 700 0 1 {name=l_MPsf_b lab=VDDP}
T {weak keeper} 550 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 700 0 0 {name=MNsk L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 670 0 1 {name=l_MNsk_t lab=s}
C {devices/lab_pin.sym} 820 700 0 0 {name=l_MNsk_g lab=CKB}
C {devices/lab_pin.sym} 860 730 0 1 {name=l_MNsk_u lab=sf}
C {devices/lab_pin.sym} 860 700 0 1 {name=l_MNsk_b lab=VSS}
T {slave keeper} 870 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 700 0 0 {name=MPsk L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 670 0 1 {name=l_MPsk_t lab=sf}
C {devices/lab_pin.sym} 1140 700 0 0 {name=l_MPsk_g lab=CKI}
C {devices/lab_pin.sym} 1180 730 0 1 {name=l_MPsk_u lab=s}
C {devices/lab_pin.sym} 1180 700 0 1 {name=l_MPsk_b lab=VDDP}
T {slave keeper} 1190 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MNq L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 1 {name=l_MNq_t lab=Q}
C {devices/lab_pin.sym} 180 900 0 0 {name=l_MNq_g lab=s}
C {devices/lab_pin.sym} 220 930 0 1 {name=l_MNq_u lab=VSS}
C {devices/lab_pin.sym} 220 900 0 1 {name=l_MNq_b lab=VSS}
T {drives a block input} 230 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 900 0 0 {name=MPq L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 870 0 1 {name=l_MPq_t lab=VDDP}
C {devices/lab_pin.sym} 500 900 0 0 {name=l_MPq_g lab=s}
C {devices/lab_pin.sym} 540 930 0 1 {name=l_MPq_u lab=Q}
C {devices/lab_pin.sym} 540 900 0 1 {name=l_MPq_b lab=VDDP}
T {matches pull-down} 550 940 0 0 0.15 0.15 {}
