Design review
=============

The plan was reviewed twice before design work, by reviewers who saw only the requirements and the
plan and worked concrete cases through it. The first review found R1 to R9; the plan was fixed before
any circuit was drawn. The second found S1 to S4 in the fixed plan. A review of the first circuit
found R10 to R17, before the column was drawn. R18 to R20 were found while the read-path model
was built, by runs of its bench. A reading of the landed design and of its CI run on a second machine
of the same kind found R28, R29 and R33. Each entry below is a case that
held for the plan, with the fix that the design carries and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Bitline at ss_cold with a 100 ps word-line edge and a 60 uA cell: the split is set by the ramp,
       and the high-speed ratio comes to 0.71, or 0.8 with a 20 ps pair skew.
     - high
     - Word-line edge under 40 ps at the far column; both word lines of a pair from one pair gate with
       matched drivers. A long access device was found to make the ratio worse (its channel charge works
       against the split), so the access is 0.42/0.40 and each bitline carries a MIM load to about 53 fF.
     - bitline bench at every corner (ratio, edge_ps, skew_ps); rows highspeed_ratio, wordline_edge,
       pair_skew.
   * - R2
     - ss_cold with margin-read at 60 mV and a 10 to 15 ps trim step: the guard step adds about 40 mV,
       the latch integrates past SAE and code 7 has no guard, so the searched code gives 40 to 100 mV.
     - high
     - The chain's WLOFF ends the word line before SAE, so the split is frozen; the trim search fails
       when the first pass is code 7 or no code passes.
     - macro bench (split_mv, code) at every corner; chain bench (split at every code, wl_at_sae_mv);
       trim_search self-check (thresholds 7 and none give fail).
   * - R3
     - Margin-read as a device imbalance, centred at 75 mV at tt: the input overdrive changes 1.8 times
       over the corners, so the offset runs from 53 to 97 mV.
     - high
     - Margin-read injects a fixed charge on BL: three 0.78 fF MOM capacitors stepped from VDDP to VSS,
       with a matching dummy load on BLB.
     - margin bench at every corner and 40 samples; row margin_offset; planted fault margin-read on the
       wrong side.
   * - R4
     - ss_cold with the threshold at code 7 and TRIM not registered: three cycles a code overrun cycle
       23, or the next TRIM lands inside the second read.
     - high
     - TRIM and MR are captured with A, CE and WE; the search reads twice back to back at each code and
       decides code 7 at cycle 18.
     - trim_search self-check at thresholds 0 to 7 and none (done or fail by cycle 20); macro bench
       prints the code.
   * - R5
     - ss_cold with ready at 10 ns and a CLK rise 9.9 ns after PD falls: that edge is refused and the
       read is valid near 33 to 36 ns; an edge inside the reset's recovery could half-take a write.
     - high
     - Superseded by S1: PD's fall starts the header at once, and the ready releases the control only
       while CLK is high, so no edge meets a half-released reset.
     - wake bench at every corner (a read on the first edge after PD falls, then a write and three
       reads); powerup bench.
   * - R6
     - A corner where no code passes with margin-read on: the search fails, TRIM stays 7, and every
       pattern read still passes, so good_reads would read 24.
     - medium
     - The sequencer counts reads only when done is 1, fail is 0 and TRIM equals fuse_code at cycle 24.
     - sequencer self-check (threshold 7 and no passing code give 0).
   * - R7
     - The dependable phase of the macro bench writes with TIE 1 and BOTH 0, so one access device fights
       both pull-ups of the pair.
     - medium
     - Block 1 is written in high-speed mode, idles one cycle while BOTH1 falls, then is read in
       dependable mode.
     - macro bench schedule; sequencer self-check (mode pins never move after an edge that samples CE
       high).
   * - R8
     - Disturb at tt, 125 C, 1.62 V with a cell ratio of 2 and ties of twice the pull-down: the
       dependable ratio comes to about 0.68.
     - medium
     - Cell ratio 2.67 and ties of four times the pull-down's W/L.
     - disturb bench, 40 samples at the row's condition; rows dependable_ratio, dependable_upsets.
   * - R9
     - The macro bench at ss_cold costs 21 to 42 minutes, and a whole CI run 36 to 50 minutes.
     - medium
     - A 5-cycle macro run at ss_cold was timed first: 256 s with KLU and a 0.2 ns step, 121 s with
       device bypass and reltol 2e-3 added. The macro-level decks use all four; faults sit on the margin
       row. A macro-level run also holds 3 to 4 GB, so ``make check`` caps signoff's run count at
       what the free memory holds.
     - CPU time of each bench in the README, from the CI log.
   * - S1
     - A host that drives PD from a register on CLK drops it 0.3 ns after an edge; the next edge only
       samples it and the read on the edge after is valid about 46 ns after PD fell.
     - high
     - PD's fall starts the header and the ready without waiting for CLK, and the ready releases the
       control while CLK is high, so the next edge carries any access.
     - wake bench, with PD from a kit flip-flop on CLK.
   * - S2
     - A high-speed write at edge 0, then CE and BOTH1 dropped 0.3 ns later: BOTH1 reaches the row
       select unsampled and only one word line rises; TIE rising after a normal access joins the cells
       during it.
     - medium
     - Mode pins change only after a CLK rise that sampled CE low, and are steady 10 ns before the next
       access edge. A write with one word line was run at all five corners and still flipped both tied
       cells within 1.1 ns, so the lost write does not occur here; a read joined mid-access still could.
     - sequencer self-check; the macro bench drives the mode pins from the sequencer's registers.
   * - S3
     - The power-down flip-flop has no reset and powers up at random: holding 1 loses the trim search's
       first write, holding 0 skips the control reset.
     - high
     - The power-down flip-flop is cleared whenever PD is low, and the host gives one CLK rise with PD
       high and one with PD low before the first access; the macro bench starts with this sequence.
     - powerup bench at every corner, from both states (awake with an access in flight, and powered
       down with VDDP collapsed).
   * - S4
     - Binary-weighted parallel starving legs: the pulse varies as the inverse of the leg current, so
       with code 0 under 60 mV the steps run from 10 to 240 mV and the guard step can be 24 mV.
     - high
     - Each trim bit has its own stages, weighted 1:2:4, so the chain delay is linear in code (about
       80 ps a code at tt). The split is not: pulses under about 120 ps are lost in the pair gate and
       the word-line driver, so code 0 gives no pulse and the first step is twice the others. Still
       open, on the pending list.
     - chain bench at every corner: split at every code; rows trim_code0, trim_step_min,
       trim_step_max, wordline_off_at_sae.
   * - R10
     - The margin-read capacitors were VPP capacitors that Magic does not extract, so the drawn column
       could not match its schematic and a missing contact could not fail LVS.
     - high
     - Margin-read and dummy capacitors are unit MIMs (cap_mim_m3_1, 1 x 1 um), which Magic extracts
       and netgen compares.
     - lvs of the column, alone and abutted; planted fault tests/faults/bitline_contact.patch fails it.
   * - R11
     - With a VPP margin-read capacitor and a MIM bitline load, the offset spreads 1.57 times over the
       passive crossings against the window's 1.5.
     - medium
     - The bitline's added load is eight of the same MIM units, so the capacitor and the added load
       move together; the drawn wire is the rest of the bitline.
     - margin bench at the five corners (row margin_offset) and at the crossings (Crossing corners).
   * - R12
     - Two columns at their pitch put the MIM loads' capm and bottom plates closer than the rules allow,
       which one column alone does not show.
     - medium
     - The layout script also builds two abutted columns; the plate's metal3 keeps 1.34 um from the
       next column's dummy capm.
     - drc of column_abutted in signoff/column.toml.
   * - R13
     - With the column extracted, mismatch rows, the column configuration and a trim search in the power
       run, CI grows past 75 minutes and the macro at ss_cold past its time-out.
     - medium
     - The macro's mode tests start the edge after the search's last access; the macro may step 1 ns
       between accesses; the margin bench steps 10 ps at most; the supply run has four writes and four
       reads a phase; the run count follows the measured peak memory of a macro-level run. Since
       R33 the macro bench runs its figure-free phases at trtol 7, the array benches start with gmin
       stepping from a lighter set of initial conditions, and the short benches' step limits follow
       recorded comparisons.
     - run times of every bench in the CI log (README, CPU time); the longest run is still over the
       aim (R33).
   * - R14
     - A word-line driver that drives one column's 4 fF has a fast edge and no pair skew, so the column
       alone reads a better ratio than the array's far column.
     - medium
     - bench/column_read.sp drives the drawn column's word lines through the decoder's pair gate and
       drivers, with the other fifteen columns' extracted word-line load, and reads the far column.
     - column_read at every corner in signoff/column.toml, printing edge_ps and skew_ps beside the
       bitline bench's.
   * - R15
     - The leaf schematics were grids of devices joined by labels, typed out from Python tables.
     - medium
     - Every leaf cell is drawn in xschem in its topology, with the reason for each size beside the
       device; the tables and their typesetter are gone.
     - lvs of the column against its four; the other netlists matched the typed-out ones device for
       device (netgen, and a comparison of every device's parameters) when they were redrawn;
       function rows at every corner.
   * - R16
     - The supply current was taken at code 7, away from the searched code of every other row.
     - medium
     - The supply run settles a code with the trim search, alternates writes and reads there, then
       repeats at code 7.
     - power bench: code, i_avg_ua (row supply_current), i_code7_ua (reported), read_errors.
   * - R17
     - That the addressed block's select lines settle before the word line rises was shown only by the
       function row.
     - medium
     - A project row at every corner: from the last of the block's select lines (even, odd, pair) to
       reach 90% at its far driver, to the word line's 10% point, at least 100 ps.
     - macro bench, first access of block 1 (schedule step 16); row block_select_margin.
   * - R18
     - Block runs on an ideal VDDP, and whole-macro reads with the default trtol, disagree by 14% at
       tt: the macro's VDDP dips to 1.71 V behind the header, and the default trtol puts the chain
       and the decoder 70 to 120 ps late.
     - high
     - The model's rows run wakes the periphery through the header; its transistor read runs with
       trtol=1. The macro bench has a cosimulated sequencer, and ngspice cuts trtol to 1 in any
       circuit with XSPICE devices, so its reads ran at trtol=1 too (found later, see Design
       failures, "Macro bench at trtol 1 without saying so"); at tt its worst read agreed with the
       model's read within 4 ps in the CI run of d810dd0.
     - model bench at every corner (rows model_agreement, model_read_access).
   * - R19
     - The delay chain's unit does not follow the cell current: its legs' pull-down copies at
       L 15 um move the word line's end by 0.1 ps at ss_cold, as SLOW's first dip from charge
       sharing trips the restoring NAND.
     - medium
     - None yet. A unit whose legs set the delay needs a low-threshold restoring gate and a small
       LEG node; the trim rows that this moves stay on the pending list.
     - chain bench (trim_code0, trim_step_min, trim_step_max); Design failures, "Delay-chain units
       set by charge sharing, not by their legs".
   * - R20
     - The planted model fault of the plan, a starving leg typed ten times too long, moves the
       model's access by 19 ps at ss_cold: the search re-trims any slowing of the chain, and the
       legs do not set the unit's delay (R19).
     - low
     - Superseded by R29. The first fault in its place, a slip in the decoder's LATE-line mux copy,
       removed every code's word-line pulse, so the macro stopped working as well.
     - fault tests/faults/sae_stage_long_pullup.patch on model_read_access (R29).

   * - R28
     - The model's CLK-to-SAE time is measured whole in its rows run, so its split reaches the access
       only through the latch's logarithm: a slope 3.5 times low moves the searched code from 1 to 3,
       and the transistor read at that code still agrees. The column and margin runs had an ideal
       VDDP, the rows run a 10 ns cycle, SAE the load of one column, and the output delay was the
       mean of Q's two edges.
     - high
     - A project row compares the model's split at SAE with BL - BLB of the far column at SAE in the
       same whole-macro read at the model's code. The column and margin runs are behind the header,
       the rows run at 20 ns, SAE comes through the control's own stages into the column and fifteen
       copies of its extracted SAE load, and the output delay is the slower Q edge.
     - model bench at every corner; row model_split_error.
   * - R29
     - The planted model fault removed every word line, so the model bench stopped before its read
       and the macro's own rows failed with it. No fault showed a model figure following a working
       circuit's change.
     - medium
     - The fault types the SAE stage's pull-up PMOS at L 1.5 um. In a macro-bench run at tt on a
       patched copy all 24 reads were right, with a read access of 7.27 ns, and the model's access
       followed it to 7.20 ns (7.25 ns from the transistors). At ss_cold the same slip loses every
       other access, which the fault's notes say.
     - fault tests/faults/sae_stage_long_pullup.patch on model_read_access.
   * - R33
     - The CI run of 1e805ca, six runs at once, took 2 h 05 min and 622 CPU-minutes on another
       machine of this kind against 68 minutes and 330 CPU-minutes here. Every bench ran 1.6 to 2.8
       times slower, all five whole-macro runs and the chain run at sf_cold hit their 30-minute
       time-outs, and the macro's rows had no value.
     - high
     - Measured first: a whole-macro run alone took 19.9 minutes at tt and ran 1.4 times slower as
       one of six. The macro bench had run at trtol 1 all along (ngspice cuts it for XSPICE
       devices); it now runs the phases that give no figure at trtol 7 and a schedule of 45 steps.
       The array benches' operating points start with gmin stepping, the bitline decks use KLU and a
       4 ps step, and the disturb and write-margin decks let trtol 1 set the step. The CI run of
       24825b8 took 197 CPU-minutes, with the macro at sf_cold the longest run at 16.5 minutes, so
       the aims of 165 CPU-minutes and 12 minutes a run are missed and listed as pending. Time-outs
       are at least three times each run's longest in that CI run.
     - run times of every bench in the CI log (README, CPU time); Design failures, "CI past its limit
       on a slower machine" and "Macro bench at trtol 1 without saying so".
   * - R34
     - Runs of the landed design with writes flipping every cell and reads flipping all of Q drew
       259 uA at tt.
     - medium
     - NAND output latch with one driver; the delay chain idles on writes.
     - power bench, row supply_current.
   * - R35
     - The datasheet had the host skip the rise after PD's fall, which puts the first read past
       30 ns, and gave highspeed_ratio no time origin.
     - low
     - Wake rule and PD pin follow the circuit; the ratio's origin stated.
     - wake bench (wake); bitline bench (highspeed_ratio).
   * - R36
     - Writes and reads that change the address on every access drew 257.7 uA at tt.
     - low
     - Each row-select line supplies its drivers' first stages, so only the selected row's switches.
     - power bench, address walk; row supply_current.
   * - R37
     - Writes and reads that change A1, A2 and the block on every access drew 251.6 uA at tt.
     - low
     - Smaller gates on the address and row-select lines, none in the word-line pulse's path.
     - power bench, busy pairs; row supply_current.
