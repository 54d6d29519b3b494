Design failures
===============

Each entry is a failure met while building the macro, with its cause and the fix. Figures are from
schematic runs of the named bench and corner.

Long access device raises the high-speed ratio
----------------------------------------------

The plan held the cell current down with a long access device. In a single-pair run with a lumped
bitline and a linear word-line ramp, the high-speed ratio rose from 0.66 at L = 1 um to 0.8 at
L = 3 um, at every corner. The access device's channel charge is drawn from the bitline when the
word line rises, which works against the split, and high-speed mode pays it twice.

Fix: access 0.42/0.40 um (longer than minimum, cell ratio 2.67), and a MIM load on each bitline
that brings it to about 53 fF at tt, so the channel charge and the word-line edge are small
against the 100 mV charge.

Margin-read offset near the lower limit
---------------------------------------

Two margin-read capacitors of 0.78 fF against a 38 fF bitline gave 64 to 73 mV, with fs_hot 4 mV
inside the 60 mV limit. Fix: three capacitors against a 53 fF bitline, 70 to 79 mV over the five
corners (margin bench).

Sense-amplifier offset
----------------------

The first latch (input pair 2/0.30, cross pair at minimum length) gave a trip sigma of 27.6 mV over
40 samples at tt, a third of the margin-read window. Fix: input pair 4/0.50 and cross pair at
L = 0.30, which brought it to 9.7 mV. The larger input gates added about 3 fF to the bitline, so
the MIM load went from 3.8 to 3.6 um.

Output latch named after its port
---------------------------------

Every Q stayed low in the first whole-macro run. The output bit's latch node was called ``q`` and
its output port ``Q``; SPICE names are case-blind, so both were one net and the output inverter
fought the latch. Fix: the latch nodes are ``held`` and ``heldb``.

Whole-macro run far too slow
----------------------------

The first wake run took 9.5 minutes for 131 ns, which put the macro bench near 100 minutes a
corner. ngspice used its Sparse solver, and a 10 ps print step capped the time step everywhere.
Fix: KLU, a 0.2 ns step, reltol 2e-3 and device bypass in the macro-level decks. A 110 ns run at
ss_cold went from 256 s to 121 s. A looser reltol of 3e-3 was tried and dropped: against a reference
run (reltol 1e-3, 50 ps step) it moved a read's split by 12 mV, where 2e-3 moves it by 4 mV and
bypass alone by under 1 mV.

Host flip-flop state taken from an initial condition
----------------------------------------------------

In the first wake run PD fell at 19 ps instead of after edge 0: the initial condition on the host
flip-flop's output did not fix its internal nodes. Fix: the host flip-flop is a kit flip-flop with
a set input, held set for the first 2 ns.

Wide cosimulation ports
-----------------------

ngspice's Verilator shim builds its bit masks with a 32-bit shift, so a port wider than 32 bits
loses its top bits, and vlnggen lists ports by width class. Fix: every cosimulated port is 32 bits
or less, declared in vlnggen's order, and ``make cosim`` checks the generated tables. vlnggen also
exits 0 when Verilator fails, so the build checks that the library exists.

Supply current over the limit
-----------------------------

The first power run (tt, writes and reads alternating at code 7) drew 302 uA against 250 uA. Split
supplies showed the decoder at 89 uA, the array at about 100 uA, the control at 68 uA, the delay
chain at 22 uA and the output bits at 18 uA. Three attempts, each a power run at tt:

1. The local clock inverters of 26 control flip-flops switched on every edge. The flip-flops now
   take both clock phases from the control's clock tree: 289 uA.
2. The EARLY and LATE lines ran to all eight pair gates, each with 8 um devices, about 600 fF
   switched every access. They now run in the addressed block only (A3 gates their drivers), and
   the pair gates are halved, since each drives only two word-line driver inputs: 262 uA.
3. The four row-select lines follow A0 in both blocks and each carries eight driver gates. Only the
   addressed block's lines follow A0 now: 258 uA.

Still 8 uA over. What remains is mostly the word-line drivers, which the 40 ps edge of the
high-speed ratio sets, the full-swing write bitlines, and a code-7 read split near 1 V. The row
stays on the pending list with 258 uA.

The review of the first circuit found that these runs read at code 7, away from the searched code
of every other row (R16). The power run now settles a code with the trim search and alternates
writes and reads there, then at code 7. This corrects the condition and is not a fourth attempt.
With the column extracted and eight MIM loads a bitline, at tt (power bench, `signoff sim ... power
--corner tt`), the mean over five writes and five reads at the searched code was 252.0 uA (code 2;
275.4 uA at code 7). The supply run was then cut to four writes and four reads at each code, for
its run time (see "Supply run over its time-out"), and gave 249.0 uA (code 2; 269.6 uA at code 7),
no read wrong; 249.4 uA after the row-select change in "Block-select margin under 100 ps". The
row is met by 0.6 uA, less than the 3 uA between the two windows of the same design: the figure
depends on which rows and words the window holds, and the margin is within that spread.

Supply current with every bit changing
--------------------------------------

The supply run wrote rows 0 to 3 with the words that the trim search had left in rows 0 and 1, so
half of its writes changed no cell, and it averaged four write and read pairs (248.45 uA in the CI
run of 24825b8). The specification's row names no data pattern. The run now writes row k mod 3 and
reads it back, 0xAAAA and 0x5555 in turn, so that every write flips all sixteen cells of its row
and every read flips all of Q, over eight pairs at the searched code. On the design as it was this
gave 259.26 uA at code 2 and 275.30 uA at code 7, no read wrong (`signoff sim ... power --corner
tt`).

The deck's settings (reltol 2e-3, device bypass, a 1 ns step between accesses) were checked against
the same run at reltol 1e-3, no bypass, a 20 ps step limit and trtol 1: 258.69 uA at code 2 and
274.61 uA at code 7. The deck reads 0.3 to 0.7 uA high, and 252.56 against 252.23 uA after the
first fix below.

Copies of the run with each block's VDDP through a 0 V source of its own split the 259 uA into the
output bits 18.1 uA, the control 58.5, the delay chain 21.2, the decoder 58.6, the array's VDDP
97.8, and 4.9 from VDD and the header. The same schedule with one row and one word (after the first
fix) drew 215.5 uA, so the changing words and rows cost 37.3 uA: the output bits 11.6 (7.2 of it
the 20 fF pin loads), the control's data and address flip-flops 11.9, the array 5.7, the decoder
4.6 and the cells on VDD 3.6. Two fixes, each a power run at tt:

1. Each output bit had a NOR latch behind two input inverters, which switched on every read, and a
   two-stage driver. It is now a NAND set-reset latch on SO and SOB with one inverter to Q, and
   the sense outputs see the same gate width as before. The output bits fell from 18.1 to 11.6 uA,
   the macro to 252.56 uA. In a copy of the model bench's column deck (schematic io_bit,
   extracted column) SAE to Q is 60 to 130 ps shorter at the five corners. The NAND trips at 0.79 V at tt and 0.85 V at fs_hot (DC sweeps),
   as the old input inverters did (0.78 and 0.84 V), below the common dip of both sense outputs
   as the latch resolves (1.22 and 1.01 V).
2. The delay chain ran on every access, though a write ends at the write timer and uses neither
   WLOFF nor SAEP. Its input mux now selects VSS in a write cycle, so the chain stays idle: the
   chain's current fell from 21.2 to 10.8 uA and the macro's to 242.9 uA. With the chain's small
   inverter on the select complement, START's edge coupled into that node and made bit 0 slower:
   code 0 gave a 34.3 mV split at tt instead of none (chain bench), and the model's split error
   rose from 8.6 to 11.4%. The chain's 2 um driver now holds the node, and code 0 gives -1.2 mV,
   against -2.1 mV with the select tied and -2.3 mV in the CI run of 24825b8, the other codes
   within 5 mV.

In the CI run of ca6d7b7 the row reads 242.67 uA (258.58 uA at code 7), no read wrong, and every
other row holds where it held. trim_code0 moved from 229.1 to 219.1 mV at sf_cold and from 147.9
to 144.0 mV at ss_cold, trim_step_max stayed at 235.0 mV, and the read access at ss_cold fell from
3.261 to 3.082 ns.

Supply current on an address walk
---------------------------------

The supply run wrote row r and read the same row, rows 0 to 2 of block 0, so the address changed
only between pairs, by one or two of A0 and A1. The specification's row names no address pattern.
The power bench now also runs eight pairs that walk the address 15, 0, 3 (each pair writes one of
those rows and reads the one that the pair before wrote), so every access changes the address, by
eight bits in three accesses, across both blocks. On the design as it was this gave 257.65 uA on
the walk against 242.05 uA on the one-row pairs, no read wrong (`signoff sim ... power --corner tt`,
schematic blocks, extracted column). A first run left block 1 in high-speed mode, as the sequencer
had it for the macro bench, and gave 270.71 uA; the supply run now holds both blocks in normal mode.

A copy of the decoder with each group of its cells on a supply of its own, driven from ideal
sources with a lumped word-line load (a scratch deck at tt, not committed), put most of the
difference in two places. Each row-select line carried four drivers' select gates (13 um each, with
the line about 100 fF), and it switched on every access of the walk, as A0 or the block changed:
9.1 uA against 3.6 uA for the one-row order. The address buffers drew 6.1 against 1.3 uA. A third
cost came with every access whatever its address: the two drivers of a pair share the pair gate's
output, so the unselected row's first stage rose with the selected one and switched the 32 um of
gate behind it.

Fix, the first attempt: the row-select line is now the supply of its four drivers' first stages
(the stage's PMOS source sits on the line), so only the selected row's first stage rises, and a
0.42 um NMOS on the line's complement holds the other rows' stages low. The second stage loses its
select device and becomes an inverter with a 10 um NMOS in place of the 12 plus 12 um stack, and
the select's output PMOS grows from 6 to 12 um, as it now feeds the stage. In the scratch deck the
decoder's current on the walk fell from 83.6 to 75.1 uA; the word line rose 10 ps later and fell
14 ps earlier, and its edge was 2 ps shorter. Of the sizes tried there (select PMOS 10 to 24 um,
first-stage PMOS 8 or 10 um, second-stage NMOS 8 to 12 um), a 10 um first stage with a 20 um
select PMOS kept the old timing but saved 2.7 uA less.

Power run at tt after the fix (same command): 248.63 uA on the walk, 235.75 uA on the one-row pairs,
250.71 uA at code 7, no read wrong. The chain and bitline benches at the five corners and at the
four crossings (`signoff sim ... chain bitline`, one run a corner) show no listed miss worse by
more than a tenth: trim_code0 fell from 219.1 to 161.2 mV at sf_cold, from 144.0 to 96.2 mV at
ss_cold and from 182.6 to 125.5 mV at ss_cold_low_rc; trim_step_max fell from 235.0 to 203.6 mV at
tt and from 176.2 to 155.7 mV at ff_hot_high_rc, and rose from 165.1 to 171.8 mV at sf_cold (4%).
The word-line edge is 1 to 3 ps shorter everywhere, which brings ss_hot_1v62 from 41.3 to 38.4 ps.

In the CI run of 0668f59 the row reads 248.63 uA (235.75 uA on the one-row pairs, 250.71 uA at
code 7), no read wrong, and every other row holds where it held. Against the CI run of ca6d7b7 the
block-select margin rose by 49 to 81 ps, the dependable ratio went from 0.630 to 0.645 (at most
0.70), the read access at ss_cold from 3.082 to 3.228 ns, and model_split_error at sf_cold from
9.6 to 13.0% (at most 15), at code 1, the code that the model bench's search settles there.

Supply current on the busiest address order
-------------------------------------------

The walk changes the address by eight bits in three accesses, and the row passed on it with 1.4 uA
to spare. Orders that change it more often exist: writing row 0 and reading rows 15 and 7 in turn
changes it by fourteen bits in four. A scratch search (not committed) over every periodic order of
up to eight accesses on up to five rows, writes and reads alternating, every write flipping its row
and every read flipping Q, found none above 3.5 bits an access. Weighted by what each bit's change
drew in scratch runs of the macro (A0: 1.4 uA in its flip-flop, 1.8 in its address buffer and 5.0
in the row selects; A1: 1.4, 1.9 and 1.8 in the pair decode; A3: 1.4, 3.7, 5.3 and 1.7), it ranked
first the order that writes row 0 and reads rows 15 and 14, on which A1, A2 and the block change
on every access. The scratch runs are copies of the supply run's macro with VDDP split by block and
by decoder group, host inputs from PWL sources, at tt (schematic blocks, extracted column; not
committed): that order drew 251.69 uA,
rows 15 and 7 250.44 uA and row 0 alone 231.39 uA. The power bench now ends with eight busy pairs on
that order, six of them measured: 251.63 uA on the design as it was (`signoff sim ... power
--corner tt`, schematic blocks, extracted column), no read wrong. The code-7 pairs' window now ends just after an edge that starts an
access, as the other windows do, and reads 252.34 uA where it read 250.71 uA.

Cause, from the same scratch runs: current that grows with each address bit that changes. Against
row 0 alone, the busy order drew 4.7 uA more in the address flip-flops, 8.3 uA more in the address
buffers and their lines, 5.4 uA more in the row selects (their outputs and the keepers' complement
switch whenever A0 or the block changes) and 1.7 uA more in the pair decode; the array, the delay
chain, the block lines and the word-line drivers moved by 0.4 uA or less.

Fix, the second attempt at this row's address cost: smaller gates on the lines that an address
change switches. The pair decode's NAND3 goes from 0.84 um PMOS and 1 um NMOS to 0.42 and 0.42 um,
so A1 to A3 each drive 3.4 um of its gates in place of 7.4; the address buffers' line drivers go
from 2 and 1 um to 0.84 and 0.42 um; the row select's A and BOTH PMOS go from 1.68 to 0.65 um and
its BLOCK PMOS from 0.84 to 0.42 um. Its NMOS, which hold the output PMOS on while that PMOS feeds
the selected row's first stage, stay at 1.68 um. Three further changes were tried in this attempt
and left out, as each moved a trim figure that holds over its limit:

- the row select's output PMOS at 9 um in place of 12 (0.5 uA less in the scratch runs): the chain
  bench's first trim step at ss_cold went from within the budget to 171.0 mV;
- the block driver's BLOCK PMOS at 0.84 um in place of 2 (about 0.3 uA less), whose drain is on the
  driver's inner node, in the pulse's path: the first step at the crossing ss_cold_low_rc went from
  149.5 to 158.5 mV;
- the row select's NMOS at 0.65 um as well: 150.2 mV there.

Code 0 at that crossing is a part-pulse, and its split moved by up to 10 mV with the static sizes
alone (the chain deck of ss_cold_low_rc rerun on copies of its netlist, schematic blocks, extracted
column: 125.5 mV with the old decoder, 134.9 mV with
the new NAND3 and address buffers), so a first step within a few millivolts of 150 mV, as there,
can move either way with any change to the decoder.

Power run at tt after the fix (`signoff sim ... power --corner tt`, schematic blocks, extracted
column): 248.81 uA on the busy pairs,
246.61 uA on the walk, 235.19 uA on the row pairs and 251.68 uA at code 7, no read wrong, so the
row holds by 1.19 uA on the worst order found. The weighted search, with weights from scratch
runs of a version with the 9 um output PMOS (A0 6.9 uA a change, A3 10.2 uA), still ranks the busy
order first. In scratch runs of the busy pairs of rows 15 and 7, which change A0 within a block,
at ss_cold, fs_hot and sf_cold with the row select's small devices at 1 um, and at ss_cold with
them at 0.65 um as now (its NMOS too), no unselected word line rose above 15 mV, so each old row
select falls in time, and every read was right. The crossing
corners were rerun on the fixed design (Crossing corners): the largest trim step holds at the
three crossings where it held, code 0 at ss_cold_low_rc went from 125.5 to 134.9 mV (7.5%, within
a tenth), and the word-line edge, the dependable ratio and the power-up read are as they were.

In the CI run of 6f1a3c5 the row reads 248.81 uA (246.61 uA on the walk, 235.19 uA on the row
pairs, 251.68 uA at code 7), no read wrong, and every other row holds where it held. Against the CI
run of 0668f59 the block-select margin fell by 76 to 264 ps, to 343 ps at its least (ff_hot), as
the address and row-select lines settle later; trim_code0 fell from 161.2 to 149.9 mV at sf_cold
and from 96.2 to 95.9 mV at ss_cold, and trim_step_max moved from 203.6 to 203.7 mV at tt and from
171.8 to 171.5 mV at sf_cold. The search at ss_cold settled code 1 where it had settled code 2, so
the read access there is 3.074 ns (3.228 before) and the split 238.8 mV (371.5); model_split_error
is at most 11.1% (ss_cold), against 13.0% (sf_cold) before.

Wake time taken from Q's power-up
---------------------------------

In the CI run of 229edf2, with the NAND output latch, the wake bench gave 3.31 ns at fs_hot. Q came
up from the wake as 0xAAAA, the word of row 5 that the first read returns, and the bench took the
last crossing of each bit after PD's fall, which was the bits coming up at 13.8 ns. Fix: only
crossings after the read's edge count, and the bench fails when the read changes no bit. The host
also drives D with the inverse of row 5's word, as Q at fs_hot then came up as 0x0000; edge 2 writes
row 7 and edges 3 to 5 read rows 7, 9 and 12. The wake is now 22.0 to 24.1 ns over the five corners
(`signoff sim ... wake`, one run a corner).

Trim steps outside the budget
-----------------------------

The trim budget asks for code 0 below 60 mV and 80 to 150 mV a step at every corner. The chain
bench reads row 0 at each code through the real control and decoder. Attempts, at tt unless named:

1. Per-bit stages 1:2:4 and four copies of the bypass mux on the decoder's LATE line to cancel the
   chain's code-0 delay: code 0 gave 53 mV and the first step 191 mV, the later ones 117 to 128 mV.
   Over the corners code 0 ran from 0 (ff_hot, fs_hot) to 244 mV (sf_cold), as the mux copies and
   the chain's stages track the corners differently.
2. A current-starved ramp with switched unit capacitors, and a copy of the ramp with no capacitors
   on the LATE line: steps 124 to 151 mV at tt, 90 to 184 mV over four corners, and code 0 from 25
   to 155 mV. Not better over the corners, and it was dropped for attempt 1's chain.
3. With the block-gated lines and smaller pair gates of the power work, code 0 gives no pulse at
   tt and the first step is 254 mV, while the later bit-0 steps stay near 120 mV: the shortest
   pulses are lost in the pair gate and the driver, so the split is not linear in code near code 0.
   Over the corners (CI run of the chain bench): code 0 from none (tt, ff_hot, fs_hot) to 293 mV
   (sf_cold), steps from 80 mV (fs_hot) to 254 mV (tt).

A run of the chain deck with the inner nets probed (tt, attempt 3) shows why. The chain adds 80 ps
a code (294 ps at code 0, 857 ps at code 7), and the bitline splits at about 1.6 mV/ps, a cell
current near 85 uA into 53 fF. The 90 ps pulse of code 0 on the block lines only pulls the pair
gate's output to 0.23 V and the word line to 0.04 V; the 167 ps pulse of code 1 passes whole. So a
step of 80 to 150 mV is 50 to 94 ps, and code 0 below 60 mV needs a whole pulse under 40 ps, below
what the pair gate and the driver pass. With this cell current the budget is out of reach; it needs
a lower cell current or a larger bitline, which moves every other row. The rows stay on the pending
list with their worst figures.

Macro-level runs killed for memory
----------------------------------

In CI the whole-macro run ended with exit code -9 after 15 minutes. The kernel had killed it: the
kit's continuous models give every device its own copy of the binned model cards, so a run of the
whole macro holds 3 to 4 GB (3.1 GB seen in CI, 4.1 GB at most in a timed run at tt), and signoff
started one run a core. Fix: ``make check`` caps signoff's run count at the free memory over 5 GB.

Bitline loads of the margin-read capacitor's type moved the trim steps
------------------------------------------------------------------------

Making the bitline's added load MIM units, as the margin-read capacitor is, brought the schematic
bitline to 64 fF. The cell splits it more slowly, so each chain unit's delay gives less split: the
trim step fell to 65.8 mV at fs_hot with six starving legs a unit (CI run of the chain bench), under
the 80 mV floor. Fix: three legs a unit, which lengthens its delay by about half. On the extracted
column with eight loads (chain bench in the CI run of commit 604b343), the steps run from 86.1 mV
(fs_hot) to 235.0 mV (tt, the first step, as before).

Margin-read offset lost on the extracted column
-----------------------------------------------

With the column drawn and extracted, the margin bench gave 43.9 mV at tt against 73.0 mV on the
schematic, while a step of the plate alone moved the bitline split by 64.5 mV. Runs of the margin
deck on edited copies of the extraction, at tt: with every wiring capacitor removed, 89.8 mV; with
only the plate's couplings removed, 60.6 mV; with only the sense outputs' couplings to the
bitlines removed, 47.7 mV. The plate ran on metal2 beside SOB for 5 um (0.54 fF): its fall kicked
SOB down just before SAE, and what the reset device had not restored favoured reading a 1, against
the margin-read. The drawn wire also made each bitline about 10 fF heavier than the schematic's
estimate. Fix: the plate goes down on metal3, away from SOB, and its old metal2 track is a VSS
shield, so SOB keeps its static load (plate to SOB 0.22 fF); the bitline loads go from fifteen MIM
units to eight. On the extraction (margin bench in the CI run of commit 71846fc): 76.3 mV at tt,
74.9 at ss_cold, 72.6 at ff_hot, 63.9 at fs_hot and 68.2 at sf_cold.

Cell nodes named through the hierarchy
--------------------------------------

The benches set and read cells as xcol.xp0.q0 or xarray.xc0.xp0.q0. The extraction is flat, with
the pair's node named xp0_q0, and signoff maps only a name written out in a deck, not one built in
a control loop or reached through the array; the .ic lines gave syntax errors and the probes no
vector. Fix: the benches and bench/cell_state.py name the flat nodes (xcol.xp0_q0,
xarray.xc0.xp0_q0), since the column is always simulated as its extraction.

Status read at the stop time
----------------------------

In CI the macro bench gave no value at three corners: the measure of each status output at the last
time point ('find ... at=' the time where 'stop when' ended the run) found nothing. Fix: the deck
reads the last point of each vector directly.

Supply run over its time-out
----------------------------

The supply run of twenty writes and reads at each code had not finished after 20 minutes in CI.
Fix: four writes and four reads at each code; the current is the mean over eight cycles.

Whole-macro run over 20 minutes with the column extracted
---------------------------------------------------------

The macro bench at ss_cold, with the column extracted and its mode tests started the edge after
the search, took 24.9 minutes with six to eight other runs on the 8 cores (`signoff sim ... macro
--corner ss_cold`, timed with /usr/bin/time, peak 3.17 GB), and 26.5 minutes at tt; the review asks
for no run over 20 minutes. A 100 ns window of the run at ss_cold spends 83 of its 113 s of
transient time loading devices: 1000 accepted and 353 rejected points, 6000 iterations of about
14 ms each. Tried on that window or on the first 300 ns, each against the same deck:

1. A 1 ns step limit between accesses (tmax): 375 s instead of 411 s for 300 ns. Kept.
2. trtol 12, newtrunc, itl4 40 and 100: the same points and iterations as without them.
3. reltol 3e-3: 6% fewer iterations, but no fewer seconds (137 s against 135 s). Dropped.
4. chgtol 1e-13: 42% fewer seconds, but in a whole run at tt it moved the read access by 160 ps
   (2.237 to 2.397 ns), the split by 21 mV and the block-select margin by 26 ps. Dropped.

The schedule itself is what the function row asks for (a search, then a checkerboard and its
inverse on four rows in each of three modes). The macro keeps its 30-minute time-out, and the run
times of the CI run are in the README.

Block-select margin under 100 ps
--------------------------------

In the CI run of commit 71846fc the block-select margin (R17) was 21 ps at sf_cold and 95 ps at
ff_hot, against at least 100 ps; at sf_cold the word line started only once its row-select line had
risen. Each row-select line carries eight word-line drivers' select gates (13 um each) on 25 um of
metal2, and its inverter had a 2 um PMOS. Fix: a 6 um PMOS, and the stage before it doubled to
1.68 um. Rerun of the macro bench (one run a corner): 529 ps at sf_cold and 367 ps at ff_hot; the
supply run at tt drew 249.4 uA, 0.4 uA more.

Read-path model slow against the transistors
--------------------------------------------

The first model bench at tt gave 2.11 ns from the model against 2.447 ns from the whole macro at the
same code (13.8%, close to the 15% limit). With the macro's internal nets probed, its chain (START to
WLOFF) took 0.59 ns against 0.49 ns in the rows run, and its word line rose 90 ps later. Two causes:

- The rows run had VDDP from an ideal source. In the macro VDDP comes through the header and dips to
  1.71 V during an access at tt. Fix: the rows run wakes the periphery through the header, as the
  wake bench does.
- The macro-level decks run with the default trtol, which put the chain and the decoder about 70 to
  120 ps late against trtol=1 (the chain bench had found the same at code 0). Fix: the model's
  transistor read runs with trtol=1, which costs about 30% more run time. With it the macro's word
  line rose and fell within 7 ps of the rows run.

Model against transistors after both fixes: 2.170 against 2.234 ns at tt (2.9%), 3.118 against
3.247 ns at ss_cold (4.0%), in `signoff sim ... model` runs (schematic blocks, extracted column). The macro bench's worst read at
tt in the CI run of d810dd0 (2.238 ns at code 2) agrees with the model bench's trtol=1 read at the
same code (2.234 ns). We took that to mean the default trtol did the macro bench no harm, but the
macro bench had run at trtol 1 all along, because of its cosimulated sequencer (see "Macro bench at
trtol 1 without saying so").

Delay-chain units set by charge sharing, not by their legs
------------------------------------------------------------

The delay chain's unit was meant to be starved by three legs that copy the cell's access and
pull-down devices, so that its delay follows the cell current. In the model bench's rows deck at
ss_cold (schematic blocks, run by hand on an edited copy of its netlist), the
pull-down copies of all three legs typed at L 15 um instead of 0.15 um moved the word line's end
at code 1 by 0.1 ps. Probing unit 0 shows why: SLOW falls 69 ps after the unit's input, as its
charge shares onto LEG and the legs' junctions, and the restoring NAND, whose PMOS is four times its
stacked NMOS, trips on that first dip. The unit's delay is then set by the switch, the NAND and the
muxes, not by the legs, so the chain does not follow the cell current. This is part of why the trim
steps in millivolts move from corner to corner (Trim steps outside the budget). A unit whose legs
set the delay needs the SLOW node's swing to pass through the legs (a low-threshold restoring gate
and a small LEG node); it is not built, and the trim rows stay on the pending list.

Planted model fault
-------------------

The model's planted fault must be a slip in a block that gives the model its figures and must move
a model row. Each slip was typed into a copy of the netlist that signoff wrote for the model bench at
ss_cold, and bench/model.py was run on it by hand (schematic blocks, extracted column), against
3.118 ns and 4.0% clean:

1. One pull-down copy of the chain unit's legs at L 1.5 um for 0.15 um: each code's word line 18 ps
   longer, the model's access 3.137 ns, error 3.8%. The search chose code 1 as before. Not caught,
   for the reason in the entry above, and because the search takes up any slowing of the chain.
2. The header's main PMOS at L 2.5 um for 0.25 um: the model's access 3.344 ns against 3.676 ns from
   the transistors (9.0%). Not caught: the column run still has an ideal VDDP, so the model misses
   part of the slowing, but not 15% of it.
3. The PMOS that drives the LATE line's rising edge in the bypass-mux copy of the decoder
   (dec_mux_replica) at L 1.5 um for 0.15 um: the four copies delay LATE past the end of every code's
   word-line pulse at tt and at ss_cold, so no code raises the word line and the search around the
   model fails. Caught by model_search. This is the planted fault.

The read access itself (3.1 ns at ss_cold against 6 ns) moves little under any single slip of the
chain, because the search re-trims it, and the paths after SAE are gates with small loads.

That fault was replaced, because it stopped the macro as well as the model (design review R29). Each
slip below was typed into a patched copy and run through the model bench by hand:

4. A tenfold length on any device of the output bit adds at most 1.6 ns to Q at ss_cold, short of
   6 ns. L 15 um on the Q driver, or 5 um on its 1.68 um fingers, is outside the kit's pfet_01v8
   bins, and ngspice stops on its parameter check.
5. The SAE stage's pull-up PMOS at L 1.5 um for 0.15 um (all nine stages are this cell): SAE comes
   about 5 ns late at tt, after the word line is off, so the split is kept. A macro-bench run at tt
   on the patched copy read all 24 words right, with a read access of 7.27 ns. The model bench gave
   7.20 ns against 7.25 ns from the transistors, so model_read_access fails and the model follows
   the change. At ss_cold SAE is still high at the next edge and every other access is lost. This
   is the planted fault.

Under that fault at ss_cold the rows run's 12 ns window missed SAE and the bench stopped with an
error, and a stopped bench leaves the row with no value, so the fault would not have been caught.
The window now reaches the next edge, and a missing SAE leaves the model untimed, which fails the
model's rows on a missing figure.

CI past its limit on a slower machine
-------------------------------------

The CI run of 1e805ca took 68 minutes and 330 CPU-minutes here. On another machine of the same kind
every run took 1.6 to 2.8 times as long, all five whole-macro runs reached their 30-minute time-out,
and the whole run passed the landing's 120 minutes (design review R33). We measured the unchanged
macro bench at tt on this machine first (a copy of the run folder that signoff wrote, with the
simulated time logged against the wall clock):

- Alone on the 8 cores: 19.9 minutes (1187 s of CPU), 3.17 GB at most, 1190 ns simulated with the
  schedule starting at edge 10. The operating point took 28 s, power-down, wake-up and the search
  (edges 0 to 9) 111 s, and the schedule the rest: 365 s for the normal-mode steps, 366 s for the
  high-speed steps and 320 s for the dependable steps, 20 to 23 s a cycle.
- The first 300 ns of the same deck took about 234 s alone and 317 to 333 s as one of six copies at
  once, 1.36 to 1.42 times as long. Each run holds over 3 GB, so the six share the memory bandwidth.
- In those 300 ns ngspice took 3348 time points and rejected 1116 more, with 19954 iterations (4.5 a
  point). Loading the devices took 203 s of the 285 s of transient time, and factoring 39 s.
- The extracted column costs 18% against its schematics: 322 s against 273 s for the same 300 ns
  side by side, with 148906 matrix entries against 101844.

The fixes are in the entries below ("Operating points of the array benches", "Step limits of the
short benches", "Macro bench at trtol 1 without saying so", "Model runs behind the header"). The CI
run of 24825b8 on a clean clone took 50 minutes and 197 CPU-minutes of runs, with the macro at
sf_cold the longest run at 16.5 minutes (13.3 alone). That misses the aims of 45 minutes, 165
CPU-minutes and 12 minutes a run, which stay on the pending list. The planted SAE-stage fault adds
another 15 minutes of wall clock after the rows, as it reruns the model bench at every corner and
its run at sf_cold took 8.2 minutes.

Model split above the transistors
---------------------------------

The new split row (the model's split at SAE against BL - BLB of the far column in the whole-macro
read, design review R28) read 11.5% at tt and 10.9% at sf_cold with the block runs as they were,
the model high (393 against 352 mV at tt). With the column and margin runs behind the header, SAE
through the control's stages into sixteen columns' load, the rows run at 20 ns and a read that
starts awake, it reads 7.6 to 9.7% at the five corners (`signoff sim ... model`, one run a corner).
The model is still high at every corner, and the cause of the rest is not isolated.

The awake read also depends on the control's flip-flops at the start: left free, the read at tt
gave 2.259 ns, and held at Q = 0 it gave 2.237 ns against 2.234 ns from the old wake-up deck. The
deck holds them at 0.

Model runs behind the header
----------------------------

The header's 80 devices took the margin run at tt from 13.5 s to 18.9 s. Starting the read 0.8 ns
earlier brought it to 16.1 s, KLU to 15.1 s and device bypass to 13.6 s. Bypass moved the offset by
0.07 mV (76.20 to 76.27 mV at tt, trip 2.87 to 2.90 mV).

The awake whole-macro read takes 84 to 101 s at four corners against 173 to 250 s for the wake-up
deck it replaced. At sf_cold its operating point needs about 250 s of dynamic gmin stepping, against
88 s for the old start with VDDP down, so the model bench takes 6.5 minutes there. gshunt 1e-12 gave
232 s, and itl1 500 and source stepping alone were slower. Two sets of extra initial conditions
(mid-rail stack nodes, then every bitline and sense output) were stopped after 1.5 and 2.5 minutes
without a result, so they are not proven either way.

Operating points of the array benches
-------------------------------------

At sf_cold the chain bench spent 7.3 of its 10.0 minutes on the operating point, and the bitline
bench 3.0 of 5.6. Each operating-point iteration clears the matrix row of every .ic node, about
0.3 s an iteration against 8 ms in the transient, and direct Newton fails there, so gmin stepping
ran about 1300 iterations. The bitline and column-read decks also ran on ngspice's default solver.

- The array benches set only the high node of each cell and start with gmin stepping (noopiter).
  KLU in the bitline and column-read decks gave every record the same at tt in 126 s instead of
  229 s.
- In the chain bench the control's flip-flops settled near 0.80 V at sf_cold, with PREB at 0.76 V
  and WLEN at 0.65 V, and the code-0 read at edge 1 inherited what was left of that. They now start
  cleared by .ic: the run at sf_cold took 3.5 minutes instead of 10.0, and trim_code0 there reads
  229.1 mV instead of 215.4 mV (SAE at code 0 rises 8.4 ps later from the clean start). The row
  was unmet before and stays on the pending list. At tt the figures moved by under 3.2 mV.

Step limits of the short benches
--------------------------------

The bitline decks' 2 ps limit held a run to 3000 points over sixteen extracted columns. At tt a
10 ps limit moved the word-line edge from 29.74 to 32.57 ps, and device bypass moved the ratio by
0.001 for 11% less time, so both were dropped. A 4 ps limit moves the edge by 0.08 to 0.47 ps
(0.24 ps at ss_cold, nearest its 40 ps limit), the ratio by 3e-4 and the skew by 0.01 ps at most,
over the five corners of both benches, and halves the transient.

The disturb and write-margin decks held their steps at 5 and 10 ps (5200 and 4000 points). Limits
of 50 and 100 ps with trtol=1 let the error check set the step on the edges. The disturb ratio of
one sample moved from 0.59487 to 0.59477, the worst of 40 from 0.630076 to 0.630081, and no written
cell changed state; a plain 20 ps limit moved the dependable peak by 0.15 mV and was dropped. The
write pulse of a write-margin sample moved from 3.8947 to 3.8920 ns.

Macro bench at trtol 1 without saying so
----------------------------------------

ngspice cuts trtol to 1 in any circuit with XSPICE devices ("Reducing trtol to 1 for xspice 'A'
devices" in the log), so the macro and supply decks, whose sequencer is cosimulated, never ran at
the default trtol of 7 that their comments gave. This is why trtol 12 changed nothing in the trials
of "Whole-macro run over 20 minutes with the column extracted". `set xtrtol=N` sets it, also
between a `stop` and a `resume`. Trtol 7 over a whole 250 ns window at tt ran 2.6 times faster but
put SAE 144 to 160 ps late and Q 116 to 185 ps late in every search read, so it was not taken.

The macro deck now runs in phases: the power-down and the wake before edge 2, and the high-speed and
dependable steps, at trtol 7; the search, block 0 and the first access of block 1, from which
every figure but the read count comes, at trtol 1. A first version also ran block 0's writes at
trtol 7, and at ff_hot the first read after them came out 30 ps late with 18.5 mV more split (1.753
against 1.783 ns): the state at the `resume` carried the error. Block 0 stays at trtol 1. Against
the same schedule at trtol 1 throughout, the final deck gave 1.754 against 1.753 ns, 323.41
against 323.46 mV and 371 ps both at ff_hot; at sf_cold a version with block 0's writes at 7 gave
2.746 against 2.745 ns and 517 ps both.

The schedule was also shortened within the plan's definition, from 48 steps to 45: the priming read
is gone (the search leaves 0x5555 on Q, so each group of reads starts with 0xAAAA and every Q still
toggles), block 1 changes mode once (three high-speed writes, one idle edge while BOTH1 falls, then
eight dependable reads covering both rows of each pair), step 0 falls on the edge after the search's
last access, and the run stops 1 ns after the last read is sampled. The supply, wake and power-up
decks step up to 1 ns between accesses, and the wake and power-up operating points start with gmin
stepping (direct Newton spent 47 s failing at tt). Alone, the macro bench took 12.1 minutes at tt
(19.9 before) and 13.3 at sf_cold, the supply run 8.5, the wake run 1.75 at tt (2.70 before).
Figures against the CI run of d810dd0: read access 2.237 against 2.238 ns at tt and 2.738 against
2.735 ns at sf_cold, split 358.5 against 359.25 mV at tt, block-select margin 465 against 468 ps
(the block change now follows a read of row 7, so every address bit flips), supply current
248.45 against 248.58 uA, wake 22.73 against 22.76 ns.

A middle setting was tried for the figure phases, trtol 2 and 3 in place of 1, in runs at tt,
ff_hot and sf_cold (trtol 2) and tt and ff_hot (trtol 3), five at once. Each run read all 24 words
right, but the measures at the first normal-mode read found no Q crossing in its cycle and ngspice
then stopped with a segmentation fault (exit -11), so the runs gave no figures and the setting was
dropped. The cause was not looked into further.

The supply run's 1 ns step between accesses was measured only together with the shorter start of
its schedule (248.58 against 248.45 uA at tt), so the share of each change in that 0.13 uA is not
known. In every macro and supply run the first stop (at 45 ns) is logged as "doAnalyses: Too many
iterations without convergence" before "tran simulation interrupted"; the later stops log "pause
requested", and each run resumes and finishes with all its reads right. We take the first message
to be ngspice's wording for that stop, without having checked its source.

Two other levers were measured and not taken: vntol 1e-4 (5% faster on a 195 ns window, figures
within 1 to 3 mV) and method=gear (slower than the trapezoidal rule). Moving the sequencer's 0.25 ns
output delay into the d_cosim model gave the same iterations and time, and stays for clarity.
