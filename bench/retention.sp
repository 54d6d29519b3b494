ardpairsram retention current in power-down
* The macro sits powered down in normal mode with the two cells of every pair holding opposite data,
* so every tie has the full supply across it. CLK keeps running at 50 MHz. The current is averaged
* over 100 ns once the collapsed periphery has settled, and every cell is read back at the end.

* Device bypass skips the latent array between accesses and reltol 2e-3 trims the steps. In a
* 110 ns macro run at tt these took 181 s to 102 s, and against the reference (reltol 1e-3, 50 ps
* step) moved a read's chain delay by 0.5 ps and its split by 4 mV.
.option klu reltol=2e-3 bypass=1
.include spice/array.spice
.include spice/ardpairsram.spice
.include bench/state_opposite.spice
.ic v(xmacro.vddp)=0 v(xmacro.xheader.fs)=0 v(xmacro.xheader.fm)={vdd}
.ic v(xmacro.xheader.on)=0 v(xmacro.xheader.x)=0

vhost vdd 0 {vdd}
vmacro vmac 0 {vdd}

* HOST
vclk clk0 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xbclk clk0 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
xblo 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
xbhi vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2

* MACRO
xmacro clk low low low low low low
+ low low low low low low low low low low low low low low low low
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ high high high low low low low low high vmac 0 ardpairsram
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
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach pair 0 1 2 3 4 5 6 7
    save v(xmacro.xarray.xc{$column}.xp{$pair}_q0) v(xmacro.xarray.xc{$column}.xp{$pair}_q1)
  end
end
save vmacro#branch v(high)
tran 0.5n 200n
let i_macro = 1e99
meas tran i_macro avg vmacro#branch from=100n to=200n
echo "rec i_macro $&i_macro"
let v_supply = 1e99
meas tran v_supply find v(high) at=5n
echo "rec v_supply $&v_supply"

* CELL STATE AT THE END
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach pair 0 1 2 3 4 5 6 7
    foreach cell 0 1
      let level = 1e99
      meas tran level find v(xmacro.xarray.xc{$column}.xp{$pair}_q{$cell}) at=199n
      echo "rec cell_p{$pair}r{$cell}_c{$column} $&level"
    end
  end
end
.endc
.end
