# KAMRAM

KAMRAM is a 64-word by 4-bit SRAM hard macro in SKY130 for the always-on
domain of a wearable patch chip. It holds sensor samples through sleep at tens
of picoamperes a bit with CLK stopped and wakes into full-speed 50 MHz reads
within a few clock cycles. The array is 16 rows by 16 columns of 6T cells,
four words to a row, bit-interleaved behind a 4:1 column mux. In power-down
a PMOS header cuts the periphery supply (VVDD), and an NMOS footer lets the
array source (VSSA) rise until the array's leakage balances a
diode-connected clamp. The lift reverse-biases the cell NMOS and cuts their
drain-source voltage, while every n-well stays on VDD. Every device is an
nfet_01v8 or pfet_01v8, and a SystemVerilog sequencer orders the power
states.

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
wires. It is pitch-matched to the four bitline pairs, and every block lies
within their 20 um. Its blocks are stacked from the top: four precharge
cells, the 4 x 4 array of cells (5.0 by 4.3 um, odd rows mirrored so that
neighbours share their rails and bitline contacts), the column mux, the
data-line precharge and the write driver side by side, and the sense
amplifier. Each pair has its own word line on a metal3 track and its own
precharge gate line, so that the column select can gate both.

The write driver and the data-line precharge sit between the mux and the
amplifier, not below it, because the data lines would otherwise run the
amplifier's 37 um height to reach them. A build that was not kept carried
the DL, DLB and VSS trunks through the amplifier to its foot on the drawing
of commit a973584; extracted (`signoff extract`) and run by read_split at
ss with the configuration of that commit, its data lines came to 20.0 and
18.0 fF with 385 mV of split, against 14.6 and 12.8 fF and 431 mV for the
order drawn. DL and DLB run mirror-symmetric
about a VSS shield from the mux's buses, which have a shield of their own,
down to the input pair, the amplifier's top row. The input pair, the mirror
and the output stage with its replica are each a row of ABBA fingers with a
tied dummy at each end, and the amplifier's metal3 trunks run over its rows.
`make layout` writes build/gds/kamram_slice.gds, and `make plot` draws
doc/kamram_slice.png from it.

`make centroid` reads that GDS with KLayout's Python module and proves the
common centroid of the input pair, the mirror and the output stage from the
drawn layers alone. It traces the nets of every finger, tells each side of a
group by its gate and drain nets, and requires the two centroids to agree
within 5 nm, every finger of a group to have one orientation, and a dummy
at each end of each row. `make test` runs it on the drawn slice and on a
copy with the planted AABB order, which must fail.

The slice's own configuration, signoff/kamram_slice.toml, lists the slice
and the blocks drawn inside it (bit cell, precharge, mux, write driver and
amplifier), each taken from the slice's GDS by name, for DRC (KLayout and
Magic), LVS and extraction. read_split includes the slice's drivers
(control, decoders, replica, latches, header and footer) as schematic
fixtures, so that its bitline split is judged on extracted netlists. The
configuration also holds the planted layout faults: the pair's gate on DLB,
caught by LVS, and the AABB order, caught by `make centroid`. The figures
below come from that configuration's run and from the extracted slice
(`signoff extract signoff/kamram_slice.toml kamram_slice`), on commit
b069806 (the CI run of section 5).

| Figure | Value | Target |
|---|---|---|
| Slice bounding box | 22.485 by 82.005 um, 1843.9 um2 | 1000 um2 |
| Area per bit, bounding box over 16 | 115.2 um2 | 62 um2 |
| Cell pitch area | 21.5 um2 | 8 um2 |
| Sense amplifier | 20.0 by 37.4 um, 748.9 um2 | |
| DL, DLB extracted capacitance | 14.33 fF, 12.78 fF | 15 fF each |
| DL to DLB | 0.88 fF | under 1 fF |
| Bitlines, each | 7.49 to 7.65 fF | |

The area targets of architecture section 9 are not met. The amplifier takes
41 % of the slice, because its mirror (24 um by 0.25 um a side) is sized
for the offset budget, and the cell has not yet been redrawn with shared
diffusions. About 0.34 fF of the data lines' coupling is where the mux's
DLB stubs cross the DL bus.

## 3 Results

The figures below come from the runs of one whole `signoff run
signoff/kamram.toml` in a clean clone of commit b069806, started by
`.ci/run` with an empty HOME (section 5). The whole-macro benches and read_split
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
| retention, bit errors after 1 us power-down | 0 | 0 | all | 0 | extracted slice |
| wake, SLEEP fall to first correct Q | 100 ns | 63.5 ns | ss | 61.7 to 63.5 ns | extracted slice |
| read_access, CLK to Q at 50 %, 30 fF | 8 ns (stretch 5) | 3.74 ns | ss | 1.97 to 3.74 ns | extracted slice |
| pd_current, DC point in power-down | 3 uA (stretch 1) | 0.0052 uA | ff | 1.3e-05 to 0.0052 uA | extracted slice |
| active_current, each word read back in the cycle after its write, a new far address a pair, data 0x5 and 0xA alternating, 50 MHz | 150 uA | 135.9 uA | tt | tt only | extracted slice |
| read_snm, mean - 3 sigma of 50, 1.62 V | 60 mV | 232.2 mV | sf | 232.2 to 363.3 mV | schematic cell |
| hold_snm at the lift, mean - 3 sigma of 50, 1.62 V | 100 mV | 434.6 mV | sf | 434.6 to 542.4 mV | schematic cell |
| bl_split, DL - DLB at SAE 50 % | 50 mV | 435.5 mV | ss | ss only | extracted slice, schematic SAE loads |
| slice_split (kamram_slice.toml), DL - DLB at SAE 50 % | 50 mV | 494.8 mV | ss | ss only | extracted slice and SAE loads |
| sa_offset mean, 50 samples | none | -4.0 mV | ss | ss only | schematic amplifier |
| sa_offset sigma, 50 samples | none | 27.7 mV | ss | ss only | schematic amplifier |
| goal sense_margin_mv, split - abs(mean) - 4 sigma | 50 mV | 320.5 mV | ss | ss only | both |
| model_access, model against transistors | 15 % | 2.74 % | ff | 0.50 to 2.74 % | model and extracted slice |
| seq_bench, failed checks | 0 | 0 | | | RTL and model |
| seq_reset, unknown outputs after reset | 0 | 0 | | | RTL and model |
| seq_setup_slack, slow and fast, 5 % derate | 0 ns | 3.65 ns | | | routed sequencer |
| seq_hold_slack, slow and fast, 5 % derate | 0 ns | 0.25 ns | | | routed sequencer |
| seq_route, routing violations | 0 | 0 | | | routed sequencer |

Every row was met, and each planted fault was caught: the cell ratio of
one by read_snm (15.8 mV at sf against 60 mV), SAE from the word-line delay
tap by bl_split (-0.54 mV at ss against 50 mV), READY raised during wake by
seq_bench (31 failed checks), and in the slice's configuration the pair's
gate on DLB by LVS and the AABB order by `make centroid`. The model bench
also compares the model's active current with a whole-macro active_current
run at tt: 125.96 uA against 135.87 uA (active_error_pct 7.3 %).

A pattern that changes the address at every access and inverts every bit
draws more than active_current's, above the specification's 150 uA at tt;
no bench here runs that pattern. Every current figure here, and the model's
idd_ua, is of the macro without the sequencer, which the benches run as
logic that draws no supply current.

The two split rows run the same deck on the same extracted slice. In
signoff/kamram.toml the three other slices' amplifiers, which load SAE in
the deck, are schematic cells; in signoff/kamram_slice.toml they are the
amplifier extracted from the slice's GDS, with 8.9 fF of wire each on SAE.
SAE then crosses 50 % 36 ps later at ss (2.113 against 2.077 ns after
CLK), and the split is 494.8 against 435.5 mV. The whole macro's slices
carry their extracted amplifiers, so the slice's configuration is the
nearer of the two. The goal is taken from bl_split.

The active current was split by `make power` on commit 7d93dc2, on the
first drawn slice (41 CPU minutes for both decks). On the slice with the
amplifier under the columns, whose whole run gives 135.9 uA, its metered
deck stopped at the 90-minute limit (`make power` on commit 8a112b1,
failure note 25), so no split of the present circuit is given. The table
gives the groups of the plan's power budget for write and read cycles,
against the plan's targets (architecture section 9). The
groups add up to 147.66 uA against 147.84 uA from the plain active_current
deck in the same run (-0.13 %). On the circuit of commit 9020ec8, before the
changes of failure note 13, the same split gave 181.47 uA.

| Group | Write cycles | Read cycles | Average | Share | Target | 9020ec8 |
|---|---|---|---|---|---|---|
| Bitlines, 16 columns | 10.97 uA | 5.81 uA | 8.39 uA | 5.7 % | 22 uA | 35.24 uA |
| Data lines and mux selects | 18.45 uA | 22.06 uA | 20.26 uA | 13.7 % | 8 uA | 27.04 uA |
| Sense amplifiers | 0.11 uA | 49.97 uA | 25.04 uA | 17.0 % | 8 uA | 23.56 uA |
| Precharge and clock drivers | 20.72 uA | 20.60 uA | 20.66 uA | 14.0 % | 20 uA | 27.09 uA |
| Input and output latches, 30 fF loads | 2.57 uA | 29.07 uA | 15.82 uA | 10.7 % | 20 uA | 18.91 uA |
| Decode, word lines, control, replica | 44.90 uA | 69.27 uA | 57.09 uA | 38.7 % | 25 uA | 49.17 uA |
| Rest: cells, wiring, header, footer | 0.79 uA | 0.01 uA | 0.40 uA | 0.3 % | | 0.47 uA |
| Sum | 98.52 uA | 196.80 uA | 147.66 uA | 100 % | 103 uA and 17 uA margin | 181.47 uA |

The sense amplifiers, the data lines and the decode and control group are
over their shares and the bitlines well under; the control block alone
takes 33.4 uA. Moving the amplifier under the columns (the next step) is
aimed at the data lines and the amplifier's window.

The bitline split at SAE, the sense window, the read word line and the
sense margin on the extracted slice are listed below at every corner. The
split comes from `signoff sim signoff/kamram_slice.toml read_split --corner
C` and the offset from `signoff sim signoff/kamram.toml sa_offset --corner C
--samples 50` (schematic amplifier), both on commit 8746686, whose circuit
and decks the CI run below has. The sense margin is the split less the
offset's magnitude and 4 sigma; the specification judges it at ss, where
the whole run's goal gives 320.5 mV from bl_split's 435.5 mV. The table's
split is slice_split's deck, with the extracted amplifiers on SAE.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Split at SAE, DL - DLB | 554.7 mV | 494.8 mV | 623.8 mV | 561.1 mV | 443.5 mV |
| Split when the output latch closes | 1062 mV | 1013 mV | 1130 mV | 1058 mV | 869 mV |
| SAOUT when the output latch closes | 1741 mV | 1574 mV | 1908 mV | 1562 mV | 1571 mV |
| SAE after CLK | 1.41 ns | 2.11 ns | 1.08 ns | 1.77 ns | 1.71 ns |
| SAE width | 1.15 ns | 1.65 ns | 0.91 ns | 1.50 ns | 1.35 ns |
| Read word-line width | 0.53 ns | 0.81 ns | 0.40 ns | 0.62 ns | 0.66 ns |
| Offset mean, 50 samples | -1.50 mV | -3.99 mV | -0.36 mV | -1.27 mV | -1.96 mV |
| Offset sigma, 50 samples | 21.47 mV | 27.74 mV | 18.35 mV | 22.01 mV | 20.56 mV |
| Sense margin | 467.4 mV | 379.8 mV | 550.0 mV | 471.8 mV | 359.3 mV |

On the first drawn slice the split at ss was 317.4 mV (CI run of commit
7d93dc2). The gain comes from the data lines (failure note 28) and from the
word lines, which no longer cross 29.25 um of periphery in each slice.

The power-down levels from the whole run are listed below, pd_current's
with CLK stopped. The hold current is the core's average over the 1 us hold
of macro_retention with CLK running, without the sequencer's flip-flops,
which switch while CLK runs and draw far more. A 1 us transient average
resolves only a few nanoamperes: at ss and fs it reads 4.8 and 4.5 nA
where the DC point gives 0.0127 and 0.0165 nA (failure note 27). Both
benches set ngspice's gmin to 1e-15 S, far below the macro's own leakage
(failure note 14), put 1 fS from every node to ground (failure note 26),
and take their DC point with the storage seeds held by switches that open
20 ps into the transient (failure note 27). The shunt adds tens of
picoamperes at the cold corners, where the macro's own leakage is a few:
pd_current at ss gave 0.0289 nA in the CI run of commit 7d93dc2 against
0.0064 nA in the run of commit ebbd9c9, which had no shunt. On the slice
with the amplifier under the columns it gives 0.0127 nA at ss; the cause
of that change was not traced.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Supply current, pd_current | 0.0813 nA | 0.0127 nA | 5.2 nA | 3.62 nA | 0.0165 nA |
| VSSA lift, pd_current | 259.6 mV | 284.5 mV | 341.4 mV | 280.2 mV | 289.1 mV |
| Hold current, core alone, CLK running, macro_retention | 4.8 nA | 4.8 nA | 5.5 nA | 7.4 nA | 4.5 nA |

## 4 Running

The project needs the tools below on PATH, as installed on the design
machine: `tclsh` (8.6), `make`, `git`, `patch`, `ngspice` (45, with XSPICE
d_cosim), `iverilog` and `vvp` (13), `magic` (8.3), `yosys` and `openroad`,
and `signoff`, which runs KLayout and Netgen for its layout checks. The
SKY130 kit is read from `$PDK_ROOT` and OpenROAD-flow-scripts from
`$FLOW_HOME`. `make plot` uses the KLayout Python module of `$PYTHON_EXE`,
and `make plots` uses matplotlib under `python3`, which the machine's
tool set does not hold (`pip install matplotlib`).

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
they equal the committed files, draws the slice, runs the tests of the core
generator, the SNM extraction, the crossing scripts, the model bench's
measurements, the sequencer flow's report readers, the datasheet's
butterfly squares and the common-centroid check, runs read_split at tt on
the schematic slice, prints `signoff/pending` and then runs `signoff run`
on each configuration in `signoff/`. The targets below run outside CI.

| Target | Runs |
|---|---|
| `make function` | macro_rw at tt, about 15 to 20 CPU minutes |
| `make layout`, `make plot` | the slice's GDS, and doc/kamram_slice.png from it |
| `make centroid` | the common-centroid check of the amplifier's matched rows on the slice's GDS |
| `make schematic` | pd_current at tt on the schematic slice (`BENCH=read_access` for another whole-macro bench), from build/schematic |
| `make flow` | the sequencer through the stock OpenROAD flow, in build/flow |
| `make plots` | the datasheet's curves, doc/*.png, from fresh runs, about 16 CPU minutes |
| `make leakage` | the one-cell leakage sweep at ff 85 C 1.98 V |
| `make power` | active_current's supply charge split by block group and by write and read cycles at tt, with the plain deck beside it, about 41 CPU minutes (both decks, on commit 7d93dc2); on commit 8a112b1 the metered deck stopped at its 90-minute limit |
| `make crossings` | every short bench at the crossings the corners leave out, recorded in doc/crossings.rst |
| `make read_split_mismatch` | read_split over 50 mismatch samples at ss and fs, recorded in doc/crossings.rst |

A whole-macro bench names the storage nodes of the slices inside
kamram_core as the extracted slice has them, and signoff maps hierarchical
names only where the deck itself instances a drawn cell. `make schematic`
therefore builds build/schematic, a view of the tree whose storage files
`gen_core.tcl --schematic` writes with the schematic slice's names, and
runs the bench from there with `--schematic`. read_split instances the
slice itself and runs in both views from the tree. In `--schematic` runs
signoff writes kamram_senseamp (read_split) or kamram_bitcell (whole-macro
decks) twice into the run's cells.spice; ngspice keeps the first of the two
identical copies and warns of the second.

## 5 CI time

A whole `.ci/run` in a clean clone of commit b069806, with an empty HOME
and nothing else on the machine's eight cores, exited 0 in 28 min 51 s
with SIGNOFF PASS for kamram and for kamram_slice. Each ngspice run is one
thread, so a run's time from its run folder's time stamps (command file to
log) is its CPU time. The table gives each bench's runs in that run.

| Bench | Runs | Time a run | Longest at | CPU minutes |
|---|---|---|---|---|
| macro_rw | 5 | 12.4 min to 13.6 min | ff | 65.2 |
| macro_retention | 5 | 6.2 min to 6.8 min | ff | 32.6 |
| hold_snm | 250 | 5 s to 8 s | fs | 26.2 |
| model | 5 | 3.2 min to 8.2 min | tt | 22.2 |
| read_access | 5 | 1.6 min to 1.8 min | fs | 8.8 |
| active_current | 1 | 3.9 min | tt | 3.9 |
| faults | 252 | 0 s to 37 s | sae_from_delay_tap | 3.3 |
| read_snm | 250 | 0 s to 1 s | tt | 2.6 |
| pd_current | 5 | 16 s to 18 s | sf | 1.4 |
| seq_flow | 1 | 1.1 min | tt | 1.1 |
| sa_offset | 50 | 1 s | ss | 0.6 |
| read_split | 1 | 38 s | ss | 0.6 |
| seq_bench | 1 | 2 s | tt | 0.0 |
| kamram_slice configuration and read_split on the schematic | 33 | 0 s to 36 s | | 1.4 |
| Sum | 614 | | | 170 |

The run took 170 CPU minutes against 247 in the CI run of commit 7d93dc2
on the first drawn slice. How much of that comes from the narrower
slice's lighter word and control lines was not measured. hold_snm, whose
decks hold the schematic cells alone and did not change, also ran about a
third faster (5 to 8 s a run against 8 to 16 s), so much of the drop is the
machine and not the design. The two-core estimate is a list schedule of the run's own
runs, in the order signoff started them, on two workers: 85 minutes with
every run at its eight-core time, and about 66 minutes at 0.77 of it, the
factor measured for two pinned macro_rw runs against eight side by side in
the run of commit 7d93dc2. That is within CI's limit of 120 minutes on two
cores but over architecture section 9's budget of about 120 CPU minutes
for the 6T macro, which would leave the 8T variant its share of 100
minutes on two cores; the pending list carries ci_cpu_budget.

The cuts since the run of commit ebbd9c9 (failure note 27) were measured
on copies of the decks and hold the figures within the tolerances listed
there. Set-up was not the fixed cost that it seemed: loading and expanding
the whole macro takes about 14 s. The cost was the storage seeds in the
decks that take a DC point, because ngspice holds every `.ic` and
`.nodeset` node on each DC iteration by a search over all the nodes; those
decks now hold the seeds by switches. read_access integrates by gear with a
1 ns step ceiling in place of trapezoidal integration at 50 ps, macro_rw,
read_access and active_current set device bypass, macro_rw solves to a
relative tolerance of 0.2 % with a truncation-error factor of 14, and the
model bench fits its active current at tt alone. The runs that ended in
whole runs compare as below (time a run, eight runs side by side).

| Bench | ebbd9c9 | 7d93dc2 | b069806 |
|---|---|---|---|
| macro_rw | 37.2 to 41.0 min | 18.5 to 20.1 min | 12.4 to 13.6 min |
| macro_retention | 14.6 to 17.4 min (fs did not end) | 9.1 to 9.7 min | 6.2 to 6.8 min |
| read_access | 7.1 to 7.4 min | 2.4 to 2.8 min | 1.6 to 1.8 min |
| pd_current | 4.4 to 7.0 min (fs did not end) | 24 to 31 s | 16 to 18 s |
| active_current | 6.9 min | 5.0 min | 3.9 min |

What is left: macro_rw's transient, about 83 time points a cycle at about
five Newton iterations each over 139 cycles, is two fifths of CI;
macro_retention's 1 us hold runs with CLK toggling; hold_snm's 250 runs
each spend most of their time expanding the array's 1536 devices, each with
its own mismatch model, for the lift's DC point; and the model bench runs a
fresh read_access at every corner and active_current at tt beside the
benches of those names.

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
