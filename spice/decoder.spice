.subckt decoder A0 A1 A2 A3 WLEN BOTH0 BOTH1 CLAMP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD VDDP VSS

* ADDRESS BUFFERS
xa0 A0 a0t_drive a0c_drive VDDP VSS dec_address
xa1 A1 a1t_drive a1c_drive VDDP VSS dec_address
xa2 A2 a2t_drive a2c_drive VDDP VSS dec_address
xa3 A3 a3t_drive a3c_drive VDDP VSS dec_address

* WLEN RISE DELAY
* WLOFF leaves the delay chain through four bypass muxes even at code 0, so the word line
* is held back on WLEN's rise by copies of that mux (LATE line) and released on its fall
* (EARLY line). Code 0 then gives no pulse and each code adds one chain unit. The copies'
* light loads set code 0 just short of the shortest pulse that the pair gates and drivers
* pass; keep dec_mux_replica equal to chain_mux. The pulse is formed in the pair gates, so
* that the lines carry only wide pulses.
xwlen_input WLEN wlen_buffered VDDP VSS dec_wlen_input
xlate0 wlen_buffered wlen_late0 VDDP VSS dec_mux_replica
xlate1 wlen_late0 wlen_late1 VDDP VSS dec_mux_replica
xlate2 wlen_late1 wlen_late2 VDDP VSS dec_mux_replica
xlate3 wlen_late2 wlen_late VDDP VSS dec_mux_replica

* BLOCK LINES
* EARLY and LATE run in the addressed block only (A3), so an access switches four pair gates
* on each, not eight. Both lines pass the same driver, which keeps their skew.
xearly0 wlen_buffered a3c early0_drive VDDP VSS dec_block_driver
xearly1 wlen_buffered a3t early1_drive VDDP VSS dec_block_driver
xlate0_line wlen_late a3c late0_drive VDDP VSS dec_block_driver
xlate1_line wlen_late a3t late1_drive VDDP VSS dec_block_driver

* VERTICAL LINES
* 50 um of met2 along 16 rows: 45 ohm, 7.5 fF, as a pi
ra0t a0t_drive a0t 45
ca0t_near a0t_drive VSS 3.75f
ca0t_far a0t VSS 3.75f
ra0c a0c_drive a0c 45
ca0c_near a0c_drive VSS 3.75f
ca0c_far a0c VSS 3.75f
ra1t a1t_drive a1t 45
ca1t_near a1t_drive VSS 3.75f
ca1t_far a1t VSS 3.75f
ra1c a1c_drive a1c 45
ca1c_near a1c_drive VSS 3.75f
ca1c_far a1c VSS 3.75f
ra2t a2t_drive a2t 45
ca2t_near a2t_drive VSS 3.75f
ca2t_far a2t VSS 3.75f
ra2c a2c_drive a2c 45
ca2c_near a2c_drive VSS 3.75f
ca2c_far a2c VSS 3.75f
ra3t a3t_drive a3t 45
ca3t_near a3t_drive VSS 3.75f
ca3t_far a3t VSS 3.75f
ra3c a3c_drive a3c 45
ca3c_near a3c_drive VSS 3.75f
ca3c_far a3c VSS 3.75f
* 25 um of met2 along a block's 8 rows: 22 ohm, 4 fF, as a pi
rearly0 early0_drive early0 22
cearly0_near early0_drive VSS 2f
cearly0_far early0 VSS 2f
rearly1 early1_drive early1 22
cearly1_near early1_drive VSS 2f
cearly1_far early1 VSS 2f
rlate0 late0_drive late0 22
clate0_near late0_drive VSS 2f
clate0_far late0 VSS 2f
rlate1 late1_drive late1 22
clate1_near late1_drive VSS 2f
clate1_far late1 VSS 2f

* ROW SELECT
* one pair of lines per block, each 25 um of met2 over its 8 rows; only the addressed block's
* lines follow A0. A line is the supply of its four drivers' first stages, so only the selected
* row's stage rises; its complement (YB, 25 um of met1) holds the other rows' stages low.
xeven0 a0c BOTH0 a3c even0_drive evenb0 VDDP VSS dec_select
xodd0 a0t BOTH0 a3c odd0_drive oddb0 VDDP VSS dec_select
xeven1 a0c BOTH1 a3t even1_drive evenb1 VDDP VSS dec_select
xodd1 a0t BOTH1 a3t odd1_drive oddb1 VDDP VSS dec_select
reven0 even0_drive even0 22
ceven0 even0 VSS 4f
rodd0 odd0_drive odd0 22
codd0 odd0 VSS 4f
reven1 even1_drive even1 22
ceven1 even1 VSS 4f
rodd1 odd1_drive odd1 22
codd1 odd1 VSS 4f
cevenb0 evenb0 VSS 4f
coddb0 oddb0 VSS 4f
cevenb1 evenb1 VSS 4f
coddb1 oddb1 VSS 4f

* PAIR DECODE
* pair p = A3 A2 A1, one gate feeding both rows
xpre0 a3c a2c a1c preb0 VDDP VSS dec_nand3
xpre1 a3c a2c a1t preb1 VDDP VSS dec_nand3
xpre2 a3c a2t a1c preb2 VDDP VSS dec_nand3
xpre3 a3c a2t a1t preb3 VDDP VSS dec_nand3
xpre4 a3t a2c a1c preb4 VDDP VSS dec_nand3
xpre5 a3t a2c a1t preb5 VDDP VSS dec_nand3
xpre6 a3t a2t a1c preb6 VDDP VSS dec_nand3
xpre7 a3t a2t a1t preb7 VDDP VSS dec_nand3
xline0 preb0 pair0 VDDP VSS dec_inv
xline1 preb1 pair1 VDDP VSS dec_inv
xline2 preb2 pair2 VDDP VSS dec_inv
xline3 preb3 pair3 VDDP VSS dec_inv
xline4 preb4 pair4 VDDP VSS dec_inv
xline5 preb5 pair5 VDDP VSS dec_inv
xline6 preb6 pair6 VDDP VSS dec_inv
xline7 preb7 pair7 VDDP VSS dec_inv
xgate0 pair0 early0 late0 pairb0 VDDP VSS dec_pair_gate
xgate1 pair1 early0 late0 pairb1 VDDP VSS dec_pair_gate
xgate2 pair2 early0 late0 pairb2 VDDP VSS dec_pair_gate
xgate3 pair3 early0 late0 pairb3 VDDP VSS dec_pair_gate
xgate4 pair4 early1 late1 pairb4 VDDP VSS dec_pair_gate
xgate5 pair5 early1 late1 pairb5 VDDP VSS dec_pair_gate
xgate6 pair6 early1 late1 pairb6 VDDP VSS dec_pair_gate
xgate7 pair7 early1 late1 pairb7 VDDP VSS dec_pair_gate

* WORD-LINE DRIVERS
* the two drivers of a pair are identical and sit on one pairb net, each on its row's select line
xdrive0 pairb0 even0 evenb0 CLAMP wl0_drive VDDP VSS dec_wl_driver
xdrive1 pairb0 odd0 oddb0 CLAMP wl1_drive VDDP VSS dec_wl_driver
xdrive2 pairb1 even0 evenb0 CLAMP wl2_drive VDDP VSS dec_wl_driver
xdrive3 pairb1 odd0 oddb0 CLAMP wl3_drive VDDP VSS dec_wl_driver
xdrive4 pairb2 even0 evenb0 CLAMP wl4_drive VDDP VSS dec_wl_driver
xdrive5 pairb2 odd0 oddb0 CLAMP wl5_drive VDDP VSS dec_wl_driver
xdrive6 pairb3 even0 evenb0 CLAMP wl6_drive VDDP VSS dec_wl_driver
xdrive7 pairb3 odd0 oddb0 CLAMP wl7_drive VDDP VSS dec_wl_driver
xdrive8 pairb4 even1 evenb1 CLAMP wl8_drive VDDP VSS dec_wl_driver
xdrive9 pairb4 odd1 oddb1 CLAMP wl9_drive VDDP VSS dec_wl_driver
xdrive10 pairb5 even1 evenb1 CLAMP wl10_drive VDDP VSS dec_wl_driver
xdrive11 pairb5 odd1 oddb1 CLAMP wl11_drive VDDP VSS dec_wl_driver
xdrive12 pairb6 even1 evenb1 CLAMP wl12_drive VDDP VSS dec_wl_driver
xdrive13 pairb6 odd1 oddb1 CLAMP wl13_drive VDDP VSS dec_wl_driver
xdrive14 pairb7 even1 evenb1 CLAMP wl14_drive VDDP VSS dec_wl_driver
xdrive15 pairb7 odd1 oddb1 CLAMP wl15_drive VDDP VSS dec_wl_driver

* DRIVER TO ARRAY EDGE
* 3 um of met1 each
rwl0 wl0_drive WL0 2.7
cwl0 wl0_drive VSS 0.6f
rwl1 wl1_drive WL1 2.7
cwl1 wl1_drive VSS 0.6f
rwl2 wl2_drive WL2 2.7
cwl2 wl2_drive VSS 0.6f
rwl3 wl3_drive WL3 2.7
cwl3 wl3_drive VSS 0.6f
rwl4 wl4_drive WL4 2.7
cwl4 wl4_drive VSS 0.6f
rwl5 wl5_drive WL5 2.7
cwl5 wl5_drive VSS 0.6f
rwl6 wl6_drive WL6 2.7
cwl6 wl6_drive VSS 0.6f
rwl7 wl7_drive WL7 2.7
cwl7 wl7_drive VSS 0.6f
rwl8 wl8_drive WL8 2.7
cwl8 wl8_drive VSS 0.6f
rwl9 wl9_drive WL9 2.7
cwl9 wl9_drive VSS 0.6f
rwl10 wl10_drive WL10 2.7
cwl10 wl10_drive VSS 0.6f
rwl11 wl11_drive WL11 2.7
cwl11 wl11_drive VSS 0.6f
rwl12 wl12_drive WL12 2.7
cwl12 wl12_drive VSS 0.6f
rwl13 wl13_drive WL13 2.7
cwl13 wl13_drive VSS 0.6f
rwl14 wl14_drive WL14 2.7
cwl14 wl14_drive VSS 0.6f
rwl15 wl15_drive WL15 2.7
cwl15 wl15_drive VSS 0.6f

.ends decoder
