ardpairsram model: clock to word line, the word-line width of each code and SAE, far column
* Run by bench/model.py, which puts ahead of it the corner's header, the cells, the kit's buffers and
* column_loads, the sixteen columns' load on WL0, WL1, SAE and PREB taken from the extracted column.

* Device bypass, reltol 2e-3 and trtol=1 as in the chain bench.
.option klu reltol=2e-3 bypass=1 trtol=1

* SUPPLIES
* The periphery runs on VDDP behind the header, as in the macro: its drop during an access slows
* the chain and the decoder alike.
vvdd vdd 0 {vdd}

* STIMULUS
* CLK rises at 2 ns + 20 ns * k, the macro's cycle, and edges 0 to 7 read row 0 at codes 0 to 7.
* TRIM changes halfway between edges.
vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
vpd pd_source 0 0
vce ce_source 0 pwl 0 0 0.5n 0 0.6n {vdd}
vtrim0 trim0_source 0 pwl 0 0 12n 0 12.1n {vdd} 32n {vdd} 32.1n 0 52n 0 52.1n {vdd} 72n {vdd} 72.1n 0
+ 92n 0 92.1n {vdd} 112n {vdd} 112.1n 0 132n 0 132.1n {vdd}
vtrim1 trim1_source 0 pwl 0 0 32n 0 32.1n {vdd} 72n {vdd} 72.1n 0 112n 0 112.1n {vdd}
vtrim2 trim2_source 0 pwl 0 0 72n 0 72.1n {vdd}
vlow low_source 0 0

* INPUT BUFFERS
xclk clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
xpd pd_source 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xce ce_source 0 0 vdd vdd ce sky130_fd_sc_hd__buf_2
xtrim0 trim0_source 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xtrim1 trim1_source 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xtrim2 trim2_source 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xidle low_source 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

* HEADER
* The operating point starts with the header on and VDDP up, as after a wake, and the header's and
* the control's latches held (flip-flop slaves at Q = 0).
xheader pd clk rstb clamp vdd vddp 0 header
.ic v(vddp)={vdd} v(xheader.fs)={vdd} v(xheader.fm)=0 v(xheader.on)={vdd} v(xheader.off)=0
.ic v(xheader.x)={vdd}
.ic v(xcontrol.xa0f.s)={vdd} v(xcontrol.xa1f.s)={vdd} v(xcontrol.xa2f.s)={vdd} v(xcontrol.xa3f.s)={vdd}
.ic v(xcontrol.xd0f.s)={vdd} v(xcontrol.xd1f.s)={vdd} v(xcontrol.xd2f.s)={vdd} v(xcontrol.xd3f.s)={vdd}
.ic v(xcontrol.xd4f.s)={vdd} v(xcontrol.xd5f.s)={vdd} v(xcontrol.xd6f.s)={vdd} v(xcontrol.xd7f.s)={vdd}
.ic v(xcontrol.xd8f.s)={vdd} v(xcontrol.xd9f.s)={vdd} v(xcontrol.xd10f.s)={vdd} v(xcontrol.xd11f.s)={vdd}
.ic v(xcontrol.xd12f.s)={vdd} v(xcontrol.xd13f.s)={vdd} v(xcontrol.xd14f.s)={vdd} v(xcontrol.xd15f.s)={vdd}
.ic v(xcontrol.xwef.s)={vdd} v(xcontrol.xmrf.s)={vdd} v(xcontrol.xt0f.s)={vdd} v(xcontrol.xt1f.s)={vdd}
.ic v(xcontrol.xt2f.s)={vdd} v(xcontrol.xact.s)={vdd}

* CONTROL, CHAIN AND DECODER
xcontrol clk ce low low low low low
+ low low low low low low low low low low low low low low low low
+ low trim0 trim1 trim2 pd rstb wloff saep
+ aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ trimq0 trimq1 trimq2 weq preb wlen wen sae mrs start vddp 0 control
xchain start weq trimq0 trimq1 trimq2 wloff saep vddp 0 delay_chain
xdecoder aq0 aq1 aq2 aq3 wlen low low clamp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vddp 0 decoder

* ARRAY LOAD
xloads wl0 wl1 sae preb vddp 0 column_loads

.control
set num_threads=1
save v(clk) v(sae) v(xloads.wl0_col15)
tran 0.2n 160n

let supply = @vvdd[dc]
let half = supply / 2

* ONE READ PER CODE
* CLK at the macro's pin, the far word line's 50% crossings and SAE's rise after edge code, in a
* window that reaches the next edge, so that a late SAE is still seen
foreach code 0 1 2 3 4 5 6 7
  let t_from = 1n + $code * 20n
  let t_stop = t_from + 19n
  let t_clk = 1e99
  meas tran t_clk when v(clk)=$&half rise=1 from=$&t_from to=$&t_stop
  echo rec clk_c{$code} $&t_clk
  let t_sae = -1
  meas tran t_sae when v(sae)=$&half rise=1 from=$&t_from to=$&t_stop
  echo rec sae_c{$code} $&t_sae
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(xloads.wl0_col15)=$&half rise=1 from=$&t_from to=$&t_stop
  meas tran t_fall when v(xloads.wl0_col15)=$&half fall=1 from=$&t_from to=$&t_stop
  echo rec rise_c{$code} $&t_rise
  echo rec fall_c{$code} $&t_fall
end
.endc

.end
