# KAMRAM

KAMRAM is a 64-word by 4-bit SRAM hard macro in SKY130 for the always-on
domain of a wearable patch chip. It holds sensor samples through sleep at tens
of picoamperes a bit and wakes into full-speed 50 MHz reads within a few
clock cycles. The array is 16 rows by 16 columns of 6T cells, four words to a
row, bit-interleaved behind a 4:1 column mux. In power-down a PMOS header cuts
the periphery supply (VVDD), and an NMOS footer lets the array source (VSSA)
rise until the array's leakage balances a diode-connected clamp. The lift
reverse-biases the cell NMOS and cuts their drain-source voltage, while every
n-well stays on VDD. Every device is an nfet_01v8 or pfet_01v8, and a
SystemVerilog sequencer orders the power states.

One bit's column slice is drawn in Magic from the kit's device generators,
passes DRC, LVS and extraction alone, and goes back into the macro as its
extracted netlist, so every whole-macro bench and the bitline-split bench run
the extracted slice. Sense enable is timed by a replica bitline. A
real-number SystemVerilog model, fitted at each corner from block
simulations, stands in for the macro in chip-level benches, and the
sequencer has its own self-checking bench and goes through the stock
OpenROAD flow. The datasheet, doc/datasheet.rst, gives the block diagram,
pins, power states, timing and figures at every corner.

## 1 Read timing

Sense enable is timed by a replica bitline. kamram_replica holds a column of
the array's height in which three cells, each an access device on a
pull-down held on, discharge a line that carries the other 13 access drains,
the precharge and mux junctions and the extracted cell's wire. Its word line
is driven through a row NAND3 and a kamram_wldriver, as a real word line
is, and it fires on reads only. A skewed inverter trips when the replica
line has fallen by about 0.7 V, and SAE rises with that trip (RTRIP). SAE
falls nine long-L stages later and closes the output latch. A read's word
line falls three gates after the trip, because the WLEN driver is a NOR of
its gate and RTRIP. A write has its own timer of six long-L stages for its
word line and write enable. Every pulse also ends with CLK, and PCH_N stays
off while a word line or WREN is still up, so precharge never fights them.

A replica column was chosen over a chain of cell-loaded gates because the
replica discharges a bitline with the cell's own devices against the same
load, so the split at the trip follows the cell's read current and the
bitline capacitance across process, supply and temperature. A gate chain
tracks gate delay, which moves differently from the cell current at the
skewed corners. The split at SAE on the extracted slice is listed in
section 3.

Each row has four word lines, one for each column word, so an access raises
a word line only on the four columns that it reads or writes, one in each
slice. The twelve half-selected columns keep their bitlines at VDD. With one
word line a row, every access discharged one bitline of all 16 columns,
about 35 uA of the 181.5 uA that a write and a read at 50 MHz drew at tt,
and the timing levers alone left the macro above its 150 uA limit (failure
note 13). The row decoder gates WLEN by each column select (WLEN0 to WLEN3)
and gives every row and column word its own NAND3 and driver, so the word
line's path from the clock is as deep as before. Half-selected cells no
longer see a read during a write either. For the same reason only the
selected column word's bitline precharge turns off for an access
(kamram_pchgate), and the other twelve columns keep theirs on. In the slice each cell's word line
stops at the cell edge and reaches its column word's track, one of four
metal3 tracks a row across the array.

## 2 Layout

The drawn core is kamram_slice, one bit's column slice, drawn by
layout/kamram_slice.tcl from the kit's device generators with explicit
wires. Its blocks are stacked from the top: four precharge cells, the 4 x 4
array of cells (5.0 by 4.3 um, odd rows mirrored so that neighbours share
their rails and bitline contacts), the column mux, the data-line precharge
and the write driver. Each pair has its own word line on a metal3 track and
its own precharge gate line, so that the column select can gate both. The
sense amplifier sits beside the stack. Its input
pair, mirror and output stage with its replica are each a row of ABBA fingers
with a tied dummy at each end. `make layout` writes build/gds/kamram_slice.gds,
and `make plot` draws doc/kamram_slice.png from it.

The slice's own configuration, signoff/kamram_slice.toml, holds DRC (KLayout
and Magic), LVS, extraction, the bitline split on the extracted slice and a
planted layout fault. Its area is listed below from that configuration's run.

| Figure | Value | View |
|---|---|---|
| Slice bounding box | 2450.9 um2 | drawn |
| Area per bit, bounding box over 16 | 153.2 um2 | drawn |
| Cell pitch area | 21.5 um2 | drawn |

## 3 Results

The figures below come from the runs of one whole `signoff run
signoff/kamram.toml` in a clean clone of commit ebbd9c9, started by
`.ci/run` with an empty HOME, that had ended when this was written (section
5). A figure marked n/a had not been run yet. The whole-macro benches and read_split
simulate the extracted slice with the rest of the macro on the schematic,
junction areas and estimated wire loads, and the bit-cell and amplifier
benches simulate their schematic cells. The model row compares the
real-number model with a transistor run. Each row gives the worst corner and
the range over the five corners (tt 1.80 V 27 C, ss 1.62 V -20 C, ff 1.98 V 85
C, sf 1.62 V 85 C, fs 1.62 V -20 C). The datasheet lists every corner.

| Row | Limit | Worst | Corner | Range | View |
|---|---|---|---|---|---|
| function_tt, macro_rw bit errors | 0 | 0 | tt | 0 | extracted slice |
| function, macro_rw bit errors | 0 | 0 | all | 0 | extracted slice |
| retention, bit errors after 1 us power-down | 0 | 0 (4 of 5) | all | 0 (4 of 5) | extracted slice |
| wake, SLEEP fall to first correct Q | 100 ns | 63.8 ns | ss of 4 | 61.8 to 63.8 ns | extracted slice |
| read_access, CLK to Q at 50 %, 30 fF | 8 ns (stretch 5) | 3.98 ns | ss | 2.12 to 3.98 ns | extracted slice |
| pd_current, DC point in power-down | 3 uA (stretch 1) | 0.0052 uA | ff of 4 | 6.4e-06 to 0.0052 uA | extracted slice |
| active_current, write and read at 50 MHz | 150 uA | 147.8 uA | tt | tt only | extracted slice |
| read_snm, mean - 3 sigma of 50, 1.62 V | 60 mV | n/a | n/a | n/a | schematic cell |
| hold_snm at the lift, mean - 3 sigma of 50, 1.62 V | 100 mV | n/a | n/a | n/a | schematic cell |
| bl_split, DL - DLB at SAE 50 % | 50 mV | n/a | ss | ss only | extracted slice |
| sa_offset mean, 50 samples | none | n/a | ss | ss only | schematic amplifier |
| sa_offset sigma, 50 samples | none | n/a | ss | ss only | schematic amplifier |
| goal sense_margin_mv, split - abs(mean) - 4 sigma | 50 mV | n/a | ss | ss only | both |
| model_access, model against transistors | 15 % | n/a | n/a | n/a | model and extracted slice |
| seq_bench, failed checks | 0 | n/a | | | RTL and model |
| seq_reset, unknown outputs after reset | 0 | n/a | | | RTL and model |
| seq_setup_slack, slow and fast, 5 % derate | 0 ns | n/a | | | routed sequencer |
| seq_hold_slack, slow and fast, 5 % derate | 0 ns | n/a | | | routed sequencer |
| seq_route, routing violations | 0 | n/a | | | routed sequencer |

Every row that had run was met. The three planted faults (cell ratio, SAE
from the word-line delay tap, READY raised during wake) had not run yet in
that run; the second was caught by `signoff sim signoff/kamram.toml
read_split --corner ss` on a patched copy of the same commit (split
-0.27 mV against 50 mV). The model bench also compares the model's active
current with a whole-macro active_current run at tt. On the circuit before
its deck took the core's control-line wire (`signoff sim
signoff/kamram.toml model --corner tt` on commit 2239d68) the model
gave 125.95 uA against 147.82 uA (14.8 % low), and its deck with the wire
loads of commit ebbd9c9 gave 134.5 uA in a standalone ngspice run (9.0 % low); the whole run's figure is
n/a (n/a %).

The active current was split by `make power` on the circuit of commit
9020ec8, before the changes of failure note 13, when it was 181.5 uA. The
table below gives that run's groups, the groups of the plan's power budget,
for write and read cycles. They add up to 181.47 uA against 181.52 uA from
the plain active_current deck in the same run. The split of the present
circuit was started after the changes, but its run was stopped to give the
whole CI run its memory, so it has no figures yet. The plain deck of that
run gave 147.82 uA.

| Group | Write cycles | Read cycles | Average | Share |
|---|---|---|---|---|
| Bitlines, 16 columns | 35.95 uA | 34.53 uA | 35.24 uA | 19.4 % |
| Data lines and mux selects | 33.17 uA | 20.91 uA | 27.04 uA | 14.9 % |
| Sense amplifiers | 0.19 uA | 46.93 uA | 23.56 uA | 13.0 % |
| Precharge and clock drivers | 27.04 uA | 27.14 uA | 27.09 uA | 14.9 % |
| Input and output latches, 30 fF loads | 5.05 uA | 32.77 uA | 18.91 uA | 10.4 % |
| Decode, word lines, control, replica | 46.27 uA | 52.07 uA | 49.17 uA | 27.1 % |
| Rest: cells, wiring, header, footer | 0.95 uA | -0.01 uA | 0.47 uA | 0.3 % |
| Sum | 148.61 uA | 214.33 uA | 181.47 uA | 100 % |

The bitline split at SAE, the sense window and the read word line at ss
are listed below from `signoff sim signoff/kamram.toml read_split --corner
ss` on commit 2239d68, whose circuit ebbd9c9 keeps. The other corners have
not been rerun on this circuit. With the offset of sa_offset at ss (mean
-3.99 mV, sigma 27.74 mV, unchanged amplifier) the sense margin is
202.4 mV.

| Figure | ss |
|---|---|
| Split at SAE, DL - DLB | 317.4 mV |
| Split and SAOUT when the output latch closes | 819 mV, 1565 mV |
| SAE after CLK | 2.16 ns |
| SAE width | 1.66 ns |
| Read word-line width | 0.88 ns |

The power-down levels from the whole run are listed below. The hold current
is the average over the 1 us hold of macro_retention with CLK running. Both
benches set ngspice's gmin to 1e-15 S, far below the macro's own leakage
(failure note 14).

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Supply current, pd_current | 0.0633 nA | 0.00642 nA | 5.19 nA | 3.62 nA | n/a nA |
| VSSA lift, pd_current | 260.2 mV | 289.0 mV | 341.4 mV | 280.2 mV | n/a |
| Hold current, macro_retention | 4.8 nA | 4.7 nA | 5.5 nA | 7.3 nA | n/a nA |

## 4 Running

The project needs the tools below on PATH, as installed on the design
machine: `tclsh` (8.6), `make`, `git`, `patch`, `ngspice` (45, with XSPICE
d_cosim), `iverilog` and `vvp` (13), `magic` (8.3), `yosys` and `openroad`,
and `signoff`, which runs KLayout and Netgen for its layout checks. The
SKY130 kit is read from `$PDK_ROOT` and OpenROAD-flow-scripts from
`$FLOW_HOME`. `make plot` uses the KLayout Python module of `$PYTHON_EXE`,
and `make plots` uses matplotlib under `python3`.

A single bench is run at one corner with `signoff sim signoff/kamram.toml
BENCH --corner tt`. Run `make build` first, not only `make layout`, because
the whole-macro benches need the sequencer's compiled image in build/seq as
well as the slice's GDS.

`signoff` is the project's sign-off command. It runs every bench at every
corner of `signoff/kamram.toml` and holds each figure to the specification's
limits, and `signoff/kamram_slice.toml` judges the drawn slice alone. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item stands in `signoff/pending`.

The project's tests and the whole sign-off run, which `.ci/run` calls, run
with:

    make test

`make test` regenerates the core netlist and the bench stimuli and checks that
they equal the committed files, draws the slice, runs the tests of the SNM
extraction, the crossing scripts, the model bench's measurements, the
sequencer flow's report readers and the datasheet's butterfly squares,
prints `signoff/pending` and then runs `signoff run` on each configuration
in `signoff/`. The targets below run outside CI.

| Target | Runs |
|---|---|
| `make function` | macro_rw at tt, about 16 CPU minutes |
| `make layout`, `make plot` | the slice's GDS, and doc/kamram_slice.png from it |
| `make flow` | the sequencer through the stock OpenROAD flow, in build/flow |
| `make plots` | the datasheet's curves, doc/*.png, from fresh runs, about 16 CPU minutes |
| `make leakage` | the one-cell leakage sweep at ff 85 C 1.98 V |
| `make power` | active_current's supply charge split by block group and by write and read cycles at tt, with the plain deck beside it, about 25 CPU minutes |
| `make crossings` | every short bench at the crossings the corners leave out, recorded in doc/crossings.rst |
| `make read_split_mismatch` | read_split over 50 mismatch samples at ss and fs, recorded in doc/crossings.rst |

## 5 CI time

A whole `.ci/run` in a clean clone of commit ebbd9c9, with an empty HOME
and nothing else on the machine's 8 cores after its first minute, had run
for 52 minutes when this section was written and had not finished:
the model bench, read_split, sa_offset, the sequencer's benches, the faults
and the slice's configuration were still to come. The time of each run of
the kamram configuration that had ended is listed below, from the time
stamps of its run folder (command file to log). Each ngspice run is one
thread, so these runs add up to 365 CPU minutes.

| Bench | Runs | Time a run | Longest | Sum |
|---|---|---|---|---|
| macro_rw | 5 | 37.2 min to 41.0 min | ff | 194.2 min |
| macro_retention | 4 | 14.6 min to 17.4 min | ss | 61.9 min |
| hold_snm | 203 | 0 s to 26 s | tt | 40.7 min |
| read_access | 5 | 7.1 min to 7.4 min | sf | 36.3 min |
| pd_current | 4 | 4.4 min to 7.0 min | ss | 20.4 min |
| active_current | 1 | 6.9 min to 6.9 min | tt | 6.9 min |
| read_snm | 250 | 1 s to 5 s | tt | 4.7 min |

The runs listed already exceed architecture section 9's budget of about
120 CPU minutes for the 6T macro, and on a machine with two cores they alone
would take about 182 minutes, so the whole CI would not fit CI's limit of
120 minutes there. The pending list carries this (ci_cpu_budget). The bench
time-outs in signoff/kamram.toml were raised from this run's times.

Two changes cut the set-up of the runs without moving a figure.
macro_rw, read_access and active_current start from their storage seeds
with uic in place of a DC point of the sleeping macro that took about 326
iterations of about 0.5 s each (failure note 19), and sa_offset solves with
Sparse 1.3 in two sweeps, about a second a sample, where one sample took up
to 2.8 minutes (failure note 20). Against them, the gated word lines added
about 460 devices to the macro, a whole-macro ngspice run now holds about
2.5 GB, eight at once about 20 GB of the machine's 24, and macro_rw takes
about 37 to 41 minutes a corner in the whole run where it took 13 to 16
before. The sleeping macro's DC point in pd_current and macro_retention
became slower at the cold corners (failure note 26). read_access keeps its
TMAX of 50 ps, because 100 ps moved its figure from 2.709 to 2.761 ns at tt
where 25 ps gives 2.694 ns.

## 6 Open items

Everything not met or not built yet is listed in `signoff/pending`, which CI
prints. The design failures met so far, each with its cause and fix, are in
doc/failures.rst, the review findings with the test or run that covers each
are in doc/design_review.rst, and the runs at the corner crossings are in
doc/crossings.rst.

## 7 Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit a block; kamram_core.spice is generated by scripts/gen_core.tcl |
| layout | kamram_slice.tcl, the Magic script that draws the column slice |
| rtl | kamram_seq.sv, the power-down sequencer |
| model | kamram.sv, the real-number model of the macro |
| flow | configuration, constraints and run script of the sequencer's stock flow |
| benches | ngspice testbenches; benches/gen is generated by scripts/gen_core.tcl and scripts/gen_stimulus.tcl |
| benches/blocks | block benches run one at a time with `signoff sim benches/blocks/blocks.toml` |
| benches/crossings | the configuration of the mismatch run of read_split |
| benches/model | block decks that fit the model, and its Icarus read bench |
| benches/plots | decks and configuration of the datasheet's curves |
| scripts | Tcl generators, the SNM extraction, the layout and plot drivers and the make targets |
| signoff | the sign-off configurations, the specification's locked limits and the pending list |
| tests | script tests, their cases, the planted faults, and tests/seq with the sequencer bench |
| doc | datasheet and its plots, design review, failure notes and crossing runs |
