* SUPPLIES
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}

* STIMULUS
* Block 0 in normal mode reads row 0, then block 1 in high-speed mode reads pair 4.
vaddress3 address3_source 0 pwl 0 0 2.5n 0 2.6n {vdd}
vwlen wlen_source 0 pwl 0 0 0.8n 0 0.9n {vdd} 1.8n {vdd} 1.9n 0 4.5n 0 4.6n {vdd} 5.5n {vdd} 5.6n 0
vpreb preb_source 0 pwl 0 0 0.5n 0 0.6n {vdd} 2.3n {vdd} 2.4n 0 4.2n 0 4.3n {vdd}
vfast fast_source 0 {vdd}
vlow low_source 0 0

* INPUT BUFFERS
xaddress0 low_source 0 0 vdd vdd address0 sky130_fd_sc_hd__buf_2
xaddress1 low_source 0 0 vdd vdd address1 sky130_fd_sc_hd__buf_2
xaddress2 low_source 0 0 vdd vdd address2 sky130_fd_sc_hd__buf_2
xaddress3 address3_source 0 0 vdd vdd address3 sky130_fd_sc_hd__buf_2
xwlen wlen_source 0 0 vdd vdd wlen sky130_fd_sc_hd__buf_2
xboth0 low_source 0 0 vdd vdd both0 sky130_fd_sc_hd__buf_2
xboth1 fast_source 0 0 vdd vdd both1 sky130_fd_sc_hd__buf_2
xtie0 low_source 0 0 vdd vdd tie0 sky130_fd_sc_hd__buf_2
xtie1 fast_source 0 0 vdd vdd tie1 sky130_fd_sc_hd__buf_2
xpreb preb_source 0 0 vdd vdd preb sky130_fd_sc_hd__buf_8
xclamp low_source 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_2
xidle low_source 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

* MACRO ROW AND ARRAY
xdecoder address0 address1 address2 address3 wlen both0 both1 clamp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vddp 0 decoder
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ tie0 tie1 preb low low low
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

* SOLVER AND STEP
* KLU gave the same figures as ngspice's default solver at tt in 126 s instead of 229 s. The
* operating point goes straight to gmin stepping (noopiter), as direct Newton fails at sf_cold.
* The step is capped at 4 ps. Against 2 ps the word-line edge reads 0.08 to 0.47 ps longer over
* the five corners of this bench and the column's (0.08 and 0.24 ps at ss_cold, where it is
* nearest its limit), the ratio moves by 3e-4 at most and the skew by 0.01 ps, and the transient
* takes half the time.
.option klu noopiter

.control
set num_threads=1
save v(vdd) v(wlen) v(xarray.wl0_col15) v(xarray.wl8_col15) v(xarray.wl9_col15) v(xarray.xc15.bl) v(xarray.xc15.blb)
tran 2p 6n 0 4p

let supply = v(vdd)[0]
let normal = v(xarray.wl0_col15) / supply
let even = v(xarray.wl8_col15) / supply
let odd = v(xarray.wl9_col15) / supply
let split = v(xarray.xc15.blb) - v(xarray.xc15.bl)
let enable = v(wlen) / supply

* NORMAL READ
let t = 1e99
meas tran t when normal=0.5 rise=1
let wl_normal_ps = t * 1e12
echo rec wl_normal_ps $&wl_normal_ps
let t = 1e99
meas tran t when split=0.1 rise=1
let split_normal_ps = t * 1e12
echo rec split_normal_ps $&split_normal_ps
let t = 1e99
meas tran t when normal=0.1 rise=1
let rise10_normal_ps = t * 1e12
echo rec rise10_normal_ps $&rise10_normal_ps
let t = 1e99
meas tran t when normal=0.9 rise=1
let rise90_normal_ps = t * 1e12
echo rec rise90_normal_ps $&rise90_normal_ps

* DECODER TIMING
let t = 1e99
meas tran t when enable=0.5 rise=1
let wlen_rise_ps = t * 1e12
echo rec wlen_rise_ps $&wlen_rise_ps
let t = 1e99
meas tran t when enable=0.5 fall=1
let wlen_fall_ps = t * 1e12
echo rec wlen_fall_ps $&wlen_fall_ps
let t = 1e99
meas tran t when v(xarray.wl0_col15)=0.3 fall=1
let wl_off_ps = t * 1e12
echo rec wl_off_ps $&wl_off_ps

* PRECHARGE BETWEEN THE READS
let v = 1e99
meas tran v find split at=4.45n
let residue_mv = v * 1e3
echo rec residue_mv $&residue_mv

* HIGH-SPEED READ
let t = 1e99
meas tran t when even=0.5 rise=1
let wl_even_ps = t * 1e12
echo rec wl_even_ps $&wl_even_ps
let t = 1e99
meas tran t when odd=0.5 rise=1
let wl_odd_ps = t * 1e12
echo rec wl_odd_ps $&wl_odd_ps
let t = 1e99
meas tran t when split=0.1 rise=1 from=4.45n
let split_fast_ps = t * 1e12
echo rec split_fast_ps $&split_fast_ps
let t = 1e99
meas tran t when even=0.1 rise=1
let rise10_even_ps = t * 1e12
echo rec rise10_even_ps $&rise10_even_ps
let t = 1e99
meas tran t when even=0.9 rise=1
let rise90_even_ps = t * 1e12
echo rec rise90_even_ps $&rise90_even_ps
let t = 1e99
meas tran t when odd=0.1 rise=1
let rise10_odd_ps = t * 1e12
echo rec rise10_odd_ps $&rise10_odd_ps
let t = 1e99
meas tran t when odd=0.9 rise=1
let rise90_odd_ps = t * 1e12
echo rec rise90_odd_ps $&rise90_odd_ps
.endc

