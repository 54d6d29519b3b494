.subckt array WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ TIE0 TIE1 PREB SAE MRS WEN
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SO8 SO9 SO10 SO11 SO12 SO13 SO14 SO15
+ SOB0 SOB1 SOB2 SOB3 SOB4 SOB5 SOB6 SOB7 SOB8 SOB9 SOB10 SOB11 SOB12 SOB13 SOB14 SOB15
+ VDD VDDP VSS

* TIE-GATE BUFFERS
* Always on, on VDD, so the ties keep their state while VDDP is down. Each CTRL line
* carries 64 pairs' ties (about 0.4 pF) and only changes between accesses.
xtie0_n1 tie0b TIE0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xtie0_p1 tie0b TIE0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 $ L 0.25 for leakage
xtie0_n2 CTRL0 tie0b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 $ settles CTRL in about 2 ns
xtie0_p2 CTRL0 tie0b VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 $ L 0.25 for leakage
xtie1_n1 tie1b TIE1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xtie1_p1 tie1b TIE1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xtie1_n2 CTRL1 tie1b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xtie1_p2 CTRL1 tie1b VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1

* COLUMNS
xc0 wl0_col0 wl1_col0 wl2_col0 wl3_col0 wl4_col0 wl5_col0 wl6_col0 wl7_col0 wl8_col0 wl9_col0 wl10_col0 wl11_col0 wl12_col0 wl13_col0 wl14_col0 wl15_col0
+ CTRL0 CTRL1 PREB SAE MRS WEN D0 SO0 SOB0 VDD VDDP VSS column
xc1 wl0_col1 wl1_col1 wl2_col1 wl3_col1 wl4_col1 wl5_col1 wl6_col1 wl7_col1 wl8_col1 wl9_col1 wl10_col1 wl11_col1 wl12_col1 wl13_col1 wl14_col1 wl15_col1
+ CTRL0 CTRL1 PREB SAE MRS WEN D1 SO1 SOB1 VDD VDDP VSS column
xc2 wl0_col2 wl1_col2 wl2_col2 wl3_col2 wl4_col2 wl5_col2 wl6_col2 wl7_col2 wl8_col2 wl9_col2 wl10_col2 wl11_col2 wl12_col2 wl13_col2 wl14_col2 wl15_col2
+ CTRL0 CTRL1 PREB SAE MRS WEN D2 SO2 SOB2 VDD VDDP VSS column
xc3 wl0_col3 wl1_col3 wl2_col3 wl3_col3 wl4_col3 wl5_col3 wl6_col3 wl7_col3 wl8_col3 wl9_col3 wl10_col3 wl11_col3 wl12_col3 wl13_col3 wl14_col3 wl15_col3
+ CTRL0 CTRL1 PREB SAE MRS WEN D3 SO3 SOB3 VDD VDDP VSS column
xc4 wl0_col4 wl1_col4 wl2_col4 wl3_col4 wl4_col4 wl5_col4 wl6_col4 wl7_col4 wl8_col4 wl9_col4 wl10_col4 wl11_col4 wl12_col4 wl13_col4 wl14_col4 wl15_col4
+ CTRL0 CTRL1 PREB SAE MRS WEN D4 SO4 SOB4 VDD VDDP VSS column
xc5 wl0_col5 wl1_col5 wl2_col5 wl3_col5 wl4_col5 wl5_col5 wl6_col5 wl7_col5 wl8_col5 wl9_col5 wl10_col5 wl11_col5 wl12_col5 wl13_col5 wl14_col5 wl15_col5
+ CTRL0 CTRL1 PREB SAE MRS WEN D5 SO5 SOB5 VDD VDDP VSS column
xc6 wl0_col6 wl1_col6 wl2_col6 wl3_col6 wl4_col6 wl5_col6 wl6_col6 wl7_col6 wl8_col6 wl9_col6 wl10_col6 wl11_col6 wl12_col6 wl13_col6 wl14_col6 wl15_col6
+ CTRL0 CTRL1 PREB SAE MRS WEN D6 SO6 SOB6 VDD VDDP VSS column
xc7 wl0_col7 wl1_col7 wl2_col7 wl3_col7 wl4_col7 wl5_col7 wl6_col7 wl7_col7 wl8_col7 wl9_col7 wl10_col7 wl11_col7 wl12_col7 wl13_col7 wl14_col7 wl15_col7
+ CTRL0 CTRL1 PREB SAE MRS WEN D7 SO7 SOB7 VDD VDDP VSS column
xc8 wl0_col8 wl1_col8 wl2_col8 wl3_col8 wl4_col8 wl5_col8 wl6_col8 wl7_col8 wl8_col8 wl9_col8 wl10_col8 wl11_col8 wl12_col8 wl13_col8 wl14_col8 wl15_col8
+ CTRL0 CTRL1 PREB SAE MRS WEN D8 SO8 SOB8 VDD VDDP VSS column
xc9 wl0_col9 wl1_col9 wl2_col9 wl3_col9 wl4_col9 wl5_col9 wl6_col9 wl7_col9 wl8_col9 wl9_col9 wl10_col9 wl11_col9 wl12_col9 wl13_col9 wl14_col9 wl15_col9
+ CTRL0 CTRL1 PREB SAE MRS WEN D9 SO9 SOB9 VDD VDDP VSS column
xc10 wl0_col10 wl1_col10 wl2_col10 wl3_col10 wl4_col10 wl5_col10 wl6_col10 wl7_col10 wl8_col10 wl9_col10 wl10_col10 wl11_col10 wl12_col10 wl13_col10 wl14_col10 wl15_col10
+ CTRL0 CTRL1 PREB SAE MRS WEN D10 SO10 SOB10 VDD VDDP VSS column
xc11 wl0_col11 wl1_col11 wl2_col11 wl3_col11 wl4_col11 wl5_col11 wl6_col11 wl7_col11 wl8_col11 wl9_col11 wl10_col11 wl11_col11 wl12_col11 wl13_col11 wl14_col11 wl15_col11
+ CTRL0 CTRL1 PREB SAE MRS WEN D11 SO11 SOB11 VDD VDDP VSS column
xc12 wl0_col12 wl1_col12 wl2_col12 wl3_col12 wl4_col12 wl5_col12 wl6_col12 wl7_col12 wl8_col12 wl9_col12 wl10_col12 wl11_col12 wl12_col12 wl13_col12 wl14_col12 wl15_col12
+ CTRL0 CTRL1 PREB SAE MRS WEN D12 SO12 SOB12 VDD VDDP VSS column
xc13 wl0_col13 wl1_col13 wl2_col13 wl3_col13 wl4_col13 wl5_col13 wl6_col13 wl7_col13 wl8_col13 wl9_col13 wl10_col13 wl11_col13 wl12_col13 wl13_col13 wl14_col13 wl15_col13
+ CTRL0 CTRL1 PREB SAE MRS WEN D13 SO13 SOB13 VDD VDDP VSS column
xc14 wl0_col14 wl1_col14 wl2_col14 wl3_col14 wl4_col14 wl5_col14 wl6_col14 wl7_col14 wl8_col14 wl9_col14 wl10_col14 wl11_col14 wl12_col14 wl13_col14 wl14_col14 wl15_col14
+ CTRL0 CTRL1 PREB SAE MRS WEN D14 SO14 SOB14 VDD VDDP VSS column
xc15 wl0_col15 wl1_col15 wl2_col15 wl3_col15 wl4_col15 wl5_col15 wl6_col15 wl7_col15 wl8_col15 wl9_col15 wl10_col15 wl11_col15 wl12_col15 wl13_col15 wl14_col15 wl15_col15
+ CTRL0 CTRL1 PREB SAE MRS WEN D15 SO15 SOB15 VDD VDDP VSS column

* WORD-LINE WIRE
* One column pitch of met1 (4 um, 29 squares) a segment. The column holds the
* segment's capacitance.
rwl0_0 WL0 wl0_col0 3.6
rwl0_1 wl0_col0 wl0_col1 3.6
rwl0_2 wl0_col1 wl0_col2 3.6
rwl0_3 wl0_col2 wl0_col3 3.6
rwl0_4 wl0_col3 wl0_col4 3.6
rwl0_5 wl0_col4 wl0_col5 3.6
rwl0_6 wl0_col5 wl0_col6 3.6
rwl0_7 wl0_col6 wl0_col7 3.6
rwl0_8 wl0_col7 wl0_col8 3.6
rwl0_9 wl0_col8 wl0_col9 3.6
rwl0_10 wl0_col9 wl0_col10 3.6
rwl0_11 wl0_col10 wl0_col11 3.6
rwl0_12 wl0_col11 wl0_col12 3.6
rwl0_13 wl0_col12 wl0_col13 3.6
rwl0_14 wl0_col13 wl0_col14 3.6
rwl0_15 wl0_col14 wl0_col15 3.6
rwl1_0 WL1 wl1_col0 3.6
rwl1_1 wl1_col0 wl1_col1 3.6
rwl1_2 wl1_col1 wl1_col2 3.6
rwl1_3 wl1_col2 wl1_col3 3.6
rwl1_4 wl1_col3 wl1_col4 3.6
rwl1_5 wl1_col4 wl1_col5 3.6
rwl1_6 wl1_col5 wl1_col6 3.6
rwl1_7 wl1_col6 wl1_col7 3.6
rwl1_8 wl1_col7 wl1_col8 3.6
rwl1_9 wl1_col8 wl1_col9 3.6
rwl1_10 wl1_col9 wl1_col10 3.6
rwl1_11 wl1_col10 wl1_col11 3.6
rwl1_12 wl1_col11 wl1_col12 3.6
rwl1_13 wl1_col12 wl1_col13 3.6
rwl1_14 wl1_col13 wl1_col14 3.6
rwl1_15 wl1_col14 wl1_col15 3.6
rwl2_0 WL2 wl2_col0 3.6
rwl2_1 wl2_col0 wl2_col1 3.6
rwl2_2 wl2_col1 wl2_col2 3.6
rwl2_3 wl2_col2 wl2_col3 3.6
rwl2_4 wl2_col3 wl2_col4 3.6
rwl2_5 wl2_col4 wl2_col5 3.6
rwl2_6 wl2_col5 wl2_col6 3.6
rwl2_7 wl2_col6 wl2_col7 3.6
rwl2_8 wl2_col7 wl2_col8 3.6
rwl2_9 wl2_col8 wl2_col9 3.6
rwl2_10 wl2_col9 wl2_col10 3.6
rwl2_11 wl2_col10 wl2_col11 3.6
rwl2_12 wl2_col11 wl2_col12 3.6
rwl2_13 wl2_col12 wl2_col13 3.6
rwl2_14 wl2_col13 wl2_col14 3.6
rwl2_15 wl2_col14 wl2_col15 3.6
rwl3_0 WL3 wl3_col0 3.6
rwl3_1 wl3_col0 wl3_col1 3.6
rwl3_2 wl3_col1 wl3_col2 3.6
rwl3_3 wl3_col2 wl3_col3 3.6
rwl3_4 wl3_col3 wl3_col4 3.6
rwl3_5 wl3_col4 wl3_col5 3.6
rwl3_6 wl3_col5 wl3_col6 3.6
rwl3_7 wl3_col6 wl3_col7 3.6
rwl3_8 wl3_col7 wl3_col8 3.6
rwl3_9 wl3_col8 wl3_col9 3.6
rwl3_10 wl3_col9 wl3_col10 3.6
rwl3_11 wl3_col10 wl3_col11 3.6
rwl3_12 wl3_col11 wl3_col12 3.6
rwl3_13 wl3_col12 wl3_col13 3.6
rwl3_14 wl3_col13 wl3_col14 3.6
rwl3_15 wl3_col14 wl3_col15 3.6
rwl4_0 WL4 wl4_col0 3.6
rwl4_1 wl4_col0 wl4_col1 3.6
rwl4_2 wl4_col1 wl4_col2 3.6
rwl4_3 wl4_col2 wl4_col3 3.6
rwl4_4 wl4_col3 wl4_col4 3.6
rwl4_5 wl4_col4 wl4_col5 3.6
rwl4_6 wl4_col5 wl4_col6 3.6
rwl4_7 wl4_col6 wl4_col7 3.6
rwl4_8 wl4_col7 wl4_col8 3.6
rwl4_9 wl4_col8 wl4_col9 3.6
rwl4_10 wl4_col9 wl4_col10 3.6
rwl4_11 wl4_col10 wl4_col11 3.6
rwl4_12 wl4_col11 wl4_col12 3.6
rwl4_13 wl4_col12 wl4_col13 3.6
rwl4_14 wl4_col13 wl4_col14 3.6
rwl4_15 wl4_col14 wl4_col15 3.6
rwl5_0 WL5 wl5_col0 3.6
rwl5_1 wl5_col0 wl5_col1 3.6
rwl5_2 wl5_col1 wl5_col2 3.6
rwl5_3 wl5_col2 wl5_col3 3.6
rwl5_4 wl5_col3 wl5_col4 3.6
rwl5_5 wl5_col4 wl5_col5 3.6
rwl5_6 wl5_col5 wl5_col6 3.6
rwl5_7 wl5_col6 wl5_col7 3.6
rwl5_8 wl5_col7 wl5_col8 3.6
rwl5_9 wl5_col8 wl5_col9 3.6
rwl5_10 wl5_col9 wl5_col10 3.6
rwl5_11 wl5_col10 wl5_col11 3.6
rwl5_12 wl5_col11 wl5_col12 3.6
rwl5_13 wl5_col12 wl5_col13 3.6
rwl5_14 wl5_col13 wl5_col14 3.6
rwl5_15 wl5_col14 wl5_col15 3.6
rwl6_0 WL6 wl6_col0 3.6
rwl6_1 wl6_col0 wl6_col1 3.6
rwl6_2 wl6_col1 wl6_col2 3.6
rwl6_3 wl6_col2 wl6_col3 3.6
rwl6_4 wl6_col3 wl6_col4 3.6
rwl6_5 wl6_col4 wl6_col5 3.6
rwl6_6 wl6_col5 wl6_col6 3.6
rwl6_7 wl6_col6 wl6_col7 3.6
rwl6_8 wl6_col7 wl6_col8 3.6
rwl6_9 wl6_col8 wl6_col9 3.6
rwl6_10 wl6_col9 wl6_col10 3.6
rwl6_11 wl6_col10 wl6_col11 3.6
rwl6_12 wl6_col11 wl6_col12 3.6
rwl6_13 wl6_col12 wl6_col13 3.6
rwl6_14 wl6_col13 wl6_col14 3.6
rwl6_15 wl6_col14 wl6_col15 3.6
rwl7_0 WL7 wl7_col0 3.6
rwl7_1 wl7_col0 wl7_col1 3.6
rwl7_2 wl7_col1 wl7_col2 3.6
rwl7_3 wl7_col2 wl7_col3 3.6
rwl7_4 wl7_col3 wl7_col4 3.6
rwl7_5 wl7_col4 wl7_col5 3.6
rwl7_6 wl7_col5 wl7_col6 3.6
rwl7_7 wl7_col6 wl7_col7 3.6
rwl7_8 wl7_col7 wl7_col8 3.6
rwl7_9 wl7_col8 wl7_col9 3.6
rwl7_10 wl7_col9 wl7_col10 3.6
rwl7_11 wl7_col10 wl7_col11 3.6
rwl7_12 wl7_col11 wl7_col12 3.6
rwl7_13 wl7_col12 wl7_col13 3.6
rwl7_14 wl7_col13 wl7_col14 3.6
rwl7_15 wl7_col14 wl7_col15 3.6
rwl8_0 WL8 wl8_col0 3.6
rwl8_1 wl8_col0 wl8_col1 3.6
rwl8_2 wl8_col1 wl8_col2 3.6
rwl8_3 wl8_col2 wl8_col3 3.6
rwl8_4 wl8_col3 wl8_col4 3.6
rwl8_5 wl8_col4 wl8_col5 3.6
rwl8_6 wl8_col5 wl8_col6 3.6
rwl8_7 wl8_col6 wl8_col7 3.6
rwl8_8 wl8_col7 wl8_col8 3.6
rwl8_9 wl8_col8 wl8_col9 3.6
rwl8_10 wl8_col9 wl8_col10 3.6
rwl8_11 wl8_col10 wl8_col11 3.6
rwl8_12 wl8_col11 wl8_col12 3.6
rwl8_13 wl8_col12 wl8_col13 3.6
rwl8_14 wl8_col13 wl8_col14 3.6
rwl8_15 wl8_col14 wl8_col15 3.6
rwl9_0 WL9 wl9_col0 3.6
rwl9_1 wl9_col0 wl9_col1 3.6
rwl9_2 wl9_col1 wl9_col2 3.6
rwl9_3 wl9_col2 wl9_col3 3.6
rwl9_4 wl9_col3 wl9_col4 3.6
rwl9_5 wl9_col4 wl9_col5 3.6
rwl9_6 wl9_col5 wl9_col6 3.6
rwl9_7 wl9_col6 wl9_col7 3.6
rwl9_8 wl9_col7 wl9_col8 3.6
rwl9_9 wl9_col8 wl9_col9 3.6
rwl9_10 wl9_col9 wl9_col10 3.6
rwl9_11 wl9_col10 wl9_col11 3.6
rwl9_12 wl9_col11 wl9_col12 3.6
rwl9_13 wl9_col12 wl9_col13 3.6
rwl9_14 wl9_col13 wl9_col14 3.6
rwl9_15 wl9_col14 wl9_col15 3.6
rwl10_0 WL10 wl10_col0 3.6
rwl10_1 wl10_col0 wl10_col1 3.6
rwl10_2 wl10_col1 wl10_col2 3.6
rwl10_3 wl10_col2 wl10_col3 3.6
rwl10_4 wl10_col3 wl10_col4 3.6
rwl10_5 wl10_col4 wl10_col5 3.6
rwl10_6 wl10_col5 wl10_col6 3.6
rwl10_7 wl10_col6 wl10_col7 3.6
rwl10_8 wl10_col7 wl10_col8 3.6
rwl10_9 wl10_col8 wl10_col9 3.6
rwl10_10 wl10_col9 wl10_col10 3.6
rwl10_11 wl10_col10 wl10_col11 3.6
rwl10_12 wl10_col11 wl10_col12 3.6
rwl10_13 wl10_col12 wl10_col13 3.6
rwl10_14 wl10_col13 wl10_col14 3.6
rwl10_15 wl10_col14 wl10_col15 3.6
rwl11_0 WL11 wl11_col0 3.6
rwl11_1 wl11_col0 wl11_col1 3.6
rwl11_2 wl11_col1 wl11_col2 3.6
rwl11_3 wl11_col2 wl11_col3 3.6
rwl11_4 wl11_col3 wl11_col4 3.6
rwl11_5 wl11_col4 wl11_col5 3.6
rwl11_6 wl11_col5 wl11_col6 3.6
rwl11_7 wl11_col6 wl11_col7 3.6
rwl11_8 wl11_col7 wl11_col8 3.6
rwl11_9 wl11_col8 wl11_col9 3.6
rwl11_10 wl11_col9 wl11_col10 3.6
rwl11_11 wl11_col10 wl11_col11 3.6
rwl11_12 wl11_col11 wl11_col12 3.6
rwl11_13 wl11_col12 wl11_col13 3.6
rwl11_14 wl11_col13 wl11_col14 3.6
rwl11_15 wl11_col14 wl11_col15 3.6
rwl12_0 WL12 wl12_col0 3.6
rwl12_1 wl12_col0 wl12_col1 3.6
rwl12_2 wl12_col1 wl12_col2 3.6
rwl12_3 wl12_col2 wl12_col3 3.6
rwl12_4 wl12_col3 wl12_col4 3.6
rwl12_5 wl12_col4 wl12_col5 3.6
rwl12_6 wl12_col5 wl12_col6 3.6
rwl12_7 wl12_col6 wl12_col7 3.6
rwl12_8 wl12_col7 wl12_col8 3.6
rwl12_9 wl12_col8 wl12_col9 3.6
rwl12_10 wl12_col9 wl12_col10 3.6
rwl12_11 wl12_col10 wl12_col11 3.6
rwl12_12 wl12_col11 wl12_col12 3.6
rwl12_13 wl12_col12 wl12_col13 3.6
rwl12_14 wl12_col13 wl12_col14 3.6
rwl12_15 wl12_col14 wl12_col15 3.6
rwl13_0 WL13 wl13_col0 3.6
rwl13_1 wl13_col0 wl13_col1 3.6
rwl13_2 wl13_col1 wl13_col2 3.6
rwl13_3 wl13_col2 wl13_col3 3.6
rwl13_4 wl13_col3 wl13_col4 3.6
rwl13_5 wl13_col4 wl13_col5 3.6
rwl13_6 wl13_col5 wl13_col6 3.6
rwl13_7 wl13_col6 wl13_col7 3.6
rwl13_8 wl13_col7 wl13_col8 3.6
rwl13_9 wl13_col8 wl13_col9 3.6
rwl13_10 wl13_col9 wl13_col10 3.6
rwl13_11 wl13_col10 wl13_col11 3.6
rwl13_12 wl13_col11 wl13_col12 3.6
rwl13_13 wl13_col12 wl13_col13 3.6
rwl13_14 wl13_col13 wl13_col14 3.6
rwl13_15 wl13_col14 wl13_col15 3.6
rwl14_0 WL14 wl14_col0 3.6
rwl14_1 wl14_col0 wl14_col1 3.6
rwl14_2 wl14_col1 wl14_col2 3.6
rwl14_3 wl14_col2 wl14_col3 3.6
rwl14_4 wl14_col3 wl14_col4 3.6
rwl14_5 wl14_col4 wl14_col5 3.6
rwl14_6 wl14_col5 wl14_col6 3.6
rwl14_7 wl14_col6 wl14_col7 3.6
rwl14_8 wl14_col7 wl14_col8 3.6
rwl14_9 wl14_col8 wl14_col9 3.6
rwl14_10 wl14_col9 wl14_col10 3.6
rwl14_11 wl14_col10 wl14_col11 3.6
rwl14_12 wl14_col11 wl14_col12 3.6
rwl14_13 wl14_col12 wl14_col13 3.6
rwl14_14 wl14_col13 wl14_col14 3.6
rwl14_15 wl14_col14 wl14_col15 3.6
rwl15_0 WL15 wl15_col0 3.6
rwl15_1 wl15_col0 wl15_col1 3.6
rwl15_2 wl15_col1 wl15_col2 3.6
rwl15_3 wl15_col2 wl15_col3 3.6
rwl15_4 wl15_col3 wl15_col4 3.6
rwl15_5 wl15_col4 wl15_col5 3.6
rwl15_6 wl15_col5 wl15_col6 3.6
rwl15_7 wl15_col6 wl15_col7 3.6
rwl15_8 wl15_col7 wl15_col8 3.6
rwl15_9 wl15_col8 wl15_col9 3.6
rwl15_10 wl15_col9 wl15_col10 3.6
rwl15_11 wl15_col10 wl15_col11 3.6
rwl15_12 wl15_col11 wl15_col12 3.6
rwl15_13 wl15_col12 wl15_col13 3.6
rwl15_14 wl15_col13 wl15_col14 3.6
rwl15_15 wl15_col14 wl15_col15 3.6

.ends array
