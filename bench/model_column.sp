ardpairsram model: the column's bitline slopes, latch resolve, output delay and margin-read trip
* Run by bench/model.py, which puts ahead of it the corner's header, the cells, the kit's buffers and
* column_loads, the sixteen columns' load on WL0, WL1, SAE and PREB taken from the extracted column.
* Each mode reads four times: row 12 (pair 6, holding 0) and row 14 (pair 7, holding 1) with a short
* word-line pulse, then both with a long one. The two widths give the split's slope and its onset,
* and the two splits the latch's resolve law. Q toggles at every read.
.param mode=0 wshort=0.15n wlong=0.35n edge=100p lead=0.3n
.param paired={mode > 0 ? 1 : 0} both={mode = 1 ? 1 : 0}
.param t0=1.2n t1=5.2n t2=9.2n t3=13.2n

* SUPPLIES
* The periphery runs on VDDP behind the header, as in the macro. The header starts awake, with
* PD and CLK low, so no wake-up is simulated.
vdd vdd 0 {vdd}
vpd pd 0 0
vclk clk 0 0
xheader pd clk rstb clamp vdd vddp 0 header
.ic v(vddp)={vdd} v(xheader.fs)={vdd} v(xheader.fm)=0 v(xheader.on)={vdd} v(xheader.off)=0
.ic v(xheader.x)={vdd}

* SOURCES
* PREB releases 0.2 ns before each word line and precharges for 1.5 ns after each SAE.
vpre pre_in 0 pwl(0 0 1n 0 1.1n {vdd}
+ {t0+wshort+lead+0.6n} {vdd} {t0+wshort+lead+0.7n} 0 {t1-0.3n} 0 {t1-0.2n} {vdd}
+ {t1+wshort+lead+0.6n} {vdd} {t1+wshort+lead+0.7n} 0 {t2-0.3n} 0 {t2-0.2n} {vdd}
+ {t2+wlong+lead+0.6n} {vdd} {t2+wlong+lead+0.7n} 0 {t3-0.3n} 0 {t3-0.2n} {vdd})
vsae sae_in 0 pwl(0 0
+ {t0+wshort+lead} 0 {t0+wshort+lead+edge} {vdd} {t0+wshort+lead+0.6n} {vdd} {t0+wshort+lead+0.6n+edge} 0
+ {t1+wshort+lead} 0 {t1+wshort+lead+edge} {vdd} {t1+wshort+lead+0.6n} {vdd} {t1+wshort+lead+0.6n+edge} 0
+ {t2+wlong+lead} 0 {t2+wlong+lead+edge} {vdd} {t2+wlong+lead+0.6n} {vdd} {t2+wlong+lead+0.6n+edge} 0
+ {t3+wlong+lead} 0 {t3+wlong+lead+edge} {vdd})
vzero zero_in 0 pwl(0 0 {t0} 0 {t0+edge} {vdd} {t0+wshort} {vdd} {t0+wshort+edge} 0
+ {t2} 0 {t2+edge} {vdd} {t2+wlong} {vdd} {t2+wlong+edge} 0)
vone one_in 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t1+wshort} {vdd} {t1+wshort+edge} 0
+ {t3} 0 {t3+edge} {vdd} {t3+wlong} {vdd} {t3+wlong+edge} 0)
vzero_both zero_both 0 pwl(0 0 {t0} 0 {t0+edge} {vdd*both} {t0+wshort} {vdd*both} {t0+wshort+edge} 0
+ {t2} 0 {t2+edge} {vdd*both} {t2+wlong} {vdd*both} {t2+wlong+edge} 0)
vone_both one_both 0 pwl(0 0 {t1} 0 {t1+edge} {vdd*both} {t1+wshort} {vdd*both} {t1+wshort+edge} 0
+ {t3} 0 {t3+edge} {vdd*both} {t3+wlong} {vdd*both} {t3+wlong+edge} 0)
vtie tie_in 0 {vdd*paired}
vmrs mrs_in 0 pwl(0 0 1.9n 0 2n 0)

* DRIVERS
* The second row of each pair is driven from the first only in high-speed mode.
xidle 0 0 0 vdd vdd idle sky130_fd_sc_hd__buf_2
xpre pre_in 0 0 vddp vddp preb sky130_fd_sc_hd__buf_2
xmrs mrs_in 0 0 vddp vddp mrs sky130_fd_sc_hd__buf_2
xtie tie_in 0 0 vdd vdd ctrl sky130_fd_sc_hd__buf_2
xzero zero_in 0 0 vddp vddp wl12 sky130_fd_sc_hd__buf_4
xone one_in 0 0 vddp vddp wl14 sky130_fd_sc_hd__buf_4
xzero_both zero_both 0 0 vddp vddp wl13 sky130_fd_sc_hd__buf_4
xone_both one_both 0 0 vddp vddp wl15 sky130_fd_sc_hd__buf_4

* SENSE ENABLE
* The control's own SAE stages drive this column, the other fifteen columns' SAE load and the
* control's done stage, as in the macro.
xsae sae_in 0 0 vddp vddp sae_a sky130_fd_sc_hd__buf_2
xsa0 sae_a vddp saeb vddp 0 ctl_nand2
xsa1 saeb sae1 vddp 0 ctl_inv1
xsa2 sae1 sae2 vddp 0 ctl_inv4
xsa3 sae2 sae vddp 0 ctl_inv16
xdr0 sae done vddp 0 ctl_inv1
xsae1 sae vddp 0 load_sae
xsae2 sae vddp 0 load_sae
xsae3 sae vddp 0 load_sae
xsae4 sae vddp 0 load_sae
xsae5 sae vddp 0 load_sae
xsae6 sae vddp 0 load_sae
xsae7 sae vddp 0 load_sae
xsae8 sae vddp 0 load_sae
xsae9 sae vddp 0 load_sae
xsae10 sae vddp 0 load_sae
xsae11 sae vddp 0 load_sae
xsae12 sae vddp 0 load_sae
xsae13 sae vddp 0 load_sae
xsae14 sae vddp 0 load_sae
xsae15 sae vddp 0 load_sae

* COLUMN
xcol idle idle idle idle idle idle idle idle idle idle idle idle wl12 wl13 wl14 wl15
+ idle ctrl preb sae mrs idle idle so sob vdd vddp 0 column

* OUTPUT BIT
xbit so sob q vddp 0 io_bit
cq q 0 20f

* CELL DATA
* Pair 6 holds 0 and pair 7 holds 1 in both rows, so the ties join cells that agree.
.ic v(xcol.xp6_q0)=0 v(xcol.xp6_qb0)={vdd} v(xcol.xp6_q1)=0 v(xcol.xp6_qb1)={vdd}
.ic v(xcol.xp7_q0)={vdd} v(xcol.xp7_qb0)=0 v(xcol.xp7_q1)={vdd} v(xcol.xp7_qb1)=0
.ic v(xcol.xp4_q0)=0 v(xcol.xp4_qb0)={vdd} v(xcol.xp4_q1)=0 v(xcol.xp4_qb1)={vdd}
.ic v(xcol.xp5_q0)={vdd} v(xcol.xp5_qb0)=0 v(xcol.xp5_q1)={vdd} v(xcol.xp5_qb1)=0
.ic v(xcol.xp0_q0)=0 v(xcol.xp0_qb0)={vdd} v(xcol.xp0_q1)={vdd} v(xcol.xp0_qb1)=0
.ic v(xcol.xp1_q0)=0 v(xcol.xp1_qb0)={vdd} v(xcol.xp1_q1)={vdd} v(xcol.xp1_qb1)=0
.ic v(xcol.xp2_q0)=0 v(xcol.xp2_qb0)={vdd} v(xcol.xp2_q1)={vdd} v(xcol.xp2_qb1)=0
.ic v(xcol.xp3_q0)=0 v(xcol.xp3_qb0)={vdd} v(xcol.xp3_q1)={vdd} v(xcol.xp3_qb1)=0

.save v(vdd) v(vddp) v(so) v(sob) v(sae) v(q) v(wl12) v(wl14) v(xcol.bl) v(xcol.blb)

.control
set num_threads=1

* MODES
* 0 normal, 1 high-speed, 2 dependable
foreach m 0 1 2
  alterparam mode = $m
  reset
  tran 2p 17.5n 0 10p
  let half = v(vdd)[0] / 2
  let split = v(xcol.bl) - v(xcol.blb)
  let v_low = 1e99
  meas tran v_low min v(vddp) from=1n to=17.3n
  let supply = v_low / v(vdd)[0]
  echo "rec m{$m}_vddp $&supply"
  let k = 0
  foreach start 1.2n 5.2n 9.2n 13.2n
    if k % 2 = 0
      let wl = v(wl12)
      let sign = -1
    else
      let wl = v(wl14)
      let sign = 1
    end
    let t_stop = $start + 3.9n
    let t_rise = 1e99
    let t_fall = 1e99
    let t_sae = 1e99
    let v_split = 1e99
    let t_so = 1e99
    let t_sob = 1e99
    let t_q = 1e99
    meas tran t_rise when wl=$&half rise=1 from=$start to=$&t_stop
    meas tran t_fall when wl=$&half fall=1 from=$start to=$&t_stop
    meas tran t_sae when v(sae)=$&half rise=1 from=$start to=$&t_stop
    meas tran v_split find split at=$&t_sae
    meas tran t_so when v(so)=$&half fall=1 from=$&t_sae to=$&t_stop
    meas tran t_sob when v(sob)=$&half fall=1 from=$&t_sae to=$&t_stop
    let t_latch = t_so
    if t_sob < t_so
      let t_latch = t_sob
    end
    meas tran t_q when v(q)=$&half cross=1 from=$&t_latch to=$&t_stop
    let width = t_fall - t_rise
    let signed_split = v_split * sign
    let resolve = t_latch - t_sae
    let output = t_q - t_latch
    echo "rec m{$m}_r{$&k}_width $&width"
    echo "rec m{$m}_r{$&k}_split $&signed_split"
    echo "rec m{$m}_r{$&k}_resolve $&resolve"
    if k > 0
      echo "rec m{$m}_r{$&k}_output $&output"
    end
    let k = k + 1
  end
end
.endc

.end
