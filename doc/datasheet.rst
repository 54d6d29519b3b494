ardpairsram datasheet
=====================

ardpairsram is a 256-bit synchronous SRAM hard macro, 16 words of 16 bits, on SKY130. It is built on
the 7T cell pair: two 6T cells in adjacent rows of a column whose storage nodes are joined by two
NMOS ties under a control line. With the ties off every cell holds its own bit (normal mode). With
the ties on, both rows of a pair hold one bit, read either with both word lines (high-speed mode) or
with one word line, so that two pull-downs fight one access device (dependable mode). Each block of
eight rows has its own mode pins.

The macro contains a 16 by 16 array, a static NAND decoder, a precharge and equaliser, a latch sense
amplifier with a margin-read input and a write driver in each column, a current-starved delay chain
with a 3-bit trim that sets the sense-enable delay, output latches with drivers for 20 fF, and a
power-down header that turns the periphery off while the array keeps its data. It uses nfet_01v8 and
pfet_01v8 only and works from 1.62 to 1.98 V and -40 to 125 C.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V. The array, the tie buffers, the word-line clamps and the power-down flip-flop
       stay on VDD. The rest of the periphery runs on VDDP behind the header.
   * - CLK
     - in
     - a rising edge starts an access; 50 MHz, 50% duty
   * - CE
     - in
     - access enable, sampled at the CLK rise; low gives an idle cycle
   * - WE
     - in
     - 1 write, 0 read, sampled at the CLK rise
   * - A[3:0]
     - in
     - row address: A3 selects the block, A2 and A1 the pair, A0 the row of the pair
   * - D[15:0]
     - in
     - write data, sampled at the CLK rise
   * - Q[15:0]
     - out
     - read data, held until the next read; 20 fF load each
   * - TRIM[2:0]
     - in
     - sense-enable delay code, 0 fastest and 7 slowest, sampled at the CLK rise; fused in use
   * - MR
     - in
     - margin-read, sampled at the CLK rise; every sense amplifier works against reading a 1 (BL high)
       by 60 to 90 mV
   * - TIE0, BOTH0, TIE1, BOTH1
     - in
     - mode of block 0 (rows 0 to 7) and block 1 (rows 8 to 15), quasi-static
   * - PD
     - in
     - 1, sampled at the CLK rise, turns the periphery off; 0 wakes it at once

Modes
-----

.. list-table::
   :header-rows: 1

   * - mode
     - TIE
     - BOTH
     - words a block
     - word lines raised
   * - normal
     - 0
     - 0
     - 8
     - WL[2p+A0]
   * - high-speed
     - 1
     - 1
     - 4
     - WL[2p] and WL[2p+1]
   * - dependable
     - 1
     - 0
     - 4
     - WL[2p+A0]

TIE = 0 with BOTH = 1 is not specified. Paired data is always written in high-speed mode. Entering a
paired mode from normal mode loses the block's data, because the ties join cells that may disagree,
so the host rewrites the block in high-speed mode. Moving between high-speed and dependable mode
keeps the data, and so does leaving a paired mode (both rows then read the same word).

The cycle
---------

A, D, WE, CE, MR and TRIM are captured at the CLK rise, with a hold time of 0.2 ns. In a read the
precharge is released, the selected word line rises, and the delay chain starts. A tap of the chain
ends the word line after the trimmed delay, and the sense amplifiers fire a fixed delay later, once
the word line is below threshold, so that the split they resolve is frozen. The output latch takes
the value and drives Q, and the precharge returns. Q is valid at most 6 ns after the CLK rise at
every corner, and holds until the next read.

A write raises the word line with the write driver on. The word lines stay up for a self-timed
pulse of at least 2 ns that ends before CLK falls. Precharge and equalisation run whenever no access
is active.

Rules for the host
------------------

- Inputs are captured at the CLK rise. Drive them from registers on CLK.
- Mode pins change only after a CLK rise that sampled CE low, and are steady 10 ns before the next
  access to that block.
- After VDD comes up, the host gives one CLK rise with PD high and one with PD low before the first
  access.
- Power-down: the CLK rise that samples PD high carries no access and turns the header off within
  the cycle. The array keeps its data on VDD, and the word-line clamps and the control's reset hold
  while VDDP is down.
- Wake: PD low wakes the periphery at once, without CLK. An access may come on the first CLK rise
  after a CLK-high phase that follows PD's fall; with PD driven from a register on CLK that is the
  next rise. From PD's fall to the first valid Q takes at most 30 ns. Q is undefined after a wake
  until the first read. A read or write on the rise that samples PD high is ignored.

Trim search and fuse procedure
------------------------------

The sense-enable delay must let the bitline split grow past the sense amplifier's offset, with
margin, and no longer. The margin-read pin gives that margin. The host runs the search once in test
with ``rtl/trim_search.sv``, a synchronous block with an active-low asynchronous reset that sits
beside the macro in the host's logic.

#. The search asserts MR and writes 0x5555 to address 0 and 0xAAAA to address 1 in normal mode.
#. From code 0 upwards it reads both words back to back at each code, two cycles a code, and samples
   Q at the next CLK rise.
#. At the first code for which both words are right, it stops. The fuse code is that code plus one
   guard step, and done rises.
#. It raises fail instead when no code passes, or when the first pass is code 7, which has no guard
   step. Done or fail rises by cycle 20 after reset, and the search then releases MR.
#. The host fuses the fuse code into TRIM and runs with that code from then on.

Because the margin-read offset (60 to 90 mV) is larger than the latch's own offset, the guard step
on top of a margin-read pass leaves the normal-mode read with a split well above 100 mV.

Read-path model
---------------

``model/read_path.sv`` is a real-number model of a read that the host's logic and the trim search
can be simulated against. A normal-mode read takes

::

    t_read = t_decode + t_pulse(code) + t_sae + t_resolve(split) + t_out
    split = slope(mode) * (t_pulse(code) - t_onset)
    t_resolve = t_resolve,ref + tau * ln(split_ref / abs(latch input))

where the latch input is the split, signed by the stored bit, less the margin-read offset when MR
is on and the latch's own offset. The model bench (``bench/model.py``) takes every figure from block
runs at the corner, each behind the header as in the macro: the column alone (extracted), with SAE
through the control's own stages into sixteen columns' load, for the slopes, the onset, the latch's
resolve law and the output bit's delay (its slower edge), the margin bench's deck for the two
offsets, and the control, delay chain and decoder at the macro's 20 ns cycle, with the sixteen
columns' load taken from the extraction, for the decode delay, the word-line width of each code and
the delay to SAE. It then runs the trim search around the model to settle a code, and reads the
whole macro at that code. Two rows compare the model with that read: model_agreement (the access)
and model_split_error (the far column's split at SAE). In the CI run of the figure tables below
they gave 0.04 to 2.5% and 6.8 to 11.1% over the five corners, the model's split higher than the
transistors' at every corner.

Figures
-------

Every figure below is from one run, ``.ci/run`` on a clean clone of commit 6f1a3c5 (2026-12-26),
typed out from signoff's ``values.csv`` by ``bench/results_table.py``. Each cell is the worst value
at that corner, or the range where a row has two bounds. The corners are tt (1.80 V, 27 C), ss_cold
(1.62 V, -40 C, high resistance and capacitance), ff_hot (1.98 V, 125 C, low), fs_hot (1.62 V, 125 C)
and sf_cold (1.62 V, -40 C). The source column says where a figure comes from. "schematic,
extracted column" is a transistor-level run in which every block is its schematic and the column is
its extraction from the drawn layout (capacitance only). The model rows come from the real-number
model, whose figures come from block runs at that corner. The dependable rows are the worst of 40
mismatch samples at tt, 125 C and 1.62 V, and write_margin and read_upsets_fs_hot count errors over
40 samples at their corners. supply_current is the worst of three means of VDD current, in normal mode at the searched code,
with 20 fF on each Q and the host's buffers on a supply of their own: eight write and read pairs
that each write a row of 0 to 2 in block 0 and read it back; six pairs of an address walk over
rows 15, 0 and 3, in which each pair writes one row and reads the row that the pair before wrote,
so that every access changes the address, by eight bits in three accesses, across both blocks;
and six busy pairs that write row 0 and read rows 15 and 14 in turn, so that the address changes
by fourteen bits in four accesses, with A1, A2 and the block changing on every access (Design
failures, "Supply current on the busiest address order", says why this order). In all three,
every write flips all sixteen cells of its row and every read flips every bit of Q.

In this run the busy pairs give 248.81 uA, the walk 246.61 uA and the row pairs 235.19 uA, so the
row holds by 1.19 uA.

The column alone, its word lines from the decoder's schematics and the other fifteen columns'
extracted load:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - unit
     - tt
     - ss_cold
     - ff_hot
     - fs_hot
     - sf_cold
     - source
   * - column_highspeed_ratio (time from the selected word line's 50% rise to a 100 mV bitline
       split, high-speed over normal mode)
     - at most 0.65
     -
     - 0.570303
     - 0.562723
     - 0.58076
     - 0.547853
     - 0.589358
     - extracted column alone
   * - column_wordline_edge
     - at most 40
     - ps
     - 28.82
     - 36.58
     - 28.42
     - 35.06
     - 35.82
     - extracted column alone
   * - column_pair_skew
     - at most 5
     - ps
     - 0.02
     - 0.04
     - 0
     - 0.01
     - 0.03
     - extracted column alone

The macro:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - unit
     - tt
     - ss_cold
     - ff_hot
     - fs_hot
     - sf_cold
     - source
   * - function_tt
     - at least 24 and at most 24
     - reads
     - 24
     -
     -
     -
     -
     - schematic, extracted column
   * - function
     - at least 24 and at most 24
     - reads
     - 24
     - 24
     - 24
     - 24
     - 24
     - schematic, extracted column
   * - read_access
     - at most 6
     - ns
     - 2.127
     - 3.074
     - 1.679
     - 2.758
     - 2.613
     - schematic, extracted column
   * - bitline_split
     - at least 100
     - mV
     - 326.65
     - 238.78
     - 304.02
     - 212.18
     - 322.55
     - schematic, extracted column
   * - highspeed_ratio (the same ratio in the whole macro)
     - at most 0.65
     -
     - 0.570369
     - 0.562879
     - 0.580674
     - 0.54802
     - 0.589311
     - schematic, extracted column
   * - dependable_ratio
     - at most 0.7
     -
     - 0.645133
     -
     -
     -
     -
     - schematic, extracted column
   * - dependable_upsets
     - at most 0
     - cells
     - 0
     -
     -
     -
     -
     - schematic, extracted column
   * - wake
     - at most 30
     - ns
     - 22.6513
     - 24.1225
     - 22.0046
     - 23.4012
     - 23.3856
     - schematic, extracted column
   * - retention_current
     - at most 15
     - uA
     -
     -
     - 1.58568
     -
     -
     - schematic, extracted column
   * - supply_current
     - at most 250
     - uA
     - 248.807
     -
     -
     -
     -
     - schematic, extracted column
   * - margin_offset
     - at least 60 and at most 90
     - mV
     - 76.274
     - 74.168
     - 72.39
     - 63.53
     - 68.1
     - schematic, extracted column
   * - model_agreement
     - at most 15
     - %
     - 1.0424
     - 1.39439
     - 1.36298
     - 0.0398637
     - 2.45413
     - model against a whole-macro read
   * - model_read_access
     - at most 6
     - ns
     - 2.1075
     - 3.0316
     - 1.6529
     - 2.7583
     - 2.551
     - model, from block runs
   * - model_split_error
     - at most 15
     - %
     - 6.75394
     - 11.1401
     - 7.69725
     - 6.89052
     - 10.0591
     - model against a whole-macro read
   * - trim_bench
     - at most 0
     -
     - 0
     -
     -
     -
     -
     - RTL around the model (Verilator)
   * - trim_cases
     - at least 9
     -
     - 9
     -
     -
     -
     -
     - RTL around the model (Verilator)
   * - reset_test
     - at most 0
     -
     - 0
     -
     -
     -
     -
     - RTL (Icarus)
   * - flow_violations
     - at most 0
     -
     - 0
     -
     -
     -
     -
     - routed trim search (OpenROAD)
   * - flow_setup_slow
     - at least 0
     - ns
     - 7.0801
     -
     -
     -
     -
     - routed trim search (OpenROAD)
   * - flow_hold_slow
     - at least 0
     - ns
     - 0.5957
     -
     -
     -
     -
     - routed trim search (OpenROAD)
   * - flow_setup_fast
     - at least 0
     - ns
     - 8.8848
     -
     -
     -
     -
     - routed trim search (OpenROAD)
   * - flow_hold_fast
     - at least 0
     - ns
     - 0.0984
     -
     -
     -
     -
     - routed trim search (OpenROAD)
   * - wake_later_reads
     - at most 0
     - bits
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic, extracted column
   * - power_reads
     - at most 0
     - bits
     - 0
     -
     -
     -
     -
     - schematic, extracted column
   * - retention_data
     - at most 0
     - cells
     -
     -
     - 0
     -
     -
     - schematic, extracted column
   * - powerup_first_read
     - at most 0
     - bits
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic, extracted column
   * - wordline_edge
     - at most 40
     - ps
     - 28.57
     - 36.6
     - 28.38
     - 35
     - 35.79
     - schematic, extracted column
   * - pair_skew
     - at most 5
     - ps
     - 0.01
     - 0.04
     - 0.01
     - 0.02
     - 0.03
     - schematic, extracted column
   * - trim_code0
     - at most 60
     - mV
     - -2.21115
     - 95.8834
     - -2.50565
     - -1.97118
     - 149.868
     - schematic, extracted column
   * - trim_step_min
     - at least 80
     - mV
     - 117.98
     - 120.731
     - 120.605
     - 88.322
     - 116.66
     - schematic, extracted column
   * - trim_step_max
     - at most 150
     - mV
     - 203.706
     - 140.999
     - 175.402
     - 120.35
     - 171.49
     - schematic, extracted column
   * - wordline_off_at_sae
     - at most 300
     - mV
     - 0.11897
     - 0.15886
     - 0.624041
     - 0.178373
     - 0.186325
     - schematic, extracted column
   * - block_select_margin
     - at least 100
     - ps
     - 398
     - 478
     - 343
     - 563
     - 420
     - schematic, extracted column
   * - write_margin
     - at most 0
     - cells
     -
     -
     -
     -
     - 0
     - schematic, extracted column
   * - read_upsets_fs_hot
     - at most 0
     - cells
     -
     -
     -
     - 0
     -
     - schematic, extracted column
   * - model_search
     - at most 0
     -
     - 0
     - 0
     - 0
     - 0
     - 0
     - model, from block runs
   * - model_reads
     - at most 0
     - bits
     - 0
     - 0
     - 0
     - 0
     - 0
     - model, from block runs
   * - model_transistor_reads
     - at most 0
     - bits
     - 0
     - 0
     - 0
     - 0
     - 0
     - whole-macro read

Two rows are unmet: trim_code0 (code 0 leaves 144 mV at ss_cold and 219 mV at sf_cold, against
60 mV) and trim_step_max (the first step, up to 235 mV at tt, against 150 mV). The search still
settles a code with a guard step at every corner, and the split at SAE at the searched code is at
least 225 mV. Both rows stay on the project's pending list, with the analysis in the design
failures note.

Reported figures from the same run:

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - column area (column_area), bounding box of the drawn column
     - 320.33 um2
     - layout
   * - sense amplifier's offset sigma before trim (sense_offset_sigma), 40 samples at tt
     - 9.31 mV
     - schematic, extracted column
   * - read access at the 4 ns stretch (read_access_4ns), worst corner
     - 3.074 ns at ss_cold, met
     - schematic, extracted column
   * - dependable ratio at the 0.60 stretch (dependable_ratio_60)
     - 0.645, 23 of 40 samples over 0.60, missed
     - schematic, extracted column
   * - supply current at code 7 (supply_current_code7), tt
     - 251.7 uA
     - schematic, extracted column

The model bench's whole-macro read at tt (code 2, trtol=1) gives 2.130 ns, and the macro bench's
worst normal-mode read at the same code 2.127 ns.

Plots
-----

The plots are written by ``doc/plots.py`` from the output of the CI run named in each caption
(``make plots`` after a run of ``signoff/ardpairsram.toml``).

.. image:: read_tt.png

A normal-mode read at tt at the searched code: CLK, the far word line, BL and BLB of the far column,
SAE and one Q bit (model bench, transistor read of the whole macro).

.. image:: split_codes.png

The frozen split at SAE against the trim code at each corner (chain bench).

.. image:: dependable_ratio.png

The dependable ratio over its 40 mismatch samples at 125 C and 1.62 V (disturb bench, schematic).

.. image:: column_layout.png

The drawn column and two abutted columns (``make layout-picture``).
