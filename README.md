# ardpairsram

ardpairsram is a 256-bit synchronous SRAM hard macro (16 words of 16 bits) on SKY130 for a duty-cycled
power-management chip. It is built on the 7T cell pair: two 6T cells in adjacent rows joined by two
NMOS ties, which gives a normal mode (one bit per cell), a high-speed mode (ties on, both word lines)
and a dependable mode (ties on, one word line). The sense-enable delay is set by a 3-bit trim code
that a margin-read search picks, and a power-down header turns the periphery off while the array
retains. Everything inside the macro is nfet_01v8 and pfet_01v8, from 1.62 to 1.98 V and -40 to 125 C.

```
             A[3:0] CE WE D[15:0] MR TRIM[2:0]        BOTH0 BOTH1    TIE0 TIE1       PD
                |         |        |   |                |     |        |    |          |
  CLK --> [control: input flip-flops, pulse timing] --WLEN--> [decoder + word-line drivers]   [header]
                |   |   |    |                           | WL[15:0]   |    |     VDD -> VDDP
                |   | PREB  WEN  START -> [delay chain, 3-bit trim] -> WLOFF, SAE   CTRL0 CTRL1
                |   |   |    |                           |            v    v      (always on)
                |   +---+----+--------> 16 x [column: 8 cell pairs, precharge, sense amplifier
                |                                  with margin-read, write driver]
                +----------------------------------------------> [output latches] --> Q[15:0]
```

## Results

Every figure below is from the schematic: transistor-level netlists of each block, with estimated
wire loads and no extracted layout. None comes from a model. The run is `.ci/run` on a clean clone of
commit d897649 (2026-12-24), whose output ends with this table, typed out by
`bench/results_table.py` from signoff's `values.csv`; each cell is the worst value at that corner,
or the range where a row has two bounds. The dependable rows are the worst of 40 mismatch samples at
tt, 125 C and 1.62 V.

| row | limit | unit | tt | ss_cold | ff_hot | fs_hot | sf_cold | from |
|---|---|---|---|---|---|---|---|---|
| function_tt | >= 24 and <= 24 | reads | 24 |  |  |  |  | schematic |
| function | >= 24 and <= 24 | reads | 24 | 24 | 24 | 24 | 24 | schematic |
| read_access | <= 6 | ns | 2.129 | 3.104 | 1.666 | 2.762 | 2.61 | schematic |
| bitline_split | >= 100 | mV | 386.14 | 314.31 | 341.65 | 219.67 | 472.68 | schematic |
| highspeed_ratio | <= 0.65 |  | 0.582808 | 0.573047 | 0.593745 | 0.557861 | 0.602362 | schematic |
| dependable_ratio | <= 0.7 |  | 0.63815 |  |  |  |  | schematic |
| dependable_upsets | <= 0 | cells | 0 |  |  |  |  | schematic |
| wake | <= 30 | ns | 22.5963 | 23.7655 | 21.9641 | 23.1391 | 23.1331 | schematic |
| retention_current | <= 15 | uA |  |  | 1.58107 |  |  | schematic |
| supply_current | <= 250 | uA | 258.065 |  |  |  |  | schematic |
| margin_offset | >= 60 and <= 90 | mV | 79.238 | 77.627 | 76.505 | 70.384 | 71.674 | schematic |
| model_agreement | <= 15 | % | no value | no value | no value | no value | no value | not run |
| model_read_access | <= 6 | ns | no value | no value | no value | no value | no value | not run |
| trim_bench | <= 0 |  | no value |  |  |  |  | not run |
| trim_cases | >= 9 |  | no value |  |  |  |  | not run |
| reset_test | <= 0 |  | no value |  |  |  |  | not run |
| flow_violations | <= 0 |  | no value |  |  |  |  | not run |
| flow_setup_slow | >= 0 | ns | no value |  |  |  |  | not run |
| flow_hold_slow | >= 0 | ns | no value |  |  |  |  | not run |
| flow_setup_fast | >= 0 | ns | no value |  |  |  |  | not run |
| flow_hold_fast | >= 0 | ns | no value |  |  |  |  | not run |
| wake_later_reads | <= 0 | bits | 0 | 0 | 0 | 0 | 0 | schematic |
| power_reads | <= 0 | bits | 0 |  |  |  |  | schematic |
| retention_data | <= 0 | cells |  |  | 0 |  |  | schematic |
| powerup_first_read | <= 0 | bits | 0 | 0 | 0 | 0 | 0 | schematic |
| wordline_edge | <= 40 | ps | 26.03 | 32.66 | 25.9 | 33.04 | 31.01 | schematic |
| pair_skew | <= 5 | ps | 0 | 0 | 0 | 0 | 0 | schematic |
| trim_code0 | <= 60 | mV | 0.204255 | 173.118 | 0.108579 | 0.00880063 | 293.353 | schematic |
| trim_step_min | >= 80 | mV | 105.808 | 97.852 | 119.277 | 80.124 | 110.68 | schematic |
| trim_step_max | <= 150 | mV | 253.917 | 140.15 | 206.532 | 130.184 | 184.711 | schematic |
| wordline_off_at_sae | <= 300 | mV | -0.0722516 | 0.0420812 | 0.341164 | 0.233245 | 0.0815392 | schematic |

The trim search settled on code 2 at tt, ff_hot and fs_hot, and on code 1 at ss_cold and sf_cold.

Unmet and on the pending list: supply_current (258.1 uA at tt, after three attempts), trim_code0
and trim_step_max (the analysis is in Design failures, "Trim steps outside the budget"). The rows
with no value are not built yet (the model, the trim bench, the reset test and the flow), and are
on the pending list too.

Stretch rows, which gate nothing: read_access_4ns met (3.104 ns at ss_cold); dependable_ratio_60
missed (0.638, 14 of 40 samples over 0.60); sense_offset_sigma 9.68 mV over 40 samples at tt;
column_area not measured, as the column has no layout yet.

## Running it

Two commands do all the set-up on a fresh machine with the tools below:

    make macro     # the main job: netlists, cosimulation library, then the whole macro at tt
    .ci/run        # what CI runs: packages, build, unit and logic tests, then `make check`

`make check` builds everything from source (`make layout` writes the column's GDS under build/),
runs the Python and Verilator tests, and then `signoff run signoff/column.toml` (the drawn column
alone: DRC, LVS, extraction and its read bench) and `signoff run signoff/ardpairsram.toml`, each
whole. `make crossings` runs the shortest bench of each block at four crossing corners, outside CI. A run of the whole macro holds over 3 GB (3.17 GB at most, timed at ss_cold), so
`make check` lets signoff start only as many runs at once as the free memory holds at 3.6 GB each
(`SIGNOFF_JOBS`). `.ci/run` then prints the run time of each bench and `signoff/pending`.

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45
with its Verilator code model, xschem, Verilator, Magic and the SKY130 PDK under `PDK_ROOT`. Only a run whose
last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list.

## Using the macro

### Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V; the array, the tie buffers and the power-down logic stay on VDD |
| CLK | in | rising edge starts an access; 50 MHz, 50% duty |
| CE | in | access enable, sampled at the CLK rise |
| WE | in | 1 write, 0 read, sampled at the CLK rise |
| A[3:0] | in | row: A3 block, A2:A1 pair, A0 row of the pair |
| D[15:0] | in | write data, sampled at the CLK rise |
| Q[15:0] | out | read data, held until the next read; 20 fF each |
| TRIM[2:0] | in | sense-enable delay code, 0 fastest, 7 slowest, sampled at the CLK rise |
| MR | in | margin-read, sampled at the CLK rise; works against reading a 1 by 60 to 90 mV |
| TIE0, BOTH0, TIE1, BOTH1 | in | mode of block 0 (rows 0 to 7) and block 1 (rows 8 to 15) |
| PD | in | power-down: 1 turns the periphery off at the next CLK rise, 0 wakes it at once |

| mode | TIE | BOTH | words a block | word lines |
|---|---|---|---|---|
| normal | 0 | 0 | 8 | WL[2p+A0] |
| high-speed | 1 | 1 | 4 | WL[2p] and WL[2p+1] |
| dependable | 1 | 0 | 4 | WL[2p+A0] |

### Rules for the host

- Inputs are captured at the CLK rise; drive them from registers on CLK.
- Mode pins change only after a CLK rise that sampled CE low, and are steady 10 ns before the next
  access edge. Paired data is written in high-speed mode; entering a paired mode from normal mode
  loses the block's data.
- After VDD comes up, give one CLK rise with PD high and one with PD low before the first access.
- PD high is taken at the next CLK rise, which carries no access. PD low wakes the periphery at once,
  and an access may come on the first CLK rise after a CLK-high phase that follows the wake-up; with
  PD driven from a register on CLK that is the next rise. Q is undefined after a wake until the
  first read.

### Trim search

`rtl/trim_search.sv` runs in the host's logic. It asserts MR, writes 0x5555 to address 0 and 0xAAAA
to address 1, then reads both back at codes 0, 1, 2 and so on, two cycles a code. The first code at
which both words read right, plus one guard step, is the fuse code. It raises fail when no code
passes or the first pass is code 7.

## Where things are

| path | contents |
|---|---|
| cells/ | leaf cells as xschem schematics: the column's four (bitpair, precharge, sense_amp, write_driver) drawn by hand, the others typed out by `cells/typeset.py` from the device tables in `cells/*_cells.py` |
| spice/ | the blocks above them: column, array (typed out by `spice/array_netlist.py`), decoder, delay_chain, control, io, and the top ardpairsram |
| layout/ | the column's layout as a Magic Tcl script, and the two-column netlist that its abutment check compares |
| crossings/ | the configuration of the crossing corners, run outside CI by `make crossings` (doc/corners.rst) |
| rtl/ | the trim search and its d_cosim wrapper |
| bench/ | ngspice decks, their post scripts, the macro bench's sequencer |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, Verilator tests, planted faults |
| doc/ | design review, design failures, crossing corners, the layout's picture |

The cosimulated sequencer and trim search use ports of 32 bits or less: ngspice's Verilator shim
loses the top bits of a wider port, so each wrapper has two input and two output vectors, in the order
that vlnggen lists them, which `make cosim` checks.

## CPU time

From the same CI run, as `.ci/run` prints it (`bench/run_times.py`): the wall-clock time of each
ngspice run, from its deck's start to its log's last line. Each run is one ngspice thread on a core
of its own (four at a time, capped by memory, on 8 cores), and in a timed run at tt its wall-clock
and CPU times agreed to 0.1 s in 357 s. The whole CI run took 68 minutes of wall-clock time and 238
minutes of CPU time. The longest run, the macro at ss_cold, took 28.6 minutes, close to the 30
minutes that a run may take; in the run before it took 25.8 minutes.

| bench | runs | total, min | longest run, min | longest at |
|---|---|---|---|---|
| bitline | 5 | 18.2 | 5.5 | sf_cold |
| chain | 5 | 23.4 | 10.0 | sf_cold |
| disturb | 40 | 14.4 | 0.6 | tt_temp_125_vdd_1.62_sample_14 |
| macro | 5 | 132.3 | 28.6 | ss_cold |
| margin | 45 | 24.8 | 0.7 | tt_sample_14 |
| power | 1 | 4.5 | 4.5 | tt |
| powerup | 5 | 6.7 | 1.7 | sf_cold |
| retention | 1 | 1.3 | 1.3 | ff_hot |
| wake | 5 | 10.2 | 2.8 | sf_cold |
