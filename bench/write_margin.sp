write margin of one column, normal and high-speed writes of both values

* WRITE TIMING
* Taken from the macro's own control in a write at sf_cold, where edge 2 of the wake bench writes
* row 6 (the wake deck cut at 57 ns, schematic). WLEN is high for 4.17 ns and the word line at the
* far column for 3.80 ns. PREB rises 0.17 ns and WEN 0.10 ns before WLEN, and they fall 0.44 ns
* and 0.64 ns after it. Precharge therefore returns while the word line is still high, as it does
* in the macro.
.param period=10n width=4.17n

* SUPPLIES
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}

* SOURCES
* 1 into row 0, 0 into row 3, then 1 into pair 4 and 0 into pair 6, 10 ns apart
vwl wl_in 0 pulse(0 {vdd} 2n 100p 100p {width-100p} {period})
vpre pre_in 0 pulse(0 {vdd} 1.83n 100p 100p {width+0.51n} {period})
vwen wen_in 0 pulse(0 {vdd} 1.9n 100p 100p {width+0.64n} {period})
va0 a0_in 0 pwl(0 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n 0)
va1 a1_in 0 pwl(0 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n 0)
va2 a2_in 0 pwl(0 0 31n 0 31.1n {vdd})
va3 a3_in 0 pwl(0 0 21n 0 21.1n {vdd})
vd d_in 0 pwl(0 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0 21n 0 21.1n {vdd} 31n {vdd} 31.1n 0)
vfast fast_in 0 {vdd}

* DRIVERS
xidle 0 0 0 vdd vdd idle sky130_fd_sc_hd__buf_2
xpre pre_in 0 0 vddp vddp preb sky130_fd_sc_hd__buf_2
xwlen wl_in 0 0 vddp vddp wlen sky130_fd_sc_hd__buf_2
xwen wen_in 0 0 vddp vddp wen sky130_fd_sc_hd__buf_2
xd d_in 0 0 vddp vddp d sky130_fd_sc_hd__buf_2
xa0 a0_in 0 0 vddp vddp a0 sky130_fd_sc_hd__buf_2
xa1 a1_in 0 0 vddp vddp a1 sky130_fd_sc_hd__buf_2
xa2 a2_in 0 0 vddp vddp a2 sky130_fd_sc_hd__buf_2
xa3 a3_in 0 0 vddp vddp a3 sky130_fd_sc_hd__buf_2
* block 1 in high-speed mode, block 0 in normal mode
xboth1 fast_in 0 0 vddp vddp both1 sky130_fd_sc_hd__buf_2
xtie1 fast_in 0 0 vdd vdd ctrl1 sky130_fd_sc_hd__buf_2

* WORD-LINE DRIVERS
xdec a0 a1 a2 a3 wlen idle both1 idle
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vddp 0 decoder

* COLUMN
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ idle ctrl1 preb idle idle wen d so sob vdd vddp 0 column

* IO LATCH INPUTS
xloadso so 0 0 vddp vddp so_load sky130_fd_sc_hd__inv_1
xloadsob sob 0 0 vddp vddp sob_load sky130_fd_sc_hd__inv_1

* CELL DATA
* Each write flips its cells. The other cell of rows 0 and 3 holds the opposite of what they get,
* and pairs 4 to 7 hold equal data in both rows, since their ties are on.
.ic v(xcol.xp0_q0)=0 v(xcol.xp0_qb0)={vdd} v(xcol.xp0_q1)=0 v(xcol.xp0_qb1)={vdd}
.ic v(xcol.xp1_q0)={vdd} v(xcol.xp1_qb0)=0 v(xcol.xp1_q1)={vdd} v(xcol.xp1_qb1)=0
.ic v(xcol.xp2_q0)={vdd} v(xcol.xp2_qb0)=0 v(xcol.xp2_q1)=0 v(xcol.xp2_qb1)={vdd}
.ic v(xcol.xp3_q0)=0 v(xcol.xp3_qb0)={vdd} v(xcol.xp3_q1)={vdd} v(xcol.xp3_qb1)=0
.ic v(xcol.xp4_q0)=0 v(xcol.xp4_qb0)={vdd} v(xcol.xp4_q1)=0 v(xcol.xp4_qb1)={vdd}
.ic v(xcol.xp5_q0)={vdd} v(xcol.xp5_qb0)=0 v(xcol.xp5_q1)={vdd} v(xcol.xp5_qb1)=0
.ic v(xcol.xp6_q0)={vdd} v(xcol.xp6_qb0)=0 v(xcol.xp6_q1)={vdd} v(xcol.xp6_qb1)=0
.ic v(xcol.xp7_q0)=0 v(xcol.xp7_qb0)={vdd} v(xcol.xp7_q1)=0 v(xcol.xp7_qb1)={vdd}

.save v(vdd) v(wl0) v(wl3) v(wl8) v(wl9) v(wl12) v(wl13) v(xcol.xp0_q0) v(xcol.xp0_qb0) v(xcol.xp0_q1) v(xcol.xp0_qb1) v(xcol.xp1_q0) v(xcol.xp1_qb0) v(xcol.xp1_q1) v(xcol.xp1_qb1) v(xcol.xp2_q0) v(xcol.xp2_qb0) v(xcol.xp2_q1) v(xcol.xp2_qb1) v(xcol.xp3_q0) v(xcol.xp3_qb0) v(xcol.xp3_q1) v(xcol.xp3_qb1) v(xcol.xp4_q0) v(xcol.xp4_qb0) v(xcol.xp4_q1) v(xcol.xp4_qb1) v(xcol.xp5_q0) v(xcol.xp5_qb0) v(xcol.xp5_q1) v(xcol.xp5_qb1) v(xcol.xp6_q0) v(xcol.xp6_qb0) v(xcol.xp6_q1) v(xcol.xp6_qb1) v(xcol.xp7_q0) v(xcol.xp7_qb0) v(xcol.xp7_q1) v(xcol.xp7_qb1)

* STEP
* The step is capped at 100 ps, with trtol=1 so that the error check sets it on the edges. Against
* a 10 ps cap at sf_cold (sample 1) no cell changed its final state, the shortest word-line pulse
* moved from 3.8947 to 3.8920 ns, and the run took 11 s instead of 22 s.
.option trtol=1

.control
set num_threads=1
tran 10p 40n 0 100p
let supply = v(vdd)[0]
let half = supply / 2
echo "rec vdd $&supply"

* WORD-LINE PULSES
foreach row 0 3 8 9 12 13
  let t_rise = 1e99
  let t_fall = 1e99
  meas tran t_rise when v(wl{$row})=$&half rise=1
  meas tran t_fall when v(wl{$row})=$&half fall=1
  echo "rec wl{$row}_rise $&t_rise"
  echo "rec wl{$row}_fall $&t_fall"
end

* CELL DATA BEFORE AND AFTER
* Each probe is written out by name: signoff maps a schematic name to the extracted column's
* only where the name appears whole in the deck.
let p0c0 = v(xcol.xp0_q0) - v(xcol.xp0_qb0)
let p0c1 = v(xcol.xp0_q1) - v(xcol.xp0_qb1)
let p1c0 = v(xcol.xp1_q0) - v(xcol.xp1_qb0)
let p1c1 = v(xcol.xp1_q1) - v(xcol.xp1_qb1)
let p2c0 = v(xcol.xp2_q0) - v(xcol.xp2_qb0)
let p2c1 = v(xcol.xp2_q1) - v(xcol.xp2_qb1)
let p3c0 = v(xcol.xp3_q0) - v(xcol.xp3_qb0)
let p3c1 = v(xcol.xp3_q1) - v(xcol.xp3_qb1)
let p4c0 = v(xcol.xp4_q0) - v(xcol.xp4_qb0)
let p4c1 = v(xcol.xp4_q1) - v(xcol.xp4_qb1)
let p5c0 = v(xcol.xp5_q0) - v(xcol.xp5_qb0)
let p5c1 = v(xcol.xp5_q1) - v(xcol.xp5_qb1)
let p6c0 = v(xcol.xp6_q0) - v(xcol.xp6_qb0)
let p6c1 = v(xcol.xp6_q1) - v(xcol.xp6_qb1)
let p7c0 = v(xcol.xp7_q0) - v(xcol.xp7_qb0)
let p7c1 = v(xcol.xp7_q1) - v(xcol.xp7_qb1)
let last = length(time) - 1
foreach cell p0c0 p0c1 p1c0 p1c1 p2c0 p2c1 p3c0 p3c1 p4c0 p4c1 p5c0 p5c1 p6c0 p6c1 p7c0 p7c1
  let held = $cell
  let before = held[0]
  let after = held[last]
  echo "rec start_$cell $&before"
  echo "rec end_$cell $&after"
end
.endc
.end
