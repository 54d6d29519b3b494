ardpairsram first access after power-up, from either state of the power-down logic
* After VDD comes up the power-down flip-flop, the release latch and the access flip-flop may hold
* anything. The host gives one CLK rise with PD high and then drops PD, as the datasheet asks,
* and edge 1 writes row 3, edge 2 reads it back. The deck runs twice: state 0 starts awake with an
* access in flight, state 1 starts powered down with VDDP collapsed.
* Edge k of CLK is at 10 ns + 20 ns * k; PD comes from a host flip-flop, set at the start.

* Device bypass skips the latent array between accesses and reltol 2e-3 trims the steps. In a
* 110 ns macro run at tt these took 181 s to 102 s, and against the reference (reltol 1e-3, 50 ps
* step) moved a read's chain delay by 0.5 ps and its split by 4 mV. The operating point goes
* straight to gmin stepping, as in the wake bench. Between accesses the step may grow to 1 ns.
.option klu reltol=2e-3 bypass=1 noopiter
.include spice/array.spice
.include spice/ardpairsram.spice
.param state=0
.ic v(xmacro.vddp)={(1-state)*vdd} v(xmacro.xheader.fs)={(1-state)*vdd} v(xmacro.xheader.fm)={state*vdd}
.ic v(xmacro.xheader.on)={(1-state)*vdd} v(xmacro.xheader.x)={(1-state)*vdd}
.ic v(xmacro.xcontrol.xact.s)={state*vdd} v(xmacro.xcontrol.xact.m)={(1-state)*vdd}

vhost vdd 0 {vdd}
vmacro vmac 0 {vdd}

* HOST
vclk clk0 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vpd pdd0 0 pwl(0 0 1n 0)
vpdset pdset0 0 pwl(0 0 2n 0 2.1n {vdd})
vce ce0 0 pwl(0 0 10.3n 0 10.4n {vdd} 50.3n {vdd} 50.4n 0)
vwe we0 0 pwl(0 0 10.3n 0 10.4n {vdd} 30.3n {vdd} 30.4n 0)
* row 3 at edges 1 and 2, written with 0x5555
va0 a00 0 pwl(0 0 10.3n 0 10.4n {vdd})
xbclk clk0 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
xbpdset pdset0 0 0 vdd vdd pdset sky130_fd_sc_hd__buf_2
xfpd clk pdd0 pdset 0 0 vdd vdd pd sky130_fd_sc_hd__dfstp_1
xbce ce0 0 0 vdd vdd ce sky130_fd_sc_hd__buf_2
xbwe we0 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
xba0 a00 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
xblo 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
xbhi vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_8

* MACRO
xmacro clk ce we a0 a0 low low
+ high low high low high low high low high low high low high low high low
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ high high low low low low low low pd vmac 0 ardpairsram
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
save high xmacro.vddp q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
foreach s 0 1
  alterparam state=$s
  reset
  tran 0.2n 71n 0 1n
  let v_supply = 1e99
  meas tran v_supply find v(high) at=5n
  echo "rec v_supply_s{$s} $&v_supply"
  let v_start = 1e99
  meas tran v_start find v(xmacro.vddp) at=1n
  echo "rec vddp_start_s{$s} $&v_start"
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let q = 1e99
    meas tran q find v(q$b) at=70n
    echo "rec q_s{$s}_b{$b} $&q"
  end
end
.endc
.end
