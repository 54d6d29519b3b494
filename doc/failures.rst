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
