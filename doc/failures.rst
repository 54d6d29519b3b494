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
ss_cold went from 256 s to 121 s.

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
