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

This release is the first whole circuit, as hand-written SPICE at schematic
level with junction areas and estimated wire loads. The core is not drawn
yet, and the model, the sequencer's own bench and flow, and the datasheet are
still open (section 6).

## 1 Block diagram

The figure below shows the blocks and their supplies.

```
              VDD (always on)
                 |
   PD  -->  [kamram_header] --> VVDD (gated periphery)
                 |
 A, D, WE, EN -> [kamram_inlatch] -> [kamram_rowdec] -> [kamram_wldriver] -- WL[15:0]
 CLK ---------> [kamram_ctrl: CLK gate, PCH_N, WLEN, SAE, WREN, READY]         |
                        |                                                     |
                 [kamram_coldec] ---> +-------------------------------------------+
                                      | 4 x kamram_slice: 16 x 4 kamram_bitcell,  |
                                      | kamram_precharge, kamram_colmux,          |
                                      | kamram_wdriver, kamram_senseamp           |
                                      +-------------------------------------------+
                                            | VSSA                 | SAOUT
 SLEEP, RST_N --> [kamram_seq] --> PD_N,   [kamram_footer        [kamram_outlatch] --> Q[3:0]
                                  ISO_N,    + diode clamp]
                                  RDY           |
                                               VSS
```

## 2 Results

The figures below come from one whole `signoff run signoff/kamram.toml` in a
clean clone, started by `.ci/run` (report in `build/signoff/kamram`). Every
figure is from the schematic netlist, with junction areas and estimated wire
loads. No figure is extracted or from the model yet. Each row gives the worst
corner and the range over the five corners (tt 1.80 V 27 C, ss 1.62 V -20 C,
ff 1.98 V 85 C, sf 1.62 V 85 C, fs 1.62 V -20 C).

| Row | Limit | Worst | Corner | Range | View |
|---|---|---|---|---|---|
| function_tt, macro_rw bit errors | 0 | 0 | tt | 0 | schematic |
| function, macro_rw bit errors | 0 | 0 | all | 0 | schematic |
| retention, bit errors after 1 us power-down | 0 | 0 | all | 0 | schematic |
| wake, SLEEP fall to first correct Q | 100 ns | 63.9 ns | ss | 62.0 to 63.9 ns | schematic |
| read_access, CLK to Q at 50 %, 30 fF | 8 ns (stretch 5) | 4.13 ns | ss | 2.29 to 4.13 ns | schematic |
| pd_current, DC point in power-down | 3 uA (stretch 1) | 0.051 uA | ff | 0.0025 to 0.051 uA | schematic |
| active_current, write and read at 50 MHz | 150 uA | 125.6 uA | tt | tt only | schematic |
| read_snm, mean - 3 sigma of 50, 1.62 V | 60 mV | 232.2 mV | sf | 232.2 to 363.3 mV | schematic |
| hold_snm at the lift, mean - 3 sigma of 50, 1.62 V | 100 mV | 434.6 mV | sf | 434.6 to 542.4 mV | schematic |
| bl_split, DL - DLB at SAE 50 % | 50 mV | 1602.6 mV | ss | ss only | schematic |
| sa_offset mean, 50 samples | none | -17.4 mV | ss | ss only | schematic |
| sa_offset sigma, 50 samples | none | 24.1 mV | ss | ss only | schematic |
| goal sense_margin_mv, split - abs(mean) - 4 sigma | 50 mV | 1488.7 mV | ss | ss only | schematic |

The power-down levels from the same run are listed below. The hold current
is the average over the 1 us hold of macro_retention with CLK running.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| VSSA lift, pd_current | 307.9 mV | 318.8 mV | 342.9 mV | 282.8 mV | 320.4 mV |
| VVDD, pd_current | 1216.3 mV | 1245.2 mV | 1046.7 mV | 926.9 mV | 1189.9 mV |
| Hold current, macro_retention | 0.054 uA | 0.058 uA | 0.093 uA | 0.047 uA | 0.052 uA |
| VVDD at the end of the hold, macro_retention | 1181.5 mV | 1212.7 mV | 1015.6 mV | 902.2 mV | 1155.6 mV |
| VSSA lift at 1.62 V over 50 samples, hold_snm | 283 to 294 mV | 317 to 320 mV | 316 to 333 mV | 280 to 296 mV | 319 to 321 mV |

VVDD does not collapse in power-down, which misses the plan's target of
0.2 V but no limit. doc/failures.rst describes it.

## 3 Pins

The macro's pins are listed below. Every output drives 30 fF.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, always on |
| CLK | input | 50 MHz, high is the access phase, low precharges |
| RST_N | input | asynchronous sequencer reset, active low, enters sleep |
| SLEEP | input | power-down request, sampled at the rising CLK edge |
| EN | input | access enable, sampled at the rising CLK edge, ignored while READY is low |
| WE | input | 1 writes, 0 reads |
| A[5:0] | input | A[5:2] row, A[1:0] column word |
| D[3:0] | input | write data |
| Q[3:0] | output | read data, held until the next read, 0 while asleep |
| READY | output | high while accesses are accepted |

READY falls and isolation is asserted on the falling CLK edge after the edge
that samples SLEEP high, and power-down is asserted at the next rising edge.
CLK must therefore give at least one rising edge after READY falls before it
stops. On wake, READY rises on a falling edge, and the first access is taken
at the rising edge after it. Inputs may change 0.3 ns after the rising edge,
because the input latches close on an early tap of CLK.

## 4 Running

The project needs the tools below on PATH, as installed on the design
machine: `tclsh` (8.6), `make`, `git`, `patch`, `ngspice` (45, with XSPICE
d_cosim), `iverilog` and `vvp` (13), and `signoff`. The SKY130 kit is read from
`$PDK_ROOT`.

`signoff` is the project's sign-off command. It runs every bench at every
corner of `signoff/kamram.toml` and holds each figure to the specification's
limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item stands in `signoff/pending`.

The whole-macro function at typical (macro_rw at tt, about 30 CPU minutes) runs with:

    make function

The project's tests and the whole sign-off run, which `.ci/run` calls, run
with:

    make test

`make test` regenerates the core netlist and the bench stimuli and checks that
they equal the committed files, runs the SNM extraction tests, prints
`signoff/pending` and then runs `signoff run` on each configuration in
`signoff/`. `make leakage` runs the one-cell leakage sweep at ff 85 C 1.98 V.

## 5 CI time

The CPU time of each bench at tt is listed below, from `signoff sim
signoff/kamram.toml BENCH --corner tt` runs on an 8-core machine (user time of `signoff sim`, all samples included). The
macro_rw figure is the elapsed time of its single-threaded ngspice process,
which ran beside the others.

| Bench | Runs at tt | CPU time |
|---|---|---|
| macro_rw | 1 | 29 min 35 s |
| macro_retention | 1 | 10 min 40 s |
| read_access | 1 | 5 min 14 s |
| active_current | 1 | 7 min 26 s |
| pd_current | 1 | 2 min 24 s |
| hold_snm | 51 | 10 min 47 s |
| sa_offset | 51 | 3 min 24 s |
| read_snm | 51 | 25 s |
| read_split | 1 | 20 s |

`signoff run` repeats each at the corners of its rows and reruns read_snm at
every corner for the planted fault. The whole of `.ci/run` in a clean clone
took 42 min 48 s on 8 cores, with 334 CPU minutes of user time. That is within
60 minutes but above the aim of 30, and the five macro_rw corners, about
30 minutes each, set its length.

## 6 Open items

Everything not met or not built yet is listed in `signoff/pending`, which CI
prints. The design failures met so far are in doc/failures.rst, and the
review findings with their tests are in doc/design_review.rst.

## 7 Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit a block; kamram_core.spice is generated by scripts/gen_core.tcl |
| rtl | kamram_seq.sv, the power-down sequencer |
| benches | ngspice testbenches; benches/gen is generated by scripts/gen_core.tcl and scripts/gen_stimulus.tcl |
| benches/blocks | block benches run one at a time with `signoff sim benches/blocks/blocks.toml` |
| scripts | Tcl generators, the SNM extraction and the make targets |
| signoff | the sign-off configuration, the specification's locked limits and the pending list |
| tests | SNM extraction tests, their cases and the planted faults |
| doc | design review and failure notes |
