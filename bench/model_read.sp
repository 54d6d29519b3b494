ardpairsram model: a normal-mode read of the whole macro at the model's searched code
* Run by bench/model.py, which sets the code (bits code0, code1, code2) and puts the corner's header,
* the cells and the kit's cells ahead of it. Edge k of CLK is at 2 ns + 20 ns * k. The macro starts
* awake with the array holding the checker pattern and Q holding row 1's word, and edges 0 and 1
* read rows 0 and 1 in normal mode, margin-read off, so every Q bit toggles at both.

* Device bypass and reltol 2e-3 as in the other macro-level decks, with trtol=1 as in the chain bench:
* with the default trtol the chain and the decoder came out about 70 ps slow at tt.
.option klu reltol=2e-3 bypass=1 trtol=1
.include spice/array.spice
.include spice/ardpairsram.spice
.include bench/state_checker.spice

* STARTING STATE
* The operating point starts with the header on and VDDP up, and every latch of the macro held:
* the header's, the control's flip-flops (slaves at Q = 0) and, below, the output latches. The
* cells are set by the checker pattern. The operating point at sf_cold takes about four minutes of
* gmin stepping this way. With the flip-flops left free it was still stepping after six, and with
* the trim flip-flops held at code 1 after seven.
.ic v(xmacro.vddp)={vdd} v(xmacro.xheader.fs)={vdd} v(xmacro.xheader.fm)=0
.ic v(xmacro.xheader.on)={vdd} v(xmacro.xheader.off)=0 v(xmacro.xheader.x)={vdd}
.ic v(xmacro.xcontrol.xa0f.s)={vdd} v(xmacro.xcontrol.xa1f.s)={vdd} v(xmacro.xcontrol.xa2f.s)={vdd} v(xmacro.xcontrol.xa3f.s)={vdd}
.ic v(xmacro.xcontrol.xd0f.s)={vdd} v(xmacro.xcontrol.xd1f.s)={vdd} v(xmacro.xcontrol.xd2f.s)={vdd} v(xmacro.xcontrol.xd3f.s)={vdd}
.ic v(xmacro.xcontrol.xd4f.s)={vdd} v(xmacro.xcontrol.xd5f.s)={vdd} v(xmacro.xcontrol.xd6f.s)={vdd} v(xmacro.xcontrol.xd7f.s)={vdd}
.ic v(xmacro.xcontrol.xd8f.s)={vdd} v(xmacro.xcontrol.xd9f.s)={vdd} v(xmacro.xcontrol.xd10f.s)={vdd} v(xmacro.xcontrol.xd11f.s)={vdd}
.ic v(xmacro.xcontrol.xd12f.s)={vdd} v(xmacro.xcontrol.xd13f.s)={vdd} v(xmacro.xcontrol.xd14f.s)={vdd} v(xmacro.xcontrol.xd15f.s)={vdd}
.ic v(xmacro.xcontrol.xwef.s)={vdd} v(xmacro.xcontrol.xmrf.s)={vdd} v(xmacro.xcontrol.xt0f.s)={vdd} v(xmacro.xcontrol.xt1f.s)={vdd}
.ic v(xmacro.xcontrol.xt2f.s)={vdd} v(xmacro.xcontrol.xact.s)={vdd}

* OUTPUT LATCHES
* Q starts at 0xAAAA, row 1's word.
.ic v(xmacro.xio.xb0.held)=0 v(xmacro.xio.xb0.heldb)={vdd} v(xmacro.xio.xb1.held)={vdd} v(xmacro.xio.xb1.heldb)=0
.ic v(xmacro.xio.xb2.held)=0 v(xmacro.xio.xb2.heldb)={vdd} v(xmacro.xio.xb3.held)={vdd} v(xmacro.xio.xb3.heldb)=0
.ic v(xmacro.xio.xb4.held)=0 v(xmacro.xio.xb4.heldb)={vdd} v(xmacro.xio.xb5.held)={vdd} v(xmacro.xio.xb5.heldb)=0
.ic v(xmacro.xio.xb6.held)=0 v(xmacro.xio.xb6.heldb)={vdd} v(xmacro.xio.xb7.held)={vdd} v(xmacro.xio.xb7.heldb)=0
.ic v(xmacro.xio.xb8.held)=0 v(xmacro.xio.xb8.heldb)={vdd} v(xmacro.xio.xb9.held)={vdd} v(xmacro.xio.xb9.heldb)=0
.ic v(xmacro.xio.xb10.held)=0 v(xmacro.xio.xb10.heldb)={vdd} v(xmacro.xio.xb11.held)={vdd} v(xmacro.xio.xb11.heldb)=0
.ic v(xmacro.xio.xb12.held)=0 v(xmacro.xio.xb12.heldb)={vdd} v(xmacro.xio.xb13.held)={vdd} v(xmacro.xio.xb13.heldb)=0
.ic v(xmacro.xio.xb14.held)=0 v(xmacro.xio.xb14.heldb)={vdd} v(xmacro.xio.xb15.held)={vdd} v(xmacro.xio.xb15.heldb)=0

vhost vdd 0 {vdd}
vmacro vmac 0 {vdd}

* HOST
vclk clk0 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
vpd pd0 0 0
vce ce0 0 pwl(0 0 0.5n 0 0.6n {vdd})
vwe we0 0 0
* rows 0 and 1 at edges 0 and 1
va0 a00 0 pwl(0 0 12n 0 12.1n {vdd})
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
xbpd pd0 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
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
tran 0.2n 38n
let v_supply = 1e99
meas tran v_supply find v(high) at=1n
echo "rec v_supply $&v_supply"
let half = v_supply/2

* READS AT EDGES 0 AND 1
* each bit's last crossing within 15 ns of the edge, and its level then, and the far column's
* split at SAE's rise (0 when SAE never rose, which also leaves Q wrong)
foreach e 0 1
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
  let t_sae = -1
  let split = 0
  meas tran t_sae when v(xmacro.sae)=$&half rise=1 from=$&t_edge to=$&t_stop
  echo "rec t_sae_e{$e} $&t_sae"
  if t_sae > 0
    let v_bl = 1e99
    let v_blb = 1e99
    meas tran v_bl find v(xmacro.xarray.xc15.bl) at=$&t_sae
    meas tran v_blb find v(xmacro.xarray.xc15.blb) at=$&t_sae
    let split = v_bl - v_blb
  end
  echo "rec split_e{$e} $&split"
end
write model_read.raw v(clk) v(xmacro.wl1) v(xmacro.xarray.wl1_col15) v(xmacro.xarray.xc15.bl) v(xmacro.xarray.xc15.blb) v(xmacro.sae) v(q15)
.endc

.end
