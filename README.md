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

RESULTS_TABLE

## Running it

Two commands do all the set-up on a fresh machine with the tools below:

    make macro     # the main job: netlists, cosimulation library, then the whole macro at tt
    .ci/run        # what CI runs: packages, build, unit and logic tests, then `make check`

`make check` builds everything from source, runs the Python and Verilator tests, and then
`signoff run signoff/ardpairsram.toml`, whole. `.ci/run` prints `signoff/pending` at the end.

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45
with its Verilator code model, xschem, Verilator and the SKY130 PDK under `PDK_ROOT`. Only a run whose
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
| cells/ | leaf cells as xschem schematics, typed out by `cells/typeset.py` from the device tables in `cells/*_cells.py` |
| spice/ | the blocks above them: column, array (typed out by `spice/array_netlist.py`), decoder, delay_chain, control, io, and the top ardpairsram |
| rtl/ | the trim search and its d_cosim wrapper |
| bench/ | ngspice decks, their post scripts, the macro bench's sequencer |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, Verilator tests, planted faults |
| doc/ | design review and design failures |

The cosimulated sequencer and trim search use ports of 32 bits or less: ngspice's Verilator shim
loses the top bits of a wider port, so each wrapper has two input and two output vectors, in the order
that vlnggen lists them, which `make cosim` checks.

## CPU time

CPU_TABLE
