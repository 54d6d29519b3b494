dependable-mode read disturb of one column
* Pairs 0 to 3 hold equal data in both rows, because the ties of CTRL0 join them in the
* dependable read. Pair 0 stores the 0 that both reads disturb.

* SUPPLIES
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}

* SOURCES
vpre pre_in 0 pwl(0 0 1n 0 1.1n {vdd} 11.4n {vdd} 11.5n 0 14n 0 14.1n {vdd} 24.4n {vdd} 24.5n 0)
vwl wl_in 0 pwl(0 0 1.2n 0 1.3n {vdd} 11.2n {vdd} 11.3n 0 14.2n 0 14.3n {vdd} 24.2n {vdd} 24.3n 0)
vtie tie_in 0 pwl(0 0 12n 0 12.1n {vdd})

* DRIVERS
xidle 0 0 0 vdd vdd idle sky130_fd_sc_hd__buf_2
xpre pre_in 0 0 vddp vddp preb sky130_fd_sc_hd__buf_2
xwlen wl_in 0 0 vddp vddp wlen sky130_fd_sc_hd__buf_2
xtie tie_in 0 0 vdd vdd ctrl0 sky130_fd_sc_hd__buf_2

* WORD-LINE DRIVERS
* Address 0 with BOTH0 low raises WL0 alone.
xdec idle idle idle idle wlen idle idle idle
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vddp 0 decoder

* COLUMN
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ ctrl0 idle preb idle idle idle idle so sob vdd vddp 0 column

* IO LATCH INPUTS
xloadso so 0 0 vddp vddp so_load sky130_fd_sc_hd__inv_1
xloadsob sob 0 0 vddp vddp sob_load sky130_fd_sc_hd__inv_1

* CELL DATA
.ic v(xcol.xp0_q0)=0 v(xcol.xp0_qb0)={vdd} v(xcol.xp0_q1)=0 v(xcol.xp0_qb1)={vdd}
.ic v(xcol.xp1_q0)={vdd} v(xcol.xp1_qb0)=0 v(xcol.xp1_q1)={vdd} v(xcol.xp1_qb1)=0
.ic v(xcol.xp2_q0)=0 v(xcol.xp2_qb0)={vdd} v(xcol.xp2_q1)=0 v(xcol.xp2_qb1)={vdd}
.ic v(xcol.xp3_q0)={vdd} v(xcol.xp3_qb0)=0 v(xcol.xp3_q1)={vdd} v(xcol.xp3_qb1)=0
.ic v(xcol.xp4_q0)={vdd} v(xcol.xp4_qb0)=0 v(xcol.xp4_q1)=0 v(xcol.xp4_qb1)={vdd}
.ic v(xcol.xp5_q0)=0 v(xcol.xp5_qb0)={vdd} v(xcol.xp5_q1)={vdd} v(xcol.xp5_qb1)=0
.ic v(xcol.xp6_q0)={vdd} v(xcol.xp6_qb0)=0 v(xcol.xp6_q1)=0 v(xcol.xp6_qb1)={vdd}
.ic v(xcol.xp7_q0)=0 v(xcol.xp7_qb0)={vdd} v(xcol.xp7_q1)={vdd} v(xcol.xp7_qb1)=0

.save v(vdd) v(xcol.xp0_q0) v(xcol.xp0_qb0) v(xcol.xp0_q1) v(xcol.xp0_qb1) v(xcol.xp1_q0) v(xcol.xp1_qb0) v(xcol.xp1_q1) v(xcol.xp1_qb1) v(xcol.xp2_q0) v(xcol.xp2_qb0) v(xcol.xp2_q1) v(xcol.xp2_qb1) v(xcol.xp3_q0) v(xcol.xp3_qb0) v(xcol.xp3_q1) v(xcol.xp3_qb1) v(xcol.xp4_q0) v(xcol.xp4_qb0) v(xcol.xp4_q1) v(xcol.xp4_qb1) v(xcol.xp5_q0) v(xcol.xp5_qb0) v(xcol.xp5_q1) v(xcol.xp5_qb1) v(xcol.xp6_q0) v(xcol.xp6_qb0) v(xcol.xp6_q1) v(xcol.xp6_qb1) v(xcol.xp7_q0) v(xcol.xp7_qb0) v(xcol.xp7_q1) v(xcol.xp7_qb1)

* STEP
* The step is capped at 50 ps, with trtol=1 so that the error check sets it on the edges. Against
* a 5 ps cap at tt, 125 C, 1.62 V, sample 1 moved from 0.59487 to 0.59477 (each peak by 0.03 mV at
* most) and the worst of 40 from 0.630076 to 0.630081, and a run took 5 s instead of 16 s.
.option trtol=1

.control
set num_threads=1
tran 5p 26n 0 50p
let supply = v(vdd)[0]
echo "rec vdd $&supply"

* PEAK RISE
let normal_base = 1e99
let normal_peak = 1e99
let dependable_base = 1e99
let dependable_peak = 1e99
meas tran normal_base find v(xcol.xp0_q0) at=1.1n
meas tran normal_peak max v(xcol.xp0_q0) from=1.1n to=11.5n
meas tran dependable_base find v(xcol.xp0_q0) at=14.1n
meas tran dependable_peak max v(xcol.xp0_q0) from=14.1n to=24.5n
echo "rec normal_base $&normal_base"
echo "rec normal_peak $&normal_peak"
echo "rec dependable_base $&dependable_base"
echo "rec dependable_peak $&dependable_peak"

* CELL DATA BEFORE AND AFTER
let last = length(time) - 1
foreach p 0 1 2 3 4 5 6 7
  foreach c 0 1
    let held = v(xcol.xp{$p}_q{$c}) - v(xcol.xp{$p}_qb{$c})
    let before = held[0]
    let after = held[last]
    echo "rec start_p{$p}c{$c} $&before"
    echo "rec end_p{$p}c{$c} $&after"
  end
end
.endc
.end
