ardpairsram supply current, normal-mode writes and reads alternating at 50 MHz
* Edge k of CLK is at 10 ns + 20 ns * k. The sequencer, built for the supply run, runs the trim search
* from edge 2. From the edge after the search's last access it writes row 2 (schedule step 0), then
* alternates writes and reads: eight pairs that write row k mod 3 and read it back (steps 1..16),
* then eight pairs that walk the address 15, 0, 3, writing one row and reading another, across both
* blocks (steps 17..32), at the searched code; four row pairs at code 7 (steps 33..40); and eight
* busy pairs at the searched code (steps 41..56), which after a first pair on row 14 write row 0 and
* read rows 15 and 14 in turn, changing the address by 3.5 bits an access. Both blocks are in normal
* mode. Each read flips every bit of Q, and each write in a window every cell of its row: the walk's
* window and the busy pairs' start after their first two pairs. The macro has a supply of its own,
* so the host's buffers stay out of the figure.

* Device bypass skips the latent array between accesses and reltol 2e-3 trims the steps. In a
* 110 ns macro run at tt these took 181 s to 102 s, and against the reference (reltol 1e-3, 50 ps
* step) moved a read's chain delay by 0.5 ps and its split by 4 mV.
.option klu reltol=2e-3 bypass=1
.include spice/array.spice
.include spice/ardpairsram.spice

* HOST AND SEQUENCER
.include bench/host.spice
* the host register's clock to output, less half of the 100 ps bridge ramp
.model sequencer d_cosim(simulation="$ROOT/build/cosim/supply/macro_cosim.so" delay=250p)

.control
set num_threads=1
save vmacro#branch vdd clk finished started done fail fuse2 fuse1 fuse0
save q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15

* SOLVER PHASES
* The power-down and the wake before edge 2 run at the default trtol of 7, the search and the
* supply steps at the trtol of 1 that ngspice sets with a cosimulation in the circuit. Between
* accesses the step may grow to 1 ns. Against a run at reltol 1e-3 without bypass, with a 20 ps
* step limit, the deck read 0.3 to 0.7 uA high at tt.
set xtrtol=7
stop when time > 45n
tran 0.2n 1700n 0 1n

* The schedule ends by edge 81 even after a failed search.
unset xtrtol
delete all
stop when v(finished) > 0.6
resume

let v_supply = 1e99
meas tran v_supply find v(vdd) at=5n
echo "rec v_supply $&v_supply"
let half = v_supply/2
let t_end = time[length(time) - 1]
let stopped = t_end lt 1700n
echo "rec stopped $&stopped"

* SEQUENCER STATUS AT THE END
let last = length(time) - 1
foreach node done fail fuse2 fuse1 fuse0
  let level = v($node)[last]
  echo "rec $node $&level"
end

* FIRST EDGE OF THE SCHEDULE
let t_started = 1e99
meas tran t_started when v(started)=$&half rise=1
let first = floor((t_started - 10n) / 20n)
echo "rec first_edge $&first"

* SUPPLY, EACH PHASE
* from just after an edge to just after a later one: the row pairs at the searched code (steps 1
* to 17), the walk after its first two pairs (steps 21 to 33), the row pairs at code 7 (steps
* 33 to 41) and the busy pairs after their first two (steps 45 to 57)
compose from_steps values 1 21 33 45
compose to_steps values 17 33 41 57
foreach phase 0 1 2 3
  let rising = first + 1 + from_steps[$phase]
  let t_from = 1e99
  meas tran t_from when v(clk)=$&half rise=$&rising
  let rising = first + 1 + to_steps[$phase]
  let t_to = 1e99
  meas tran t_to when v(clk)=$&half rise=$&rising
  let t_from = t_from + 50p
  let t_to = t_to + 50p
  let i_macro = 1e99
  meas tran i_macro avg vmacro#branch from=$&t_from to=$&t_to
  echo "rec i_macro_p{$phase} $&i_macro"
end

* READ DATA, sampled at the edge after each read
foreach pair 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27
  let rising = first + 4 + 2 * $pair
  let t_sample = 1e99
  meas tran t_sample when v(clk)=$&half rise=$&rising
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let q = 1e99
    meas tran q find v(q$b) at=$&t_sample
    echo "rec q_k{$pair}_b{$b} $&q"
  end
end
.endc
.end
