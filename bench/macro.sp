ardpairsram whole macro at 50 MHz with the trim search cosimulated
* Edge k of CLK is at 10 ns + 20 ns * k. The sequencer (bench/macro_sequencer.sv, with rtl/trim_search.sv
* inside, built by `make cosim`) powers the macro down at edge 0, wakes it, runs the trim search from edge 2,
* then, from the edge after the search's last access, writes and reads the checker pattern in normal,
* high-speed and dependable modes (schedule steps 0..44). Its outputs change 0.3 ns after each edge, as from
* host registers, and reach the pins through kit buffers. Normal-mode reads at the searched code,
* margin-read off, are steps 4..7 and 12..15. The run stops 1 ns after the last read is sampled.

* Device bypass skips the latent array between accesses and reltol 2e-3 trims the steps. In a
* 110 ns macro run at tt these took 181 s to 102 s, and against the reference (reltol 1e-3, 50 ps
* step) moved a read's chain delay by 0.5 ps and its split by 4 mV. Between accesses the step may
* grow to 1 ns: the first 300 ns at ss_cold took 375 s instead of 411 s.
.option klu reltol=2e-3 bypass=1
.include spice/array.spice
.include spice/ardpairsram.spice

* HOST AND SEQUENCER
.include bench/host.spice
* the host register's clock to output, less half of the 100 ps bridge ramp
.model sequencer d_cosim(simulation="$ROOT/build/cosim/macro_cosim.so" delay=250p)

.control
set num_threads=1
save vdd clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xmacro.sae
save xmacro.xdecoder.even1 xmacro.xdecoder.odd1 xmacro.xdecoder.pair4 xmacro.wl8
save finished started done fail fuse2 fuse1 fuse0 good4 good3 good2 good1 good0
save xmacro.xarray.xc0.bl xmacro.xarray.xc0.blb xmacro.xarray.xc1.bl xmacro.xarray.xc1.blb xmacro.xarray.xc2.bl xmacro.xarray.xc2.blb xmacro.xarray.xc3.bl xmacro.xarray.xc3.blb
save xmacro.xarray.xc4.bl xmacro.xarray.xc4.blb xmacro.xarray.xc5.bl xmacro.xarray.xc5.blb xmacro.xarray.xc6.bl xmacro.xarray.xc6.blb xmacro.xarray.xc7.bl xmacro.xarray.xc7.blb
save xmacro.xarray.xc8.bl xmacro.xarray.xc8.blb xmacro.xarray.xc9.bl xmacro.xarray.xc9.blb xmacro.xarray.xc10.bl xmacro.xarray.xc10.blb xmacro.xarray.xc11.bl xmacro.xarray.xc11.blb
save xmacro.xarray.xc12.bl xmacro.xarray.xc12.blb xmacro.xarray.xc13.bl xmacro.xarray.xc13.blb xmacro.xarray.xc14.bl xmacro.xarray.xc14.blb xmacro.xarray.xc15.bl xmacro.xarray.xc15.blb

* SOLVER PHASES
* With the cosimulation in the circuit ngspice cuts trtol to 1. The search, block 0 and the change
* to block 1 (steps up to 16) keep it, as every figure but the read count comes from them. The
* power-down and the wake before edge 2 and the high-speed and dependable steps run at the default
* trtol of 7, which ran a 250 ns window at tt 2.6 times faster but put SAE 150 ps late. Block 0's
* writes stay at trtol 1: a read right after writes run at 7 came out up to 30 ps late at ff_hot.
set xtrtol=7
stop when time > 45n
tran 0.2n 1440n 0 1n

unset xtrtol
delete all
stop when v(started) > 0.6
resume

let first = floor((time[length(time) - 1] - 10n) / 20n)
let t_loose = 10n + 20n * (first + 17) - 5n
delete all
stop when time > $&t_loose
resume

* The schedule ends by edge 69 even after a failed search.
set xtrtol=7
delete all
stop when v(finished) > 0.6
resume

let v_supply = 1e99
meas tran v_supply find v(vdd) at=5n
echo "rec v_supply $&v_supply"
let half = v_supply/2
let t_end = time[length(time) - 1]
let stopped = t_end lt 1440n
echo "rec stopped $&stopped"
echo "rec t_end $&t_end"

* SEQUENCER STATUS AT THE END
* the last point, read directly: a measure at the stop time can miss it
let last = length(time) - 1
foreach node done fail fuse2 fuse1 fuse0 good4 good3 good2 good1 good0
  let level = v($node)[last]
  echo "rec $node $&level"
end

* FIRST EDGE OF THE SCHEDULE
let t_started = 1e99
meas tran t_started when v(started)=$&half rise=1
let first = floor((t_started - 10n) / 20n)
echo "rec first_edge $&first"

* NORMAL-MODE READS
* CLK edge, each Q bit's first crossing after it, and both bitlines of every column at SAE's rise.
foreach s 4 5 6 7 12 13 14 15
  let k = first + $s
  let rising = k + 1
  let t_edge = 1e99
  meas tran t_edge when v(clk)=$&half rise=$&rising
  echo "rec t_edge_s{$s} $&t_edge"
  let t_stop = t_edge + 19n
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let t_q = 1e99
    meas tran t_q when v(q$b)=$&half cross=1 from=$&t_edge to=$&t_stop
    echo "rec t_q_s{$s}_b{$b} $&t_q"
  end
  let t_sae = 1e99
  meas tran t_sae when v(xmacro.sae)=$&half rise=1 from=$&t_edge to=$&t_stop
  echo "rec t_sae_s{$s} $&t_sae"
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bl = 1e99
    meas tran bl find v(xmacro.xarray.xc{$c}.bl) at=$&t_sae
    echo "rec bl_s{$s}_c{$c} $&bl"
    let blb = 1e99
    meas tran blb find v(xmacro.xarray.xc{$c}.blb) at=$&t_sae
    echo "rec blb_s{$s}_c{$c} $&blb"
  end
end

* BLOCK CHANGE
* Step 16 is the first access of block 1 after block 0. Its row selects (both, in high-speed mode)
* and its pair line at the far driver against the word line's start.
let rising = first + 17
let t_edge = 1e99
meas tran t_edge when v(clk)=$&half rise=$&rising
let t_stop = t_edge + 19n
let settled = 0.9 * v_supply
let started = 0.1 * v_supply
foreach line even1 odd1 pair4
  let t_line = 1e99
  meas tran t_line when v(xmacro.xdecoder.$line)=$&settled rise=1 from=$&t_edge to=$&t_stop
  echo "rec t_{$line}_settled $&t_line"
end
let t_word = 1e99
meas tran t_word when v(xmacro.wl8)=$&started rise=1 from=$&t_edge to=$&t_stop
echo "rec t_wl8_rise $&t_word"
.endc
.end
