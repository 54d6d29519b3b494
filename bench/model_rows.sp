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
* CLK rises at 2 ns + 10 ns * k. PD comes from a host flip-flop set at the start, so it falls after
* edge 0 and the header wakes the periphery. Edge 1 is idle, edges 2 to 9 read row 0 at codes 0 to 7,
* and TRIM changes halfway between edges.
vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vpd pd_source 0 0
vpdset pdset_source 0 pwl 0 0 1n 0 1.1n {vdd}
vce ce_source 0 pwl 0 0 15n 0 15.1n {vdd}
vtrim0 trim0_source 0 pwl 0 0 27n 0 27.1n {vdd} 37n {vdd} 37.1n 0 47n 0 47.1n {vdd} 57n {vdd} 57.1n 0
+ 67n 0 67.1n {vdd} 77n {vdd} 77.1n 0 87n 0 87.1n {vdd}
vtrim1 trim1_source 0 pwl 0 0 37n 0 37.1n {vdd} 57n {vdd} 57.1n 0 77n 0 77.1n {vdd}
vtrim2 trim2_source 0 pwl 0 0 57n 0 57.1n {vdd}
vlow low_source 0 0

* INPUT BUFFERS
xclk clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
xpdset pdset_source 0 0 vdd vdd pdset sky130_fd_sc_hd__buf_2
xpd clk pd_source pdset 0 0 vdd vdd pd sky130_fd_sc_hd__dfstp_1
xce ce_source 0 0 vdd vdd ce sky130_fd_sc_hd__buf_2
xtrim0 trim0_source 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xtrim1 trim1_source 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xtrim2 trim2_source 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xidle low_source 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

* HEADER
xheader pd clk rstb clamp vdd vddp 0 header
.ic v(vddp)=0 v(xheader.fs)=0 v(xheader.fm)={vdd} v(xheader.on)=0 v(xheader.x)=0

* CONTROL, CHAIN AND DECODER
xcontrol clk ce low low low low low
+ low low low low low low low low low low low low low low low low
+ low trim0 trim1 trim2 pd rstb wloff saep
+ aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ trimq0 trimq1 trimq2 weq preb wlen wen sae mrs start vddp 0 control
xchain start trimq0 trimq1 trimq2 wloff saep vddp 0 delay_chain
xdecoder aq0 aq1 aq2 aq3 wlen low low clamp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vddp 0 decoder

* ARRAY LOAD
xloads wl0 wl1 sae preb vddp 0 column_loads

.control
set num_threads=1
save v(clk) v(sae) v(xloads.wl0_col15)
tran 0.2n 100n

let supply = @vvdd[dc]
let half = supply / 2

* ONE READ PER CODE
* CLK at the macro's pin, the far word line's 50% crossings and SAE's rise after edge code + 2
foreach code 0 1 2 3 4 5 6 7
  let t_from = 21n + $code * 10n
  let t_stop = t_from + 9n
  let t_clk = 1e99
  meas tran t_clk when v(clk)=$&half rise=1 from=$&t_from to=$&t_stop
  echo rec clk_c{$code} $&t_clk
  let t_sae = 1e99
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
