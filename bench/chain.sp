ardpairsram chain: frozen bitline split at each trim code, far column

.include spice/array.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}

* STIMULUS
* One normal read of row 0 per code. The trim sources are set by the loop below.
vstart start_source 0 pwl 0 0 0.3n 0 0.4n {vdd}
vpreb preb_source 0 pwl 0 0 0.1n 0 0.2n {vdd}
vtrim0 trim0_source 0 0
vtrim1 trim1_source 0 0
vtrim2 trim2_source 0 0
vlow low_source 0 0

* INPUT BUFFERS
xstart start_source 0 0 vdd vdd start sky130_fd_sc_hd__buf_4
xpreb preb_source 0 0 vdd vdd preb sky130_fd_sc_hd__buf_8
xtrim0 trim0_source 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xtrim1 trim1_source 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xtrim2 trim2_source 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xclamp low_source 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_2
xidle low_source 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

* CONTROL GATES
* WLEN = START and not WLOFF; SAE = SAEP buffered to the 16 sense amplifiers
xwlen wloff start 0 0 vdd vdd wlen sky130_fd_sc_hd__and2b_2
xsae saep 0 0 vdd vdd sae sky130_fd_sc_hd__buf_8

* CHAIN, DECODER AND ARRAY
xchain start trim0 trim1 trim2 wloff saep vddp 0 delay_chain
xdecoder low low low low wlen low low clamp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vddp 0 decoder
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ low low preb sae low low
+ low low low low low low low low low low low low low low low low
+ so0 so1 so2 so3 so4 so5 so6 so7 so8 so9 so10 so11 so12 so13 so14 so15
+ sob0 sob1 sob2 sob3 sob4 sob5 sob6 sob7 sob8 sob9 sob10 sob11 sob12 sob13 sob14 sob15
+ vdd vddp 0 array

* OUTPUT LATCH INPUTS
xload_so0 so0 0 0 vdd vdd load_so0 sky130_fd_sc_hd__inv_1
xload_sob0 sob0 0 0 vdd vdd load_sob0 sky130_fd_sc_hd__inv_1
xload_so1 so1 0 0 vdd vdd load_so1 sky130_fd_sc_hd__inv_1
xload_sob1 sob1 0 0 vdd vdd load_sob1 sky130_fd_sc_hd__inv_1
xload_so2 so2 0 0 vdd vdd load_so2 sky130_fd_sc_hd__inv_1
xload_sob2 sob2 0 0 vdd vdd load_sob2 sky130_fd_sc_hd__inv_1
xload_so3 so3 0 0 vdd vdd load_so3 sky130_fd_sc_hd__inv_1
xload_sob3 sob3 0 0 vdd vdd load_sob3 sky130_fd_sc_hd__inv_1
xload_so4 so4 0 0 vdd vdd load_so4 sky130_fd_sc_hd__inv_1
xload_sob4 sob4 0 0 vdd vdd load_sob4 sky130_fd_sc_hd__inv_1
xload_so5 so5 0 0 vdd vdd load_so5 sky130_fd_sc_hd__inv_1
xload_sob5 sob5 0 0 vdd vdd load_sob5 sky130_fd_sc_hd__inv_1
xload_so6 so6 0 0 vdd vdd load_so6 sky130_fd_sc_hd__inv_1
xload_sob6 sob6 0 0 vdd vdd load_sob6 sky130_fd_sc_hd__inv_1
xload_so7 so7 0 0 vdd vdd load_so7 sky130_fd_sc_hd__inv_1
xload_sob7 sob7 0 0 vdd vdd load_sob7 sky130_fd_sc_hd__inv_1
xload_so8 so8 0 0 vdd vdd load_so8 sky130_fd_sc_hd__inv_1
xload_sob8 sob8 0 0 vdd vdd load_sob8 sky130_fd_sc_hd__inv_1
xload_so9 so9 0 0 vdd vdd load_so9 sky130_fd_sc_hd__inv_1
xload_sob9 sob9 0 0 vdd vdd load_sob9 sky130_fd_sc_hd__inv_1
xload_so10 so10 0 0 vdd vdd load_so10 sky130_fd_sc_hd__inv_1
xload_sob10 sob10 0 0 vdd vdd load_sob10 sky130_fd_sc_hd__inv_1
xload_so11 so11 0 0 vdd vdd load_so11 sky130_fd_sc_hd__inv_1
xload_sob11 sob11 0 0 vdd vdd load_sob11 sky130_fd_sc_hd__inv_1
xload_so12 so12 0 0 vdd vdd load_so12 sky130_fd_sc_hd__inv_1
xload_sob12 sob12 0 0 vdd vdd load_sob12 sky130_fd_sc_hd__inv_1
xload_so13 so13 0 0 vdd vdd load_so13 sky130_fd_sc_hd__inv_1
xload_sob13 sob13 0 0 vdd vdd load_sob13 sky130_fd_sc_hd__inv_1
xload_so14 so14 0 0 vdd vdd load_so14 sky130_fd_sc_hd__inv_1
xload_sob14 sob14 0 0 vdd vdd load_sob14 sky130_fd_sc_hd__inv_1
xload_so15 so15 0 0 vdd vdd load_so15 sky130_fd_sc_hd__inv_1
xload_sob15 sob15 0 0 vdd vdd load_sob15 sky130_fd_sc_hd__inv_1

* CELL DATA
* Row 0 and pair 4 hold 0 (BL falls), every other cell holds 1.
.include bench/state_bitline.spice

.control
set num_threads=1
save v(start) v(wloff) v(saep) v(sae) v(xarray.wl0_col15) v(xarray.xc15.bl) v(xarray.xc15.blb)
let supply = @vvdd[dc]
let half = supply / 2

foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor($code / 4)
  let bit1 = floor($code / 2) - 2 * bit2
  let bit0 = $code - 2 * floor($code / 2)
  let level0 = bit0 * supply
  let level1 = bit1 * supply
  let level2 = bit2 * supply
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  let stop = 2e-9 + $code * 0.15e-9
  tran 10p $&stop

  let split = v(xarray.xc15.blb) - v(xarray.xc15.bl)
  let t_start = 1e99
  meas tran t_start when v(start)=$&half rise=1
  let t_wloff = 1e99
  meas tran t_wloff when v(wloff)=$&half rise=1
  let t_saep = 1e99
  meas tran t_saep when v(saep)=$&half rise=1
  let v_split = 1e99
  meas tran v_split find split when v(sae)=$&half rise=1
  let v_wl = 1e99
  meas tran v_wl find v(xarray.wl0_col15) when v(sae)=$&half rise=1

  let split_mv = v_split * 1e3
  echo rec split_c{$code}_mv $&split_mv
  let wl_mv = v_wl * 1e3
  echo rec wl_c{$code}_mv $&wl_mv
  let wloff_ps = (t_wloff - t_start) * 1e12
  echo rec wloff_c{$code}_ps $&wloff_ps
  let saep_ps = (t_saep - t_wloff) * 1e12
  echo rec saep_c{$code}_ps $&saep_ps
end
.endc

.end
