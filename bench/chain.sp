ardpairsram chain: frozen bitline split at each trim code, far column

* Device bypass and reltol 2e-3 as in the other macro-level decks, with trtol=1: in runs of an
* earlier chain at tt, reltol 2e-3 with the default trtol put WLOFF at code 0 68 ps late against
* reltol 1e-4, and trtol=1 brought it within 3 ps. Direct Newton fails on the operating point
* here, so it starts with gmin stepping (noopiter).
.option klu reltol=2e-3 bypass=1 trtol=1 noopiter
.include spice/array.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}

* STIMULUS
* CLK rises at 2 ns + 10 ns * k. Edge 0 is idle and sets the flip-flops, edges 1 to 8 read row 0
* at codes 0 to 7. TRIM changes halfway between edges.
vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vce ce_source 0 pwl 0 0 5n 0 5.1n {vdd}
vreset reset_source 0 pwl 0 0 1n 0 1.1n {vdd}
vtrim0 trim0_source 0 pwl 0 0 17n 0 17.1n {vdd} 27n {vdd} 27.1n 0 37n 0 37.1n {vdd} 47n {vdd} 47.1n 0
+ 57n 0 57.1n {vdd} 67n {vdd} 67.1n 0 77n 0 77.1n {vdd}
vtrim1 trim1_source 0 pwl 0 0 27n 0 27.1n {vdd} 47n {vdd} 47.1n 0 67n 0 67.1n {vdd}
vtrim2 trim2_source 0 pwl 0 0 47n 0 47.1n {vdd}
vlow low_source 0 0

* INPUT BUFFERS
xclk clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
xce ce_source 0 0 vdd vdd ce sky130_fd_sc_hd__buf_2
xreset reset_source 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2
xtrim0 trim0_source 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xtrim1 trim1_source 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xtrim2 trim2_source 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xclamp low_source 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_2
xidle low_source 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

* CONTROL, CHAIN, DECODER AND ARRAY
xcontrol clk ce low low low low low
+ low low low low low low low low low low low low low low low low
+ low trim0 trim1 trim2 low rstb wloff saep
+ aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ trimq0 trimq1 trimq2 weq preb wlen wen sae mrs start vddp 0 control
xchain start weq trimq0 trimq1 trimq2 wloff saep vddp 0 delay_chain
xdecoder aq0 aq1 aq2 aq3 wlen low low clamp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vddp 0 decoder
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ low low preb sae mrs wen
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ so0 so1 so2 so3 so4 so5 so6 so7 so8 so9 so10 so11 so12 so13 so14 so15
+ sob0 sob1 sob2 sob3 sob4 sob5 sob6 sob7 sob8 sob9 sob10 sob11 sob12 sob13 sob14 sob15
+ vdd vddp 0 array
xio so0 so1 so2 so3 so4 so5 so6 so7 so8 so9 so10 so11 so12 so13 so14 so15
+ sob0 sob1 sob2 sob3 sob4 sob5 sob6 sob7 sob8 sob9 sob10 sob11 sob12 sob13 sob14 sob15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddp 0 io

* PIN LOADS
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f
cq8 q8 0 20f
cq9 q9 0 20f
cq10 q10 0 20f
cq11 q11 0 20f
cq12 q12 0 20f
cq13 q13 0 20f
cq14 q14 0 20f
cq15 q15 0 20f

* CELL DATA
* Row 0 and pair 4 hold 0 (BL falls), every other cell holds 1.
.include bench/state_bitline.spice

* CONTROL STATE
* The control's flip-flops start cleared. Left free, they settle near mid-rail at sf_cold, PREB
* and WLEN with them, and the code-0 read at edge 1 inherits what is left of that.
.ic v(aq0)=0 v(aq1)=0 v(aq2)=0 v(aq3)=0 v(trimq0)=0 v(trimq1)=0 v(trimq2)=0 v(weq)=0 v(xcontrol.mrq)=0

.control
set num_threads=1
save v(clk) v(sae) v(xarray.wl0_col15) v(xarray.xc15.bl) v(xarray.xc15.blb)
tran 0.2n 90n

let supply = @vvdd[dc]
let half = supply / 2
let split = v(xarray.xc15.blb) - v(xarray.xc15.bl)

* ONE READ PER CODE
* SAE's rise after edge code + 1, and the far column there
foreach code 0 1 2 3 4 5 6 7
  let t_edge = 12n + $code * 10n
  let t_stop = t_edge + 9n
  let t_sae = 1e99
  meas tran t_sae when v(sae)=$&half rise=1 from=$&t_edge to=$&t_stop
  let v_split = 1e99
  meas tran v_split find split at=$&t_sae
  let v_word = 1e99
  meas tran v_word find v(xarray.wl0_col15) at=$&t_sae
  let split_mv = v_split * 1e3
  echo rec split_c{$code}_mv $&split_mv
  let word_mv = v_word * 1e3
  echo rec wl_c{$code}_mv $&word_mv
end
.endc

.end
