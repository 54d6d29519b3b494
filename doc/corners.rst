Crossing corners
================

The five locked corners pair the slow process with 1.62 V and high resistance and capacitance,
and the fast process with 1.98 V and low ones. The specification's ranges also allow corners where
these cross, and there a figure can move further than at any locked corner. Before the corners are
closed, we run the shortest bench of each block once at four such crossings. This is done outside
CI with ``make crossings``, which runs ``signoff run crossings/crossings.toml``. That configuration
holds the main configuration's blocks and benches, and its rows repeat the limits of the
specification and of the project that those benches print.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
     - resistors and capacitors
   * - ff_hot_1v62
     - ff
     - 1.62 V
     - 125 C
     - typical
   * - ss_hot_1v62
     - ss
     - 1.62 V
     - 125 C
     - typical
   * - ss_cold_low_rc
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_high_rc
     - ff
     - 1.98 V
     - 125 C
     - high

.. list-table::
   :header-rows: 1

   * - block
     - bench
   * - column
     - margin, disturb
   * - decoder
     - bitline
   * - delay_chain
     - chain
   * - control, io, header
     - powerup

The margin-read offset must hold at the last two crossings in particular. With a margin-read
capacitor of another device type than the bitline load, the design review of the architecture
(R11, margin-read window at the passive crossings) found about 94 mV at ff_hot_high_rc and 60 mV at
ss_cold_low_rc by hand. The column now makes both of MIM units in a fixed proportion.

Results
-------

Every figure below is from the drawn column's extraction (capacitance only) with the other blocks'
schematics. The margin_offset row comes from ``make crossings SIGNOFF_JOBS=2``, that is ``signoff
run crossings/crossings.toml -j 2``, started on 2026-12-24 at 15:57 UTC in the tree that became the
commit after 64dc2fc (the plate of the margin-read capacitor on metal3, eight MIM loads a bitline);
the margin bench holds no decoder, chain or output bit, and it was not rerun. Every other row comes
from the tree with the lighter address and row-select gates (commit 6f1a3c5):
``signoff sim crossings/crossings.toml chain``, ``bitline``, ``disturb`` and ``powerup``, one run a
bench and a corner, on 2026-12-26. Bold figures miss their row.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - unit
     - ff_hot_1v62
     - ss_hot_1v62
     - ss_cold_low_rc
     - ff_hot_high_rc
   * - margin_offset
     - 60 to 90
     - mV
     - 68.4
     - **59.2**
     - **54.0**
     - **99.0**
   * - dependable_ratio
     - at most 0.70
     -
     - 0.604
     - 0.601
     - 0.603
     - 0.598
   * - dependable_upsets
     - 0
     - cells
     - 0
     - 0
     - 0
     - 0
   * - highspeed_ratio
     - at most 0.65
     -
     - 0.563
     - 0.550
     - 0.580
     - 0.565
   * - wordline_edge
     - at most 40
     - ps
     - 34.4
     - 38.4
     - 36.6
     - 28.4
   * - pair_skew
     - at most 5
     - ps
     - 0.01
     - 0.03
     - 0.04
     - 0.01
   * - trim_code0
     - at most 60
     - mV
     - -2.2
     - -2.2
     - **134.9**
     - -2.2
   * - trim_step_min
     - at least 80
     - mV
     - 101.6
     - 96.3
     - 117.5
     - 108.5
   * - trim_step_max
     - at most 150
     - mV
     - 141.5
     - 144.5
     - 147.9
     - **155.6**
   * - wordline_off_at_sae
     - at most 300
     - mV
     - 0.54
     - 0.11
     - 0.15
     - 0.70
   * - powerup_first_read
     - 0
     - bits
     - 0
     - 0
     - 0
     - 0

Three rows miss. Each stays in the crossing configuration and is listed in signoff/pending with
these figures. trim_code0 and trim_step_max miss at the locked corners too (Design failures, "Trim
steps outside the budget"). With the lighter address and row-select gates code 0 at ss_cold_low_rc
went from 125.5 to 134.9 mV and the largest step from 140.5, 142.9, 149.5 and 155.7 mV to 141.5,
144.5, 147.9 and 155.6 mV (Design failures, "Supply current on the busiest address order"). The
margin-read offset is treated below.

An earlier run of the schematic at commit 64dc2fc (six legs, the estimated wire loads) had the
smallest step at 70.6 mV at ss_hot_1v62; the two sections that follow come from it.

Trim step at the hot crossings
------------------------------

The smallest step falls with temperature. A sweep of the ss, 1.62 V crossing with typical
passives shows it (schematic at 64dc2fc, ``signoff sim crossings/crossings.toml chain bitline
--corner ss_hot_1v62 --at temp=-40,27``, with the 125 C figures from the run of that commit):
.. list-table::
   :header-rows: 1

   * - temperature
     - cell's time to a 100 mV split
     - SAE at code 7 less SAE at code 0
     - smallest step
     - largest step
   * - -40 C
     - 118 ps
     - 0.841 ns
     - 95.6 mV
     - 129.2 mV
   * - 27 C
     - 141 ps
     - 0.847 ns
     - 86.5 mV
     - 116.1 mV
   * - 125 C
     - 173 ps
     - 0.858 ns
     - 70.6 mV
     - 134.2 mV

The cell current falls by a third from -40 C to 125 C, but the chain's delay grows by only 2%, so
the split added by a code falls with it. The chain does not track the cell over temperature,
although its units are starved by copies of the cell's devices. A copy of the chain deck with the
inner nets saved (same corner, codes 0 and 1) shows where the tracking is lost. The starved node of
the first unit falls to 10% in 87 ps at -40 C and in 125 ps at 125 C, which follows the cell, but
the unit's output switches after 121 ps and 124 ps. The rest of the unit (its input edge and the
restoring stage with its load) is ordinary logic, which at 1.62 V is slower cold than hot, and it
cancels most of the ramp's change.

We propose to let the starved ramp set the unit's delay, with more capacitance on the starved node and
fewer legs, and a lighter restoring stage, so that the logic is a small part of each unit and the
leg count sets the step's level. The chain bench swept from -40 C to 125 C at ss and 1.62 V should
then show steps within a few percent of each other, before the corners are run again.

Code 0 at the cold crossing
---------------------------

At ss_cold_low_rc code 0 gives 189 mV. The sweep above gives 160 mV at -40 C, 82 mV at 27 C and none
at 125 C, with typical passives. The word-line pulse of code 0 is what WLEN's pulse leaves after the
decoder's LATE line (four copies of the chain's bypass mux) has held back its rise. In the copy of
the chain deck with its inner nets saved, that window is 163 ps at -40 C, and the word line rises
fully. At 125 C it is 124 ps, which the pair gate does not pass, so the word line stays under 1 mV.
Of the 39 ps between them, about 17 ps come from WLEN's own width (577 ps and 560 ps), about 17 ps
from the decoder's WLEN input stage, which widens the pulse by 20 ps cold and by 3 ps hot, and 6 ps
from the LATE line. So the window of code 0 sits on the shortest pulse that the pair gate and the
drivers pass, and temperature decides whether it writes.

We propose to build the LATE line from copies of the gates that end WLEN (the control's WLOFF
gate and the decoder's WLEN input stage), so that it tracks code 0's pulse, and set code 0's
window clearly under what the pair gate passes at every corner. That removes code 0's split but
not the larger first step, which needs the lower cell current or the larger bitline named in
Design failures, "Trim steps outside the budget".

Margin-read offset
------------------

The design review (R11) expected the offset to move only with VDDP, 1.22 times over the
crossings, once the margin-read capacitor and the bitline's added load were one device type. The
run above gives 54.0 to 99.0 mV, 1.83 times. Two causes are known. After the loads were cut to
eight units (Design failures, "Margin-read offset lost on the extracted column"), the MIM units are
about 22 fF of the bitline, and the drawn wire (24.5 fF at tt) and the devices about as much again;
these follow other corners than the MIM. And the plate still couples 0.22 fF into SOB, whose reset
device is a PMOS, so the offset also falls with the PMOS: 59.2 mV at ss_hot_1v62 against 68.4 mV at
ff_hot_1v62, both at 1.62 V and typical passives. A third is not explained yet: from ff_hot to
ff_hot_high_rc (both at 1.98 V and 125 C) the offset rises from 73.4 to 99.0 mV, where the charge
ratio predicts a small fall. The row stays in the crossing configuration and on the pending list.
