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
     - power-down, sampled at the CLK rise; 1 turns the periphery off, 0 wakes it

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
- Wake: the CLK rise that samples PD low carries no access either. Within that cycle the header
  brings VDDP up in two steps, the bitlines precharge, and the control leaves reset while CLK is
  still high, so the next rise may carry any access. From PD's fall to the first valid Q takes at
  most 30 ns. Q is undefined after a wake until the first read. A read or write on either sampling
  edge is ignored.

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
#. It raises fail when no code passes, or when the first pass is code 7, which has no guard step.
   Done rises by cycle 20 after reset.
#. The host fuses the fuse code into TRIM, releases MR, and runs with that code from then on.

Because the margin-read offset (60 to 90 mV) is larger than the latch's own offset, the guard step
on top of a margin-read pass leaves the normal-mode read with a split well above 100 mV.

Figures
-------

RESULTS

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
