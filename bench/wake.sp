ardpairsram wake-up from power-down to the first correct read
* Edge k of CLK is at 10 ns + 20 ns * k. The macro starts powered down with VDDP collapsed and the array
* holding the checker pattern, at TRIM = 7. PD comes from a host flip-flop on CLK, so it falls just after edge 0, and
* edge 1 reads retained row 5. Edge 2 writes row 7, edges 3..5 read rows 7, 9 and 12.
* Q comes up from a wake in no set state, and the first read is timed by the bits that it changes:
* with D at row 5's word, Q came up as that word at fs_hot and the read changed no bit. D holds the
* inverse.

* Device bypass skips the latent array between accesses and reltol 2e-3 trims the steps. In a
* 110 ns macro run at tt these took 181 s to 102 s, and against the reference (reltol 1e-3, 50 ps
* step) moved a read's chain delay by 0.5 ps and its split by 4 mV. The operating point goes
* straight to gmin stepping: plain Newton iterations from the initial conditions spent 47 s at tt
* before they failed. Between accesses the step may grow to 1 ns.
.option klu reltol=2e-3 bypass=1 noopiter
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
vce ce0 0 pwl(0 0 10.3n 0 10.4n {vdd} 110.3n {vdd} 110.4n 0)
vwe we0 0 pwl(0 0 30.3n 0 30.4n {vdd} 50.3n {vdd} 50.4n 0)
* rows 5, 7, 7, 9, 12 at edges 1..5
va0 a00 0 pwl(0 0 10.3n 0 10.4n {vdd} 90.3n {vdd} 90.4n 0)
va1 a10 0 pwl(0 0 30.3n 0 30.4n {vdd} 70.3n {vdd} 70.4n 0)
va2 a20 0 pwl(0 0 10.3n 0 10.4n {vdd} 70.3n {vdd} 70.4n 0 90.3n 0 90.4n {vdd})
va3 a30 0 pwl(0 0 70.3n 0 70.4n {vdd})
* row 7 is written with 0x5555
vdodd dodd0 0 0
vdeven deven0 0 {vdd}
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
xblo 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
xbhi vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2

* MACRO
xmacro clk ce we a0 a1 a2 a3
+ deven dodd deven dodd deven dodd deven dodd deven dodd deven dodd deven dodd deven dodd
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ high high high low low low low low pd vmac 0 ardpairsram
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
save clk pd high xmacro.vddp q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
tran 0.2n 131n 0 1n
let v_supply = 1e99
meas tran v_supply find v(high) at=5n
echo "rec v_supply $&v_supply"
let half = v_supply/2

* PD RELEASE AND THE READ EDGE
let t_pd = 1e99
meas tran t_pd when v(pd)=$&half fall=1
echo "rec t_pd $&t_pd"
let t_edge1 = 1e99
meas tran t_edge1 when v(clk)=$&half rise=2
echo "rec t_edge1 $&t_edge1"
let t_edge2 = 1e99
meas tran t_edge2 when v(clk)=$&half rise=3
echo "rec t_edge2 $&t_edge2"

* LAST Q CROSSING BEFORE THE FIRST READ IS SAMPLED
* A failed meas leaves -1, meaning the bit did not move after PD fell. A last crossing before edge
* 1 is the bit coming up, not the read.
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t_q = -1
  meas tran t_q when v(q$b)=$&half cross=last from=$&t_pd to=$&t_edge2
  echo "rec t_q_b{$b} $&t_q"
end

* READ DATA, sampled at the edge after each read
foreach r 1 3 4 5
  let t_sample = 10n + 20n*($r + 1)
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let q = 1e99
    meas tran q find v(q$b) at=$&t_sample
    echo "rec q_e{$r}_b{$b} $&q"
  end
end
.endc
.end
