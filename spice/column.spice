.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ CTRL0 CTRL1 PREB SAE MRS WEN D SO SOB VDD VDDP VSS

* CELL PAIRS
xp0 BL_P0 BLB_P0 WL0 WL1 CTRL0 VDD VSS bitpair
xp1 BL_P1 BLB_P1 WL2 WL3 CTRL0 VDD VSS bitpair
xp2 BL_P2 BLB_P2 WL4 WL5 CTRL0 VDD VSS bitpair
xp3 BL_P3 BLB_P3 WL6 WL7 CTRL0 VDD VSS bitpair
xp4 BL_P4 BLB_P4 WL8 WL9 CTRL1 VDD VSS bitpair
xp5 BL_P5 BLB_P5 WL10 WL11 CTRL1 VDD VSS bitpair
xp6 BL_P6 BLB_P6 WL12 WL13 CTRL1 VDD VSS bitpair
xp7 BL_P7 BLB_P7 WL14 WL15 CTRL1 VDD VSS bitpair

* PERIPHERY
xpre BL BLB PREB VDDP precharge
xsa BL BLB SAE MRS SO SOB VDDP VSS sense_amp
xwd BL BLB WEN D VDDP VSS write_driver

* BITLINE LOAD
* Fifteen unit MIMs on each bitline, the same device as the sense amplifier's margin-read
* capacitor, so the margin-read offset keeps its ratio to the bitline at every capacitor corner.
* With the cells and wire they bring each bitline to about 64 fF at tt.
xcbl0 BL VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcbl1 BL VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcbl2 BL VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcbl3 BL VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcbl4 BL VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcbl5 BL VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcbl6 BL VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcbl7 BL VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcbl8 BL VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcbl9 BL VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcbl10 BL VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcbl11 BL VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcbl12 BL VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcbl13 BL VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcbl14 BL VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcblb0 BLB VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcblb1 BLB VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcblb2 BLB VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcblb3 BLB VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcblb4 BLB VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcblb5 BLB VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcblb6 BLB VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcblb7 BLB VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcblb8 BLB VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcblb9 BLB VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcblb10 BLB VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcblb11 BLB VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcblb12 BLB VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcblb13 BLB VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcblb14 BLB VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1

* BITLINE WIRE
* One segment a pair: 8.75 um of 0.14 um met1, 62 squares at 0.125 ohm and 0.16 fF/um.
rbl0 BL BL_P0 8 $ periphery to pair 0
rbl1 BL_P0 BL_P1 8
rbl2 BL_P1 BL_P2 8
rbl3 BL_P2 BL_P3 8
rbl4 BL_P3 BL_P4 8
rbl5 BL_P4 BL_P5 8
rbl6 BL_P5 BL_P6 8
rbl7 BL_P6 BL_P7 8
cbl0 BL_P0 VSS 1.4f
cbl1 BL_P1 VSS 1.4f
cbl2 BL_P2 VSS 1.4f
cbl3 BL_P3 VSS 1.4f
cbl4 BL_P4 VSS 1.4f
cbl5 BL_P5 VSS 1.4f
cbl6 BL_P6 VSS 1.4f
cbl7 BL_P7 VSS 1.4f
rblb0 BLB BLB_P0 8 $ same as BL
rblb1 BLB_P0 BLB_P1 8
rblb2 BLB_P1 BLB_P2 8
rblb3 BLB_P2 BLB_P3 8
rblb4 BLB_P3 BLB_P4 8
rblb5 BLB_P4 BLB_P5 8
rblb6 BLB_P5 BLB_P6 8
rblb7 BLB_P6 BLB_P7 8
cblb0 BLB_P0 VSS 1.4f
cblb1 BLB_P1 VSS 1.4f
cblb2 BLB_P2 VSS 1.4f
cblb3 BLB_P3 VSS 1.4f
cblb4 BLB_P4 VSS 1.4f
cblb5 BLB_P5 VSS 1.4f
cblb6 BLB_P6 VSS 1.4f
cblb7 BLB_P7 VSS 1.4f

* ROW WIRE
* Each word line crosses the 4 um column in met1 (0.6 fF); each CTRL line runs across
* four pair rows (2.4 fF).
cwl0 WL0 VSS 0.6f
cwl1 WL1 VSS 0.6f
cwl2 WL2 VSS 0.6f
cwl3 WL3 VSS 0.6f
cwl4 WL4 VSS 0.6f
cwl5 WL5 VSS 0.6f
cwl6 WL6 VSS 0.6f
cwl7 WL7 VSS 0.6f
cwl8 WL8 VSS 0.6f
cwl9 WL9 VSS 0.6f
cwl10 WL10 VSS 0.6f
cwl11 WL11 VSS 0.6f
cwl12 WL12 VSS 0.6f
cwl13 WL13 VSS 0.6f
cwl14 WL14 VSS 0.6f
cwl15 WL15 VSS 0.6f
cctrl0 CTRL0 VSS 2.4f
cctrl1 CTRL1 VSS 2.4f
.ends column
