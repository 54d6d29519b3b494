.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ CTRL0 CTRL1 PREB SAE MRS WEN D SO SOB VDD VDDP VSS

* CELL PAIRS
xp0 BL BLB WL0 WL1 CTRL0 VDD VSS bitpair
xp1 BL BLB WL2 WL3 CTRL0 VDD VSS bitpair
xp2 BL BLB WL4 WL5 CTRL0 VDD VSS bitpair
xp3 BL BLB WL6 WL7 CTRL0 VDD VSS bitpair
xp4 BL BLB WL8 WL9 CTRL1 VDD VSS bitpair
xp5 BL BLB WL10 WL11 CTRL1 VDD VSS bitpair
xp6 BL BLB WL12 WL13 CTRL1 VDD VSS bitpair
xp7 BL BLB WL14 WL15 CTRL1 VDD VSS bitpair

* PERIPHERY
xpre BL BLB PREB VDDP precharge
xsa BL BLB SAE MRS SO SOB VDDP VSS sense_amp
xwd BL BLB WEN D VDDP VSS write_driver

* BITLINE LOAD
* Eight unit MIMs on each bitline, the same device as the sense amplifier's margin-read
* capacitor, so the margin-read offset keeps part of its ratio to the bitline at every capacitor
* corner. The drawn wire adds 24.5 fF a bitline (extraction at tt); eight units put the
* margin-read offset at 63.9 to 76.3 mV over the corners on the extracted column.
xcbl0 BL VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcbl1 BL VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcbl2 BL VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcbl3 BL VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcbl4 BL VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcbl5 BL VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcbl6 BL VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcbl7 BL VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcblb0 BLB VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcblb1 BLB VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcblb2 BLB VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcblb3 BLB VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcblb4 BLB VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcblb5 BLB VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcblb6 BLB VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1
xcblb7 BLB VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1

.ends column
