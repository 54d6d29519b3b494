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

The run is `.ci/run` on a clean clone of commit 6f1a3c5 (2026-12-26), whose output ends with these
tables, typed out by `bench/results_table.py` from signoff's `values.csv`; each cell is the worst
value at that corner, or the range where a row has two bounds. Every block is simulated at
transistor level; the column is its extraction from the drawn layout (capacitance only) wherever
the last column says extracted, and the other blocks are their schematics. model_read_access,
model_search and model_reads come from the real-number model, whose figures come from block runs
at that corner; model_agreement compares its access with a whole-macro read at the model's code,
model_split_error its split at SAE with the far column's in that read, and
model_transistor_reads checks that read. The trim_bench, reset and flow rows come from the trim
search's RTL (Verilator around the model, Icarus) and its routed layout (OpenROAD), once; signoff
calls their netlist 'configured'. The dependable rows are the worst of 40 mismatch samples at tt,
125 C and 1.62 V; write_margin and read_upsets_fs_hot count errors over 40 samples. The planted
faults (margin-read on the wrong side, the missing bitline contact, the dropped guard step and the
SAE stage's long pull-up) were all caught in the same run.

The column alone (`signoff/column.toml`), word lines from the decoder's schematics and the other
fifteen columns' extracted load:

| row | limit | unit | tt | ss_cold | ff_hot | fs_hot | sf_cold | netlist (signoff) | column |
|---|---|---|---|---|---|---|---|---|---|
| column_highspeed_ratio | <= 0.65 |  | 0.570303 | 0.562723 | 0.58076 | 0.547853 | 0.589358 | layout | extracted |
| column_wordline_edge | <= 40 | ps | 28.82 | 36.58 | 28.42 | 35.06 | 35.82 | layout | extracted |
| column_pair_skew | <= 5 | ps | 0.02 | 0.04 | 0 | 0.01 | 0.03 | layout | extracted |

column_highspeed_ratio and highspeed_ratio are the time from the selected word line's 50% rise to a
100 mV bitline split, high-speed over normal mode.

The macro (`signoff/ardpairsram.toml`):

| row | limit | unit | tt | ss_cold | ff_hot | fs_hot | sf_cold | netlist (signoff) | column |
|---|---|---|---|---|---|---|---|---|---|
| function_tt | >= 24 and <= 24 | reads | 24 |  |  |  |  | schematic | extracted |
| function | >= 24 and <= 24 | reads | 24 | 24 | 24 | 24 | 24 | schematic | extracted |
| read_access | <= 6 | ns | 2.127 | 3.074 | 1.679 | 2.758 | 2.613 | schematic | extracted |
| bitline_split | >= 100 | mV | 326.65 | 238.78 | 304.02 | 212.18 | 322.55 | schematic | extracted |
| highspeed_ratio | <= 0.65 |  | 0.570369 | 0.562879 | 0.580674 | 0.54802 | 0.589311 | schematic | extracted |
| dependable_ratio | <= 0.7 |  | 0.645133 |  |  |  |  | schematic | extracted |
| dependable_upsets | <= 0 | cells | 0 |  |  |  |  | schematic | extracted |
| wake | <= 30 | ns | 22.6513 | 24.1225 | 22.0046 | 23.4012 | 23.3856 | schematic | extracted |
| retention_current | <= 15 | uA |  |  | 1.58568 |  |  | schematic | extracted |
| supply_current | <= 250 | uA | 248.807 |  |  |  |  | schematic | extracted |
| margin_offset | >= 60 and <= 90 | mV | 76.274 | 74.168 | 72.39 | 63.53 | 68.1 | schematic | extracted |
| model_agreement | <= 15 | % | 1.0424 | 1.39439 | 1.36298 | 0.0398637 | 2.45413 | schematic |  |
| model_read_access | <= 6 | ns | 2.1075 | 3.0316 | 1.6529 | 2.7583 | 2.551 | schematic |  |
| trim_bench | <= 0 |  | 0 |  |  |  |  | configured |  |
| trim_cases | >= 9 |  | 9 |  |  |  |  | configured |  |
| reset_test | <= 0 |  | 0 |  |  |  |  | configured |  |
| flow_violations | <= 0 |  | 0 |  |  |  |  | configured |  |
| flow_setup_slow | >= 0 | ns | 7.0801 |  |  |  |  | configured |  |
| flow_hold_slow | >= 0 | ns | 0.5957 |  |  |  |  | configured |  |
| flow_setup_fast | >= 0 | ns | 8.8848 |  |  |  |  | configured |  |
| flow_hold_fast | >= 0 | ns | 0.0984 |  |  |  |  | configured |  |
| wake_later_reads | <= 0 | bits | 0 | 0 | 0 | 0 | 0 | schematic | extracted |
| power_reads | <= 0 | bits | 0 |  |  |  |  | schematic | extracted |
| retention_data | <= 0 | cells |  |  | 0 |  |  | schematic | extracted |
| powerup_first_read | <= 0 | bits | 0 | 0 | 0 | 0 | 0 | schematic | extracted |
| wordline_edge | <= 40 | ps | 28.57 | 36.6 | 28.38 | 35 | 35.79 | schematic | extracted |
| pair_skew | <= 5 | ps | 0.01 | 0.04 | 0.01 | 0.02 | 0.03 | schematic | extracted |
| trim_code0 | <= 60 | mV | -2.21115 | 95.8834 | -2.50565 | -1.97118 | 149.868 | schematic | extracted |
| trim_step_min | >= 80 | mV | 117.98 | 120.731 | 120.605 | 88.322 | 116.66 | schematic | extracted |
| trim_step_max | <= 150 | mV | 203.706 | 140.999 | 175.402 | 120.35 | 171.49 | schematic | extracted |
| wordline_off_at_sae | <= 300 | mV | 0.11897 | 0.15886 | 0.624041 | 0.178373 | 0.186325 | schematic | extracted |
| block_select_margin | >= 100 | ps | 398 | 478 | 343 | 563 | 420 | schematic | extracted |
| write_margin | <= 0 | cells |  |  |  |  | 0 | schematic | extracted |
| read_upsets_fs_hot | <= 0 | cells |  |  |  | 0 |  | schematic | extracted |
| model_split_error | <= 15 | % | 6.75394 | 11.1401 | 7.69725 | 6.89052 | 10.0591 | schematic |  |
| model_search | <= 0 |  | 0 | 0 | 0 | 0 | 0 | schematic |  |
| model_reads | <= 0 | bits | 0 | 0 | 0 | 0 | 0 | schematic |  |
| model_transistor_reads | <= 0 | bits | 0 | 0 | 0 | 0 | 0 | schematic |  |

supply_current is the worst of three means of VDD current, in normal mode at the searched code,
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

Unmet and on the pending list: trim_code0 and trim_step_max (the analysis is in Design failures,
"Trim steps outside the budget" and "Delay-chain units set by charge sharing, not by their legs"). The run-time targets of half the CPU time and no run over 12 minutes are missed and
listed too (CPU time, below). The crossing corners
are run outside CI (Crossing corners); three of their rows miss and are listed as well.

Stretch and reported rows, which gate nothing, from the same run: read_access_4ns met (3.074 ns at
ss_cold); dependable_ratio_60 missed (0.645, 23 of 40 samples over 0.60); sense_offset_sigma
9.31 mV over 40 samples at tt; supply_current_code7 251.7 uA at tt; column_area 320.33 um2 (the
column's bounding box). All but column_area hold the extracted column.

## Running it

Two commands do all the set-up on a fresh machine with the tools below:

    make macro     # the main job: netlists, cosimulation library, then the whole macro at tt
    .ci/run        # what CI runs: packages, build, unit and logic tests, then `make check`

`make check` builds everything from source (`make layout` writes the column's GDS under build/),
runs the Python and Verilator tests, and then `signoff run signoff/column.toml` (the drawn column
alone: DRC, LVS, extraction and its read bench) and `signoff run signoff/ardpairsram.toml`, each
whole. Besides the transistor benches, the main configuration runs the read-path model's bench at every
corner (block runs, the trim search around the model and a whole-macro read at its code) and, once,
the trim search's Verilator bench around the model, its Icarus reset test and the kit's stock
OpenROAD flow; each of these is also a `make` target (`make trim-bench`, `make reset-test`,
`make flow`). `make crossings` runs the shortest bench of each block at four crossing corners,
outside CI, and `make plots` writes the datasheet's plots from the last run (it needs matplotlib).
A run of the whole macro holds over 3 GB (3.17 GB at most, timed at ss_cold), so
`make check` lets signoff start only as many runs at once as the free memory holds at 3.6 GB each
(`SIGNOFF_JOBS`). `.ci/run` then prints the run time of each bench and `signoff/pending`.

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45
with its Verilator code model, xschem, Verilator, Icarus Verilog, Magic, OpenROAD with Yosys and the
stock flow under `FLOW_HOME` (whose Python, `PYTHON_EXE`, needs yaml), and the SKY130 PDK under
`PDK_ROOT`. Only a run whose
last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list.

## Using the macro

The datasheet (doc/datasheet.rst) gives the pins, the cycle, the host's rules, the fuse procedure and
every figure with its source.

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
| cells/ | leaf cells as hand-drawn xschem schematics, each device with the reason for its size beside it |
| spice/ | the blocks above them: column, array (typed out by `spice/array_netlist.py`), decoder, delay_chain, control, io, and the top ardpairsram |
| layout/ | the column's layout as a Magic Tcl script, and the two-column netlist that its abutment check compares |
| crossings/ | the configuration of the crossing corners, run outside CI by `make crossings` (doc/corners.rst) |
| rtl/ | the trim search and its d_cosim wrapper |
| model/ | the real-number read-path model |
| flow/ | the trim search's configuration and constraints for the stock OpenROAD flow |
| bench/ | ngspice decks, their post scripts, the macro bench's sequencer, the model bench (`bench/model.py` with its decks and search top), and the runners of the trim bench, the reset test and the flow |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, Verilator and Icarus tests, planted faults |
| doc/ | datasheet and its plots (`doc/plots.py`), design review, design failures, crossing corners, the layout's picture |

The cosimulated sequencer and trim search use ports of 32 bits or less: ngspice's Verilator shim
loses the top bits of a wider port, so each wrapper has two input and two output vectors, in the order
that vlnggen lists them, which `make cosim` checks.

## CPU time

From the same CI run, as `.ci/run` prints it (`bench/run_times.py`): the wall-clock time of each
run, from its deck's start to its log's last line, or a command bench's start to its end. Each run
is one thread on a core of its own, six at a time (capped by memory) on 8 cores. The machine ran
faster than for the CI run of 0668f59 earlier that day: the margin bench, which holds the column
alone and did not change, took 10.2 against 15.0 CPU-minutes.

The whole CI run took 57 minutes of wall-clock time and its runs 195 CPU-minutes. The planted
faults took another 27 CPU-minutes and 18 minutes of wall clock after the rows, most of it the model
bench under the SAE-stage fault (10.9 minutes at sf_cold). That misses the aims of 45 minutes and
165 CPU-minutes, and the supply run (22.9 minutes, which now holds the busy pairs), the macro bench
(16.0 minutes at sf_cold) and the model bench (12.3 minutes at sf_cold) miss the aim of no run over
12. The time-outs are 90 minutes for the macro, 120 for the supply run and the model, 20 for the
wake and retention runs and 15 for the bitline, powerup and column runs, each over three times its
longest run in this CI run, faults included; on the slower machine of the CI run of 0668f59 the
supply run took 28.9 minutes with fewer pairs, and the model 36.2 minutes at sf_cold. What was
tried is in Design failures, "Macro bench at trtol 1 without saying so".

The column's configuration:

| bench | runs | total, min | longest run, min | longest at |
|---|---|---|---|---|
| column_read | 5 | 6.8 | 1.6 | sf_cold |
| all | 5 | 6.8 | 1.6 | column_read sf_cold |

The macro's configuration:

| bench | runs | total, min | longest run, min | longest at |
|---|---|---|---|---|
| bitline | 5 | 7.2 | 1.7 | sf_cold |
| chain | 5 | 19.0 | 6.3 | sf_cold |
| disturb | 80 | 7.5 | 0.2 | tt_temp_125_vdd_1.62_sample_18 |
| flow | 1 | 1.5 | 1.5 | tt |
| macro | 5 | 68.1 | 16.0 | sf_cold |
| margin | 45 | 10.2 | 0.3 | tt_sample_3 |
| model | 5 | 30.2 | 12.3 | sf_cold |
| power | 1 | 22.9 | 22.9 | tt |
| powerup | 5 | 6.5 | 1.6 | sf_cold |
| reset | 1 | 0.0 | 0.0 | tt |
| retention | 1 | 1.1 | 1.1 | ff_hot |
| trim_bench | 1 | 0.4 | 0.4 | tt |
| wake | 5 | 11.5 | 2.6 | ff_hot |
| write_margin | 40 | 8.6 | 0.3 | sf_cold_sample_5 |
| all | 200 | 194.7 | 22.9 | power tt |
