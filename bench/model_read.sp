ardpairsram model: a normal-mode read of the whole macro at the model's searched code
* Run by bench/model.py, which sets the code (bits code0, code1, code2) and puts the corner's header,
* the cells and the kit's cells ahead of it. Edge k of CLK is at 10 ns + 20 ns * k. The macro
* wakes from power-down with the array holding the checker pattern (as the wake bench), and edges 1,
* 2 and 3 read rows 1, 0 and 1 in normal mode, margin-read off, so every Q bit toggles at edges 2
* and 3.

* Device bypass and reltol 2e-3 as in the other macro-level decks, with trtol=1 as in the chain bench:
* with the default trtol the chain and the decoder came out about 70 ps slow at tt.
.option klu reltol=2e-3 bypass=1 trtol=1
.include spice/array.spice
.include spice/ardpairsram.spice
.include bench/state_checker.spice
.ic v(xmacro.vddp)=0 v(xmacro.xheader.fs)=0 v(xmacro.xheader.fm)={vdd}
.ic v(xmacro.xheader.on)=0 v(xmacro.xheader.x)=0

vhost vdd 0 {vdd}
vmacro vmac 0 {vdd}

* HOST
vclk clk0 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vpd pdd0 0 pwl(0 0 1n 0)
* the host register is set at the start, so PD is high until edge 0 clocks in the low D
vpdset pdset0 0 pwl(0 0 2n 0 2.1n {vdd})
vce ce0 0 pwl(0 0 10.3n 0 10.4n {vdd})
vwe we0 0 0
* rows 1, 0, 1 at edges 1, 2, 3
va0 a00 0 pwl(0 0 10.3n 0 10.4n {vdd} 30.3n {vdd} 30.4n 0 50.3n 0 50.4n {vdd})
va1 a10 0 0
va2 a20 0 0
va3 a30 0 0
vdodd dodd0 0 0
vdeven deven0 0 0
* trim code
vtrim0 trim00 0 {vdd*code0}
vtrim1 trim10 0 {vdd*code1}
vtrim2 trim20 0 {vdd*code2}
xbclk clk0 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
xbpdset pdset0 0 0 vdd vdd pdset sky130_fd_sc_hd__buf_2
xfpd clk pdd0 pdset 0 0 vdd vdd pd sky130_fd_sc_hd__dfstp_1
xbce ce0 0 0 vdd vdd ce sky130_fd_sc_hd__buf_2
xbwe we0 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
xba0 a00 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
xba1 a10 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
xba2 a20 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
xba3 a30 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
xbdo dodd0 0 0 vdd vdd dodd sky130_fd_sc_hd__buf_8
xbde deven0 0 0 vdd vdd deven sky130_fd_sc_hd__buf_8
xbtrim0 trim00 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbtrim1 trim10 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbtrim2 trim20 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xblo 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
xbhi vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2

* MACRO
xmacro clk ce we a0 a1 a2 a3
+ deven dodd deven dodd deven dodd deven dodd deven dodd deven dodd deven dodd deven dodd
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ trim0 trim1 trim2 low low low low low pd vmac 0 ardpairsram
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

.control
set num_threads=1
save clk high q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
save xmacro.sae xmacro.wl0 xmacro.wl1 xmacro.xarray.wl1_col15 xmacro.xarray.xc15.bl xmacro.xarray.xc15.blb
tran 0.2n 86n
let v_supply = 1e99
meas tran v_supply find v(high) at=5n
echo "rec v_supply $&v_supply"
let half = v_supply/2

* READS AT EDGES 2 AND 3
* each bit's last crossing within 15 ns of the edge, and its level then, and the far column's
* split at SAE's rise
foreach e 2 3
  let t_edge = 1e99
  let edge_count = $e + 1
  meas tran t_edge when v(clk)=$&half rise=$&edge_count
  echo "rec t_edge{$e} $&t_edge"
  let t_stop = t_edge + 15n
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let t_q = -1
    meas tran t_q when v(q$b)=$&half cross=last from=$&t_edge to=$&t_stop
    echo "rec t_q_e{$e}_b{$b} $&t_q"
    let level = 1e99
    meas tran level find v(q$b) at=$&t_stop
    echo "rec q_e{$e}_b{$b} $&level"
  end
  let t_sae = 1e99
  meas tran t_sae when v(xmacro.sae)=$&half rise=1 from=$&t_edge to=$&t_stop
  echo "rec t_sae_e{$e} $&t_sae"
  let v_bl = 1e99
  let v_blb = 1e99
  meas tran v_bl find v(xmacro.xarray.xc15.bl) at=$&t_sae
  meas tran v_blb find v(xmacro.xarray.xc15.blb) at=$&t_sae
  let split = v_bl - v_blb
  echo "rec split_e{$e} $&split"
end
write model_read.raw v(clk) v(xmacro.wl1) v(xmacro.xarray.wl1_col15) v(xmacro.xarray.xc15.bl) v(xmacro.xarray.xc15.blb) v(xmacro.sae) v(q15)
.endc

.end
