ardpairsram supply current, normal-mode writes and reads alternating at 50 MHz
* Edge k of CLK is at 10 ns + 20 ns * k. Edges 2..21 alternate a write of row r and its read (r = 0..9),
* at TRIM = 7, the longest word-line pulse. Inputs change 0.3 ns after an edge, as from a host register.
* The macro has a supply of its own so that the host's buffers stay out of the figure.

* Device bypass skips the latent array between accesses and reltol 2e-3 trims the steps. In a
* 110 ns macro run at tt these took 181 s to 102 s, and against the reference (reltol 1e-3, 50 ps
* step) moved a read's chain delay by 0.5 ps and its split by 4 mV.
.option klu reltol=2e-3 bypass=1
.include spice/array.spice
.include spice/ardpairsram.spice

vhost vdd 0 {vdd}
vmacro vmac 0 {vdd}

* HOST
vclk clk0 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vce ce0 0 pwl(0 0 30.3n 0 30.4n {vdd} 430.3n {vdd} 430.4n 0)
vwe we0 0 pulse(0 {vdd} 30.3n 100p 100p 19.9n 40n)
va0 a00 0 pulse(0 {vdd} 70.3n 100p 100p 39.9n 80n)
va1 a10 0 pulse(0 {vdd} 150.3n 100p 100p 79.9n 160n)
va2 a20 0 pulse(0 {vdd} 230.3n 100p 100p 159.9n 320n)
va3 a30 0 pulse(0 {vdd} 390.3n 100p 100p 159.9n 640n)
vdodd dodd0 0 pulse(0 {vdd} 70.3n 100p 100p 39.9n 80n)
vdeven deven0 0 pulse({vdd} 0 70.3n 100p 100p 39.9n 80n)
xbclk clk0 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
xbce ce0 0 0 vdd vdd ce sky130_fd_sc_hd__buf_2
xbwe we0 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
xba0 a00 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
xba1 a10 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
xba2 a20 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
xba3 a30 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
xbdo dodd0 0 0 vdd vdd dodd sky130_fd_sc_hd__buf_8
xbde deven0 0 0 vdd vdd deven sky130_fd_sc_hd__buf_8
xbhi vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xblo 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

* MACRO
xmacro clk ce we a0 a1 a2 a3
+ deven dodd deven dodd deven dodd deven dodd deven dodd deven dodd deven dodd deven dodd
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ high high high low low low low low low vmac 0 ardpairsram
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
save vmacro#branch high clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
tran 0.2n 452n

* SUPPLY
let i_macro = 1e99
meas tran i_macro avg vmacro#branch from=50.05n to=450.05n
echo "rec i_macro $&i_macro"
let v_supply = 1e99
meas tran v_supply find v(high) at=5n
echo "rec v_supply $&v_supply"

* READ DATA, sampled at the edge after each read
foreach r 0 1 2 3 4 5 6 7 8 9
  let t_sample = 10n + 20n*(4 + 2*$r)
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let q = 1e99
    meas tran q find v(q$b) at=$&t_sample
    echo "rec q_r{$r}_b{$b} $&q"
  end
end
.endc
.end
