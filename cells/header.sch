v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by cells/typeset.py from its table; edit the table, not this file} 0 -120 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=PD}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=CLK}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=RSTB}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=CLAMP}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=VDDP}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNpdb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l_MNpdb_t lab=pdb}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_MNpdb_g lab=PD}
C {devices/lab_pin.sym} 220 130 0 1 {name=l_MNpdb_u lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l_MNpdb_b lab=VSS}
T {power-down complement} 230 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=MPpdb L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 70 0 1 {name=l_MPpdb_t lab=VDD}
C {devices/lab_pin.sym} 500 100 0 0 {name=l_MPpdb_g lab=PD}
C {devices/lab_pin.sym} 540 130 0 1 {name=l_MPpdb_u lab=pdb}
C {devices/lab_pin.sym} 540 100 0 1 {name=l_MPpdb_b lab=VDD}
T {always on} 550 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=MNfck0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 70 0 1 {name=l_MNfck0_t lab=fckb}
C {devices/lab_pin.sym} 820 100 0 0 {name=l_MNfck0_g lab=CLK}
C {devices/lab_pin.sym} 860 130 0 1 {name=l_MNfck0_u lab=VSS}
C {devices/lab_pin.sym} 860 100 0 1 {name=l_MNfck0_b lab=VSS}
T {local clock} 870 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 100 0 0 {name=MPfck0 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 70 0 1 {name=l_MPfck0_t lab=VDD}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l_MPfck0_g lab=CLK}
C {devices/lab_pin.sym} 1180 130 0 1 {name=l_MPfck0_u lab=fckb}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l_MPfck0_b lab=VDD}
T {local clock} 1190 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MNfck1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l_MNfck1_t lab=fcki}
C {devices/lab_pin.sym} 180 300 0 0 {name=l_MNfck1_g lab=fckb}
C {devices/lab_pin.sym} 220 330 0 1 {name=l_MNfck1_u lab=VSS}
C {devices/lab_pin.sym} 220 300 0 1 {name=l_MNfck1_b lab=VSS}
T {local clock} 230 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=MPfck1 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 1 {name=l_MPfck1_t lab=VDD}
C {devices/lab_pin.sym} 500 300 0 0 {name=l_MPfck1_g lab=fckb}
C {devices/lab_pin.sym} 540 330 0 1 {name=l_MPfck1_u lab=fcki}
C {devices/lab_pin.sym} 540 300 0 1 {name=l_MPfck1_b lab=VDD}
T {local clock} 550 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=MNfin L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 270 0 1 {name=l_MNfin_t lab=fm}
C {devices/lab_pin.sym} 820 300 0 0 {name=l_MNfin_g lab=fckb}
C {devices/lab_pin.sym} 860 330 0 1 {name=l_MNfin_u lab=PD}
C {devices/lab_pin.sym} 860 300 0 1 {name=l_MNfin_b lab=VSS}
T {master input} 870 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 300 0 0 {name=MPfin L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 270 0 1 {name=l_MPfin_t lab=PD}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l_MPfin_g lab=fcki}
C {devices/lab_pin.sym} 1180 330 0 1 {name=l_MPfin_u lab=fm}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l_MPfin_b lab=VDD}
T {master input} 1190 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MNfrb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=l_MNfrb_t lab=frb}
C {devices/lab_pin.sym} 180 500 0 0 {name=l_MNfrb_g lab=pdb}
C {devices/lab_pin.sym} 220 530 0 1 {name=l_MNfrb_u lab=VSS}
C {devices/lab_pin.sym} 220 500 0 1 {name=l_MNfrb_b lab=VSS}
T {reset complement} 230 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 500 0 0 {name=MPfrb L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 470 0 1 {name=l_MPfrb_t lab=VDD}
C {devices/lab_pin.sym} 500 500 0 0 {name=l_MPfrb_g lab=pdb}
C {devices/lab_pin.sym} 540 530 0 1 {name=l_MPfrb_u lab=frb}
C {devices/lab_pin.sym} 540 500 0 1 {name=l_MPfrb_b lab=VDD}
T {reset complement} 550 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 500 0 0 {name=MNfma L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 470 0 1 {name=l_MNfma_t lab=fmb}
C {devices/lab_pin.sym} 820 500 0 0 {name=l_MNfma_g lab=fm}
C {devices/lab_pin.sym} 860 530 0 1 {name=l_MNfma_u lab=xfm}
C {devices/lab_pin.sym} 860 500 0 1 {name=l_MNfma_b lab=VSS}
T {master, reset forces high} 870 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 500 0 0 {name=MNfmb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 470 0 1 {name=l_MNfmb_t lab=xfm}
C {devices/lab_pin.sym} 1140 500 0 0 {name=l_MNfmb_g lab=frb}
C {devices/lab_pin.sym} 1180 530 0 1 {name=l_MNfmb_u lab=VSS}
C {devices/lab_pin.sym} 1180 500 0 1 {name=l_MNfmb_b lab=VSS}
T {master, reset forces high} 1190 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=MPfma L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 1 {name=l_MPfma_t lab=VDD}
C {devices/lab_pin.sym} 180 700 0 0 {name=l_MPfma_g lab=fm}
C {devices/lab_pin.sym} 220 730 0 1 {name=l_MPfma_u lab=fmb}
C {devices/lab_pin.sym} 220 700 0 1 {name=l_MPfma_b lab=VDD}
T {master} 230 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 700 0 0 {name=MPfmb L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 670 0 1 {name=l_MPfmb_t lab=VDD}
C {devices/lab_pin.sym} 500 700 0 0 {name=l_MPfmb_g lab=frb}
C {devices/lab_pin.sym} 540 730 0 1 {name=l_MPfmb_u lab=fmb}
C {devices/lab_pin.sym} 540 700 0 1 {name=l_MPfmb_b lab=VDD}
T {master} 550 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 700 0 0 {name=MNfmf L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 670 0 1 {name=l_MNfmf_t lab=fmf}
C {devices/lab_pin.sym} 820 700 0 0 {name=l_MNfmf_g lab=fmb}
C {devices/lab_pin.sym} 860 730 0 1 {name=l_MNfmf_u lab=VSS}
C {devices/lab_pin.sym} 860 700 0 1 {name=l_MNfmf_b lab=VSS}
T {weak keeper} 870 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 700 0 0 {name=MPfmf L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 670 0 1 {name=l_MPfmf_t lab=VDD}
C {devices/lab_pin.sym} 1140 700 0 0 {name=l_MPfmf_g lab=fmb}
C {devices/lab_pin.sym} 1180 730 0 1 {name=l_MPfmf_u lab=fmf}
C {devices/lab_pin.sym} 1180 700 0 1 {name=l_MPfmf_b lab=VDD}
T {weak keeper} 1190 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MNfmk L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 1 {name=l_MNfmk_t lab=fm}
C {devices/lab_pin.sym} 180 900 0 0 {name=l_MNfmk_g lab=fcki}
C {devices/lab_pin.sym} 220 930 0 1 {name=l_MNfmk_u lab=fmf}
C {devices/lab_pin.sym} 220 900 0 1 {name=l_MNfmk_b lab=VSS}
T {master keeper} 230 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 900 0 0 {name=MPfmk L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 870 0 1 {name=l_MPfmk_t lab=fmf}
C {devices/lab_pin.sym} 500 900 0 0 {name=l_MPfmk_g lab=fckb}
C {devices/lab_pin.sym} 540 930 0 1 {name=l_MPfmk_u lab=fm}
C {devices/lab_pin.sym} 540 900 0 1 {name=l_MPfmk_b lab=VDD}
T {master keeper} 550 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 900 0 0 {name=MNfsl L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 870 0 1 {name=l_MNfsl_t lab=fs}
C {devices/lab_pin.sym} 820 900 0 0 {name=l_MNfsl_g lab=fcki}
C {devices/lab_pin.sym} 860 930 0 1 {name=l_MNfsl_u lab=fmb}
C {devices/lab_pin.sym} 860 900 0 1 {name=l_MNfsl_b lab=VSS}
T {slave input} 870 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 900 0 0 {name=MPfsl L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 870 0 1 {name=l_MPfsl_t lab=fmb}
C {devices/lab_pin.sym} 1140 900 0 0 {name=l_MPfsl_g lab=fckb}
C {devices/lab_pin.sym} 1180 930 0 1 {name=l_MPfsl_u lab=fs}
C {devices/lab_pin.sym} 1180 900 0 1 {name=l_MPfsl_b lab=VDD}
T {slave input} 1190 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MNfsa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l_MNfsa_t lab=fsb}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l_MNfsa_g lab=fs}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l_MNfsa_u lab=VSS}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l_MNfsa_b lab=VSS}
T {slave, reset forces low} 230 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1100 0 0 {name=MNfsb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l_MNfsb_t lab=fsb}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l_MNfsb_g lab=pdb}
C {devices/lab_pin.sym} 540 1130 0 1 {name=l_MNfsb_u lab=VSS}
C {devices/lab_pin.sym} 540 1100 0 1 {name=l_MNfsb_b lab=VSS}
T {slave, reset forces low} 550 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1100 0 0 {name=MPfsa L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1070 0 1 {name=l_MPfsa_t lab=VDD}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l_MPfsa_g lab=fs}
C {devices/lab_pin.sym} 860 1130 0 1 {name=l_MPfsa_u lab=xfs}
C {devices/lab_pin.sym} 860 1100 0 1 {name=l_MPfsa_b lab=VDD}
T {slave} 870 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1100 0 0 {name=MPfsb L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1070 0 1 {name=l_MPfsb_t lab=xfs}
C {devices/lab_pin.sym} 1140 1100 0 0 {name=l_MPfsb_g lab=pdb}
C {devices/lab_pin.sym} 1180 1130 0 1 {name=l_MPfsb_u lab=fsb}
C {devices/lab_pin.sym} 1180 1100 0 1 {name=l_MPfsb_b lab=VDD}
T {slave} 1190 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=MNfsf L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l_MNfsf_t lab=fsf}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l_MNfsf_g lab=fsb}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l_MNfsf_u lab=VSS}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l_MNfsf_b lab=VSS}
T {weak keeper} 230 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1300 0 0 {name=MPfsf L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1270 0 1 {name=l_MPfsf_t lab=VDD}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l_MPfsf_g lab=fsb}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l_MPfsf_u lab=fsf}
C {devices/lab_pin.sym} 540 1300 0 1 {name=l_MPfsf_b lab=VDD}
T {weak keeper} 550 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1300 0 0 {name=MNfsk L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1270 0 1 {name=l_MNfsk_t lab=fs}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l_MNfsk_g lab=fckb}
C {devices/lab_pin.sym} 860 1330 0 1 {name=l_MNfsk_u lab=fsf}
C {devices/lab_pin.sym} 860 1300 0 1 {name=l_MNfsk_b lab=VSS}
T {slave keeper} 870 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1300 0 0 {name=MPfsk L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1270 0 1 {name=l_MPfsk_t lab=fsf}
C {devices/lab_pin.sym} 1140 1300 0 0 {name=l_MPfsk_g lab=fcki}
C {devices/lab_pin.sym} 1180 1330 0 1 {name=l_MPfsk_u lab=fs}
C {devices/lab_pin.sym} 1180 1300 0 1 {name=l_MPfsk_b lab=VDD}
T {slave keeper} 1190 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MNfq L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 1 {name=l_MNfq_t lab=pdq}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l_MNfq_g lab=fs}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l_MNfq_u lab=VSS}
C {devices/lab_pin.sym} 220 1500 0 1 {name=l_MNfq_b lab=VSS}
T {drives a block input} 230 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1500 0 0 {name=MPfq L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1470 0 1 {name=l_MPfq_t lab=VDD}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l_MPfq_g lab=fs}
C {devices/lab_pin.sym} 540 1530 0 1 {name=l_MPfq_u lab=pdq}
C {devices/lab_pin.sym} 540 1500 0 1 {name=l_MPfq_b lab=VDD}
T {matches pull-down} 550 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1500 0 0 {name=MNpdqb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1470 0 1 {name=l_MNpdqb_t lab=pdqb}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l_MNpdqb_g lab=pdq}
C {devices/lab_pin.sym} 860 1530 0 1 {name=l_MNpdqb_u lab=VSS}
C {devices/lab_pin.sym} 860 1500 0 1 {name=l_MNpdqb_b lab=VSS}
T {always on} 870 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1500 0 0 {name=MPpdqb L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1470 0 1 {name=l_MPpdqb_t lab=VDD}
C {devices/lab_pin.sym} 1140 1500 0 0 {name=l_MPpdqb_g lab=pdq}
C {devices/lab_pin.sym} 1180 1530 0 1 {name=l_MPpdqb_u lab=pdqb}
C {devices/lab_pin.sym} 1180 1500 0 1 {name=l_MPpdqb_b lab=VDD}
T {always on} 1190 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1700 0 0 {name=MNg1a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1670 0 1 {name=l_MNg1a_t lab=g1b}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l_MNg1a_g lab=pdq}
C {devices/lab_pin.sym} 220 1730 0 1 {name=l_MNg1a_u lab=VSS}
C {devices/lab_pin.sym} 220 1700 0 1 {name=l_MNg1a_b lab=VSS}
T {always on} 230 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1700 0 0 {name=MPg1a L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1670 0 1 {name=l_MPg1a_t lab=VDD}
C {devices/lab_pin.sym} 500 1700 0 0 {name=l_MPg1a_g lab=pdq}
C {devices/lab_pin.sym} 540 1730 0 1 {name=l_MPg1a_u lab=g1b}
C {devices/lab_pin.sym} 540 1700 0 1 {name=l_MPg1a_b lab=VDD}
T {always on} 550 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1700 0 0 {name=MNg1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1670 0 1 {name=l_MNg1_t lab=g1}
C {devices/lab_pin.sym} 820 1700 0 0 {name=l_MNg1_g lab=g1b}
C {devices/lab_pin.sym} 860 1730 0 1 {name=l_MNg1_u lab=VSS}
C {devices/lab_pin.sym} 860 1700 0 1 {name=l_MNg1_b lab=VSS}
T {drives the first header} 870 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1700 0 0 {name=MPg1 L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1670 0 1 {name=l_MPg1_t lab=VDD}
C {devices/lab_pin.sym} 1140 1700 0 0 {name=l_MPg1_g lab=g1b}
C {devices/lab_pin.sym} 1180 1730 0 1 {name=l_MPg1_u lab=g1}
C {devices/lab_pin.sym} 1180 1700 0 1 {name=l_MPg1_b lab=VDD}
T {always on} 1190 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1900 0 0 {name=MPh1 L=0.25 W=16 nf=4 mult=1 ad=2.32 pd=17.16 as=3.48 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1870 0 1 {name=l_MPh1_t lab=VDD}
C {devices/lab_pin.sym} 180 1900 0 0 {name=l_MPh1_g lab=g1}
C {devices/lab_pin.sym} 220 1930 0 1 {name=l_MPh1_u lab=VDDP}
C {devices/lab_pin.sym} 220 1900 0 1 {name=l_MPh1_b lab=VDD}
T {first step: bounds the inrush into VDDP} 230 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1900 0 0 {name=MNsns L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1870 0 1 {name=l_MNsns_t lab=vlow}
C {devices/lab_pin.sym} 500 1900 0 0 {name=l_MNsns_g lab=VDDP}
C {devices/lab_pin.sym} 540 1930 0 1 {name=l_MNsns_u lab=VSS}
C {devices/lab_pin.sym} 540 1900 0 1 {name=l_MNsns_b lab=VSS}
T {weak: trips with VDDP near 1 V} 550 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1900 0 0 {name=MPsns L=0.25 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1870 0 1 {name=l_MPsns_t lab=VDD}
C {devices/lab_pin.sym} 820 1900 0 0 {name=l_MPsns_g lab=VDDP}
C {devices/lab_pin.sym} 860 1930 0 1 {name=l_MPsns_u lab=vlow}
C {devices/lab_pin.sym} 860 1900 0 1 {name=l_MPsns_b lab=VDD}
T {strong: raises the trip point} 870 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1900 0 0 {name=MNok L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1870 0 1 {name=l_MNok_t lab=ok}
C {devices/lab_pin.sym} 1140 1900 0 0 {name=l_MNok_g lab=vlow}
C {devices/lab_pin.sym} 1180 1930 0 1 {name=l_MNok_u lab=VSS}
C {devices/lab_pin.sym} 1180 1900 0 1 {name=l_MNok_b lab=VSS}
T {always on} 1190 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2100 0 0 {name=MPok L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2070 0 1 {name=l_MPok_t lab=VDD}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l_MPok_g lab=vlow}
C {devices/lab_pin.sym} 220 2130 0 1 {name=l_MPok_u lab=ok}
C {devices/lab_pin.sym} 220 2100 0 1 {name=l_MPok_b lab=VDD}
T {always on} 230 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2100 0 0 {name=MNona L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2070 0 1 {name=l_MNona_t lab=on}
C {devices/lab_pin.sym} 500 2100 0 0 {name=l_MNona_g lab=pdq}
C {devices/lab_pin.sym} 540 2130 0 1 {name=l_MNona_u lab=VSS}
C {devices/lab_pin.sym} 540 2100 0 1 {name=l_MNona_b lab=VSS}
T {second step latch} 550 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2100 0 0 {name=MNonb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2070 0 1 {name=l_MNonb_t lab=on}
C {devices/lab_pin.sym} 820 2100 0 0 {name=l_MNonb_g lab=off}
C {devices/lab_pin.sym} 860 2130 0 1 {name=l_MNonb_u lab=VSS}
C {devices/lab_pin.sym} 860 2100 0 1 {name=l_MNonb_b lab=VSS}
T {second step latch} 870 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 2100 0 0 {name=MPona L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2070 0 1 {name=l_MPona_t lab=VDD}
C {devices/lab_pin.sym} 1140 2100 0 0 {name=l_MPona_g lab=pdq}
C {devices/lab_pin.sym} 1180 2130 0 1 {name=l_MPona_u lab=xon}
C {devices/lab_pin.sym} 1180 2100 0 1 {name=l_MPona_b lab=VDD}
T {always on} 1190 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2300 0 0 {name=MPonb L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2270 0 1 {name=l_MPonb_t lab=xon}
C {devices/lab_pin.sym} 180 2300 0 0 {name=l_MPonb_g lab=off}
C {devices/lab_pin.sym} 220 2330 0 1 {name=l_MPonb_u lab=on}
C {devices/lab_pin.sym} 220 2300 0 1 {name=l_MPonb_b lab=VDD}
T {always on} 230 2340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2300 0 0 {name=MNoffa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2270 0 1 {name=l_MNoffa_t lab=off}
C {devices/lab_pin.sym} 500 2300 0 0 {name=l_MNoffa_g lab=ok}
C {devices/lab_pin.sym} 540 2330 0 1 {name=l_MNoffa_u lab=VSS}
C {devices/lab_pin.sym} 540 2300 0 1 {name=l_MNoffa_b lab=VSS}
T {second step latch} 550 2340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2300 0 0 {name=MNoffb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2270 0 1 {name=l_MNoffb_t lab=off}
C {devices/lab_pin.sym} 820 2300 0 0 {name=l_MNoffb_g lab=on}
C {devices/lab_pin.sym} 860 2330 0 1 {name=l_MNoffb_u lab=VSS}
C {devices/lab_pin.sym} 860 2300 0 1 {name=l_MNoffb_b lab=VSS}
T {second step latch} 870 2340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 2300 0 0 {name=MPoffa L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2270 0 1 {name=l_MPoffa_t lab=VDD}
C {devices/lab_pin.sym} 1140 2300 0 0 {name=l_MPoffa_g lab=ok}
C {devices/lab_pin.sym} 1180 2330 0 1 {name=l_MPoffa_u lab=xoff}
C {devices/lab_pin.sym} 1180 2300 0 1 {name=l_MPoffa_b lab=VDD}
T {always on} 1190 2340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2500 0 0 {name=MPoffb L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2470 0 1 {name=l_MPoffb_t lab=xoff}
C {devices/lab_pin.sym} 180 2500 0 0 {name=l_MPoffb_g lab=on}
C {devices/lab_pin.sym} 220 2530 0 1 {name=l_MPoffb_u lab=off}
C {devices/lab_pin.sym} 220 2500 0 1 {name=l_MPoffb_b lab=VDD}
T {always on} 230 2540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2500 0 0 {name=MNg2a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2470 0 1 {name=l_MNg2a_t lab=g2b}
C {devices/lab_pin.sym} 500 2500 0 0 {name=l_MNg2a_g lab=on}
C {devices/lab_pin.sym} 540 2530 0 1 {name=l_MNg2a_u lab=VSS}
C {devices/lab_pin.sym} 540 2500 0 1 {name=l_MNg2a_b lab=VSS}
T {always on} 550 2540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2500 0 0 {name=MPg2a L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2470 0 1 {name=l_MPg2a_t lab=VDD}
C {devices/lab_pin.sym} 820 2500 0 0 {name=l_MPg2a_g lab=on}
C {devices/lab_pin.sym} 860 2530 0 1 {name=l_MPg2a_u lab=g2b}
C {devices/lab_pin.sym} 860 2500 0 1 {name=l_MPg2a_b lab=VDD}
T {always on} 870 2540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 2500 0 0 {name=MNg2b L=0.15 W=1.68 nf=2 mult=1 ad=0.2436 pd=2.26 as=0.4872 ps=4.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2470 0 1 {name=l_MNg2b_t lab=g2c}
C {devices/lab_pin.sym} 1140 2500 0 0 {name=l_MNg2b_g lab=g2b}
C {devices/lab_pin.sym} 1180 2530 0 1 {name=l_MNg2b_u lab=VSS}
C {devices/lab_pin.sym} 1180 2500 0 1 {name=l_MNg2b_b lab=VSS}
T {taper} 1190 2540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2700 0 0 {name=MPg2b L=0.25 W=3.36 nf=2 mult=1 ad=0.4872 pd=3.94 as=0.9744 ps=7.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2670 0 1 {name=l_MPg2b_t lab=VDD}
C {devices/lab_pin.sym} 180 2700 0 0 {name=l_MPg2b_g lab=g2b}
C {devices/lab_pin.sym} 220 2730 0 1 {name=l_MPg2b_u lab=g2c}
C {devices/lab_pin.sym} 220 2700 0 1 {name=l_MPg2b_b lab=VDD}
T {taper} 230 2740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2700 0 0 {name=MNg2 L=0.15 W=6.72 nf=4 mult=1 ad=0.9744 pd=7.88 as=1.462 ps=11.82 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2670 0 1 {name=l_MNg2_t lab=g2}
C {devices/lab_pin.sym} 500 2700 0 0 {name=l_MNg2_g lab=g2c}
C {devices/lab_pin.sym} 540 2730 0 1 {name=l_MNg2_u lab=VSS}
C {devices/lab_pin.sym} 540 2700 0 1 {name=l_MNg2_b lab=VSS}
T {drives 120 um of header gate} 550 2740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2700 0 0 {name=MPg2 L=0.25 W=13.44 nf=8 mult=1 ad=1.949 pd=15.76 as=2.436 ps=19.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2670 0 1 {name=l_MPg2_t lab=VDD}
C {devices/lab_pin.sym} 820 2700 0 0 {name=l_MPg2_g lab=g2c}
C {devices/lab_pin.sym} 860 2730 0 1 {name=l_MPg2_u lab=g2}
C {devices/lab_pin.sym} 860 2700 0 1 {name=l_MPg2_b lab=VDD}
T {taper} 870 2740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 2700 0 0 {name=MPh2 L=0.25 W=120 nf=30 mult=1 ad=17.4 pd=128.7 as=18.56 ps=137.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2670 0 1 {name=l_MPh2_t lab=VDD}
C {devices/lab_pin.sym} 1140 2700 0 0 {name=l_MPh2_g lab=g2}
C {devices/lab_pin.sym} 1180 2730 0 1 {name=l_MPh2_u lab=VDDP}
C {devices/lab_pin.sym} 1180 2700 0 1 {name=l_MPh2_b lab=VDD}
T {second step: 15 ohm against the periphery's peak current} 1190 2740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2900 0 0 {name=MNr1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2870 0 1 {name=l_MNr1_t lab=r1}
C {devices/lab_pin.sym} 180 2900 0 0 {name=l_MNr1_g lab=on}
C {devices/lab_pin.sym} 220 2930 0 1 {name=l_MNr1_u lab=VSS}
C {devices/lab_pin.sym} 220 2900 0 1 {name=l_MNr1_b lab=VSS}
T {ready delay} 230 2940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2900 0 0 {name=MPr1 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2870 0 1 {name=l_MPr1_t lab=VDD}
C {devices/lab_pin.sym} 500 2900 0 0 {name=l_MPr1_g lab=on}
C {devices/lab_pin.sym} 540 2930 0 1 {name=l_MPr1_u lab=r1}
C {devices/lab_pin.sym} 540 2900 0 1 {name=l_MPr1_b lab=VDD}
T {always on} 550 2940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2900 0 0 {name=MNr2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2870 0 1 {name=l_MNr2_t lab=rdy}
C {devices/lab_pin.sym} 820 2900 0 0 {name=l_MNr2_g lab=r1}
C {devices/lab_pin.sym} 860 2930 0 1 {name=l_MNr2_u lab=VSS}
C {devices/lab_pin.sym} 860 2900 0 1 {name=l_MNr2_b lab=VSS}
T {ready delay} 870 2940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 2900 0 0 {name=MPr2 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2870 0 1 {name=l_MPr2_t lab=VDD}
C {devices/lab_pin.sym} 1140 2900 0 0 {name=l_MPr2_g lab=r1}
C {devices/lab_pin.sym} 1180 2930 0 1 {name=l_MPr2_u lab=rdy}
C {devices/lab_pin.sym} 1180 2900 0 1 {name=l_MPr2_b lab=VDD}
T {always on} 1190 2940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3100 0 0 {name=MNc1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3070 0 1 {name=l_MNc1_t lab=clkb}
C {devices/lab_pin.sym} 180 3100 0 0 {name=l_MNc1_g lab=CLK}
C {devices/lab_pin.sym} 220 3130 0 1 {name=l_MNc1_u lab=VSS}
C {devices/lab_pin.sym} 220 3100 0 1 {name=l_MNc1_b lab=VSS}
T {release clock} 230 3140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 3100 0 0 {name=MPc1 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 3070 0 1 {name=l_MPc1_t lab=VDD}
C {devices/lab_pin.sym} 500 3100 0 0 {name=l_MPc1_g lab=CLK}
C {devices/lab_pin.sym} 540 3130 0 1 {name=l_MPc1_u lab=clkb}
C {devices/lab_pin.sym} 540 3100 0 1 {name=l_MPc1_b lab=VDD}
T {always on} 550 3140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3100 0 0 {name=MNc2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3070 0 1 {name=l_MNc2_t lab=clkd}
C {devices/lab_pin.sym} 820 3100 0 0 {name=l_MNc2_g lab=clkb}
C {devices/lab_pin.sym} 860 3130 0 1 {name=l_MNc2_u lab=VSS}
C {devices/lab_pin.sym} 860 3100 0 1 {name=l_MNc2_b lab=VSS}
T {release clock} 870 3140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 3100 0 0 {name=MPc2 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 3070 0 1 {name=l_MPc2_t lab=VDD}
C {devices/lab_pin.sym} 1140 3100 0 0 {name=l_MPc2_g lab=clkb}
C {devices/lab_pin.sym} 1180 3130 0 1 {name=l_MPc2_u lab=clkd}
C {devices/lab_pin.sym} 1180 3100 0 1 {name=l_MPc2_b lab=VDD}
T {always on} 1190 3140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3300 0 0 {name=MNrl L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3270 0 1 {name=l_MNrl_t lab=x}
C {devices/lab_pin.sym} 180 3300 0 0 {name=l_MNrl_g lab=clkd}
C {devices/lab_pin.sym} 220 3330 0 1 {name=l_MNrl_u lab=rdy}
C {devices/lab_pin.sym} 220 3300 0 1 {name=l_MNrl_b lab=VSS}
T {releases while CLK is high} 230 3340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 3300 0 0 {name=MPrl L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 3270 0 1 {name=l_MPrl_t lab=rdy}
C {devices/lab_pin.sym} 500 3300 0 0 {name=l_MPrl_g lab=clkb}
C {devices/lab_pin.sym} 540 3330 0 1 {name=l_MPrl_u lab=x}
C {devices/lab_pin.sym} 540 3300 0 1 {name=l_MPrl_b lab=VDD}
T {releases while CLK is high} 550 3340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3300 0 0 {name=MNxba L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3270 0 1 {name=l_MNxba_t lab=xb}
C {devices/lab_pin.sym} 820 3300 0 0 {name=l_MNxba_g lab=x}
C {devices/lab_pin.sym} 860 3330 0 1 {name=l_MNxba_u lab=xxb}
C {devices/lab_pin.sym} 860 3300 0 1 {name=l_MNxba_b lab=VSS}
T {power-down forces reset} 870 3340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 3300 0 0 {name=MNxbb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 3270 0 1 {name=l_MNxbb_t lab=xxb}
C {devices/lab_pin.sym} 1140 3300 0 0 {name=l_MNxbb_g lab=pdqb}
C {devices/lab_pin.sym} 1180 3330 0 1 {name=l_MNxbb_u lab=VSS}
C {devices/lab_pin.sym} 1180 3300 0 1 {name=l_MNxbb_b lab=VSS}
T {power-down forces reset} 1190 3340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3500 0 0 {name=MPxba L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3470 0 1 {name=l_MPxba_t lab=VDD}
C {devices/lab_pin.sym} 180 3500 0 0 {name=l_MPxba_g lab=x}
C {devices/lab_pin.sym} 220 3530 0 1 {name=l_MPxba_u lab=xb}
C {devices/lab_pin.sym} 220 3500 0 1 {name=l_MPxba_b lab=VDD}
T {always on} 230 3540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 3500 0 0 {name=MPxbb L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 3470 0 1 {name=l_MPxbb_t lab=VDD}
C {devices/lab_pin.sym} 500 3500 0 0 {name=l_MPxbb_g lab=pdqb}
C {devices/lab_pin.sym} 540 3530 0 1 {name=l_MPxbb_u lab=xb}
C {devices/lab_pin.sym} 540 3500 0 1 {name=l_MPxbb_b lab=VDD}
T {always on} 550 3540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3500 0 0 {name=MNxk L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3470 0 1 {name=l_MNxk_t lab=xk}
C {devices/lab_pin.sym} 820 3500 0 0 {name=l_MNxk_g lab=xb}
C {devices/lab_pin.sym} 860 3530 0 1 {name=l_MNxk_u lab=VSS}
C {devices/lab_pin.sym} 860 3500 0 1 {name=l_MNxk_b lab=VSS}
T {weak keeper} 870 3540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 3500 0 0 {name=MPxk L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 3470 0 1 {name=l_MPxk_t lab=VDD}
C {devices/lab_pin.sym} 1140 3500 0 0 {name=l_MPxk_g lab=xb}
C {devices/lab_pin.sym} 1180 3530 0 1 {name=l_MPxk_u lab=xk}
C {devices/lab_pin.sym} 1180 3500 0 1 {name=l_MPxk_b lab=VDD}
T {weak keeper} 1190 3540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3700 0 0 {name=MNxt L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3670 0 1 {name=l_MNxt_t lab=x}
C {devices/lab_pin.sym} 180 3700 0 0 {name=l_MNxt_g lab=clkb}
C {devices/lab_pin.sym} 220 3730 0 1 {name=l_MNxt_u lab=xk}
C {devices/lab_pin.sym} 220 3700 0 1 {name=l_MNxt_b lab=VSS}
T {keeper while CLK is low} 230 3740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 3700 0 0 {name=MPxt L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 3670 0 1 {name=l_MPxt_t lab=xk}
C {devices/lab_pin.sym} 500 3700 0 0 {name=l_MPxt_g lab=clkd}
C {devices/lab_pin.sym} 540 3730 0 1 {name=l_MPxt_u lab=x}
C {devices/lab_pin.sym} 540 3700 0 1 {name=l_MPxt_b lab=VDD}
T {keeper while CLK is low} 550 3740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3700 0 0 {name=MNrst L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3670 0 1 {name=l_MNrst_t lab=RSTB}
C {devices/lab_pin.sym} 820 3700 0 0 {name=l_MNrst_g lab=xb}
C {devices/lab_pin.sym} 860 3730 0 1 {name=l_MNrst_u lab=VSS}
C {devices/lab_pin.sym} 860 3700 0 1 {name=l_MNrst_b lab=VSS}
T {drives the control reset} 870 3740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 3700 0 0 {name=MPrst L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 3670 0 1 {name=l_MPrst_t lab=VDD}
C {devices/lab_pin.sym} 1140 3700 0 0 {name=l_MPrst_g lab=xb}
C {devices/lab_pin.sym} 1180 3730 0 1 {name=l_MPrst_u lab=RSTB}
C {devices/lab_pin.sym} 1180 3700 0 1 {name=l_MPrst_b lab=VDD}
T {always on} 1190 3740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3900 0 0 {name=MNcl1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3870 0 1 {name=l_MNcl1_t lab=clb}
C {devices/lab_pin.sym} 180 3900 0 0 {name=l_MNcl1_g lab=xb}
C {devices/lab_pin.sym} 220 3930 0 1 {name=l_MNcl1_u lab=VSS}
C {devices/lab_pin.sym} 220 3900 0 1 {name=l_MNcl1_b lab=VSS}
T {always on} 230 3940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 3900 0 0 {name=MPcl1 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 3870 0 1 {name=l_MPcl1_t lab=VDD}
C {devices/lab_pin.sym} 500 3900 0 0 {name=l_MPcl1_g lab=xb}
C {devices/lab_pin.sym} 540 3930 0 1 {name=l_MPcl1_u lab=clb}
C {devices/lab_pin.sym} 540 3900 0 1 {name=l_MPcl1_b lab=VDD}
T {always on} 550 3940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3900 0 0 {name=MNcl2 L=0.15 W=1.68 nf=2 mult=1 ad=0.2436 pd=2.26 as=0.4872 ps=4.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3870 0 1 {name=l_MNcl2_t lab=CLAMP}
C {devices/lab_pin.sym} 820 3900 0 0 {name=l_MNcl2_g lab=clb}
C {devices/lab_pin.sym} 860 3930 0 1 {name=l_MNcl2_u lab=VSS}
C {devices/lab_pin.sym} 860 3900 0 1 {name=l_MNcl2_b lab=VSS}
T {drives 16 clamp gates} 870 3940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 3900 0 0 {name=MPcl2 L=0.25 W=3.36 nf=2 mult=1 ad=0.4872 pd=3.94 as=0.9744 ps=7.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 3870 0 1 {name=l_MPcl2_t lab=VDD}
C {devices/lab_pin.sym} 1140 3900 0 0 {name=l_MPcl2_g lab=clb}
C {devices/lab_pin.sym} 1180 3930 0 1 {name=l_MPcl2_u lab=CLAMP}
C {devices/lab_pin.sym} 1180 3900 0 1 {name=l_MPcl2_b lab=VDD}
T {always on} 1190 3940 0 0 0.15 0.15 {}
