.. ---------------------------------------------------------------------------
.. datasheet.rst : KAMRAM macro datasheet
.. ---------------------------------------------------------------------------

================
KAMRAM datasheet
================

1 Description
=============

KAMRAM is a 64-word by 4-bit SRAM hard macro in SKY130 for the always-on
domain of a wearable patch chip. It keeps its contents through sleep at a few
nanoamperes for the whole macro with CLK stopped and returns to 50 MHz reads
about 64 ns after SLEEP is released. The array holds 16 rows by 16 columns of
6T cells, four words to a row, bit-interleaved behind a 4:1 column mux.
Each row has a word line for each of its four words, so an access reaches
only the four columns it reads or writes. Sense enable is timed by a
replica bitline.

In power-down a PMOS header cuts the periphery supply (VVDD), and an NMOS
footer lets the array source (VSSA) rise until the array's leakage balances
a diode-connected clamp. Every n-well stays on VDD. A SystemVerilog sequencer
(kamram_seq) orders the power states and drives READY. Every device is an
nfet_01v8 or pfet_01v8.

The blocks and their supplies are shown below.

::

                  VDD (always on)
                     |
       PD  -->  [kamram_header] --> VVDD (gated periphery)
                     |
     A, D, WE, EN -> [kamram_inlatch] -> [kamram_rowdec] -> [kamram_wldriver] -- WL[15:0][3:0]
     CLK ---------> [kamram_ctrl: CLK gate, PCH_N, PCHD_N, WLEN, SAE, WREN]        |
                            |   ^ RTRIP                                           |
                            |  [kamram_replica, replica bitline and word line]    |
                     [kamram_coldec] -> SEL -> [kamram_pchgate] -> PCH_N[3:0]     |
                            |             +-------------------------------------------+
                                          | 4 x kamram_slice: 16 x 4 kamram_bitcell,  |
                                          | kamram_precharge, kamram_colmux,          |
                                          | kamram_wdriver, kamram_senseamp           |
                                          +-------------------------------------------+
                                                | VSSA                 | SAOUT
     SLEEP, RST_N --> [kamram_seq] --> PD_N,   [kamram_footer        [kamram_outlatch] --> Q[3:0]
                                      ISO_N,    + diode clamp]
                                      RDY           |
                                                   VSS

2 Pins
======

The macro's pins are listed in the table below. Every output is specified
into 30 fF.

=========  =========  =========================================================
Pin        Direction  Function
=========  =========  =========================================================
VDD, VSS   supply     1.62 to 1.98 V, always on
CLK        input      50 MHz, high is the access phase, low precharges
RST_N      input      asynchronous sequencer reset, active low, enters sleep
SLEEP      input      power-down request, sampled at the rising CLK edge
EN         input      access enable, sampled at the rising CLK edge
WE         input      1 writes, 0 reads
A[5:0]     input      word address, A[5:2] row, A[1:0] column word
D[3:0]     input      write data
Q[3:0]     output     read data, held until the next read, 0 while asleep
READY      output     high while accesses are accepted
=========  =========  =========================================================

EN, WE, A and D are captured by latches that close on an early tap of CLK,
ahead of the control block's clock buffer. An access with EN high is taken at
a rising CLK edge only when READY is high at that edge. Otherwise the
isolation gate blocks it and the macro ignores it.

3 Power states
==============

The sequencer has four states, listed in the table below with its outputs
after the falling edge. PD_N and ISO_N are internal and drive the header,
the footer and the isolation gates.

=======  ====  =====  =====  ==================================  ========
State    PD_N  ISO_N  READY  Supplies                            Accesses
=======  ====  =====  =====  ==================================  ========
Awake    1     1      1      VVDD at VDD, VSSA at VSS            taken
Entry    1     0      0      VVDD at VDD, VSSA at VSS            ignored
Asleep   0     0      0      header and footer off, VSSA lifted  ignored
Waking   1     0      0      VVDD and VSSA settling              ignored
=======  ====  =====  =====  ==================================  ========

Sleep entry starts at the rising edge that samples SLEEP high. An access
taken at that same edge completes normally. READY falls and isolation is
asserted at the next falling CLK edge, which clamps the word lines, turns
off the mux selects and write drivers, blocks CLK from the gated periphery
and forces Q to 0. Power-down is asserted at the following rising edge.
CLK must therefore give at least one rising edge after READY falls. After
that edge CLK may stop, and the array holds its contents for as long as VDD
is present. The power-down current of section 5 holds with CLK stopped.
While CLK runs, the sequencer's flip-flops keep switching and draw far more,
which no figure here includes.

Wake starts at the rising edge that samples SLEEP low. Header and footer turn
on at that edge, WAKE_CYCLES rising edges follow (one in this macro) while
VVDD and VSSA settle, and READY rises at the next falling edge. The first
access is taken at the rising edge after READY rises, two CLK periods after
the edge that sampled SLEEP low. Q stays at 0 until the first read.

RST_N low forces the asleep state at once, whatever CLK does. Power-up
therefore follows the wake sequence, starting at the first rising edge with
RST_N high and SLEEP low.

4 Timing
========

All timing is at the pins, with every input driven through an inverter of
about the size of an inv_2 and every output loaded with 30 fF. The corners
are listed below and are used in every later table.

======  =======  ======  ======  =====================================
Corner  Process  VDD     Temp.   Use
======  =======  ======  ======  =====================================
tt      tt       1.80 V  27 C    typical
ss      ss       1.62 V  -20 C   slow
ff      ff       1.98 V  85 C    fast, leakage
sf      sf       1.62 V  85 C    fast NMOS and slow PMOS, read stability
fs      fs       1.62 V  -20 C   slow NMOS and fast PMOS, write
======  =======  ======  ======  =====================================

4.1 Inputs
----------

Setup is the latest change of an input before the rising CLK edge (50 % to
50 %) for which every input latch output has settled within 10 % of its new
level when WLEN rises, and still holds it at the end of the cycle. Hold is
the earliest change after the edge that moves no latch output by more than
10 % of VDD. Each is found by a bisection of ten halvings over 3 ns (3 ps
resolution) in which A, D and WE change in both directions at once and EN
changes with them. The figure is the worst of both directions and all twelve
inputs. The latches on A, D, WE and EN are the same cell (kamram_inlatch) on
the same clock tap (CLKL) and its complement (CLKLB), which one inverter in
the control block drives for all twelve, and EN reaches its latch through
the ENG gate (EN and READY).

The input figures are listed below. They come from ``signoff sim
benches/blocks/blocks.toml inlatch_timing --corner C`` on commit 58048e7,
on the schematic latches, control block, decoders and write drivers,
before the latches took their clock complement from the shared inverter.
With it (commit 388c586) the ss figures are a setup of 0.123 ns, a hold of
0.089 ns and CLK to WLEN of 1.182 ns. The other corners have not been
rerun since. CLK to WLEN is the reference delay of the setup criterion.

=====================  ========  ========  ========  ========  ========
Figure                 tt        ss        ff        sf        fs
=====================  ========  ========  ========  ========  ========
Setup, worst input     0.065 ns  0.111 ns  0.044 ns  0.078 ns  0.073 ns
Hold, worst input      0.075 ns  0.118 ns  0.057 ns  0.102 ns  0.100 ns
CLK to WLEN            0.847 ns  1.248 ns  0.659 ns  1.097 ns  1.017 ns
=====================  ========  ========  ========  ========  ========

The whole-macro testbenches change every input 0.3 ns after the rising
edge, which leaves at least 0.18 ns of margin over the hold time.

4.2 Read and wake
-----------------

Read access and wake time at the five corners are listed below, from one
whole ``signoff run signoff/kamram.toml`` in a clean clone of commit b069806,
started by ``.ci/run``. Both are simulated on the whole macro with the
extracted slice and the rest of the macro on the schematic. Read access runs
from the 50 % rise of CLK to the 50 % crossing of the slowest Q bit over four
reads of 0x5 and 0xA at far addresses. Wake runs from the 50 % fall of SLEEP
to the 50 % rise of Q on the first read, with a 20 ns CLK period.

===============================  ========  =======  =======  =======  =======  =======
Figure                           Limit     tt       ss       ff       sf       fs
===============================  ========  =======  =======  =======  =======  =======
Read access, CLK to Q, 30 fF     8 ns      2.53 ns  3.74 ns  1.97 ns  3.27 ns  3.09 ns
Wake, SLEEP fall to first Q      100 ns    62.3 ns  63.5 ns  61.7 ns  63.0 ns  62.8 ns
===============================  ========  =======  =======  =======  =======  =======

The specification also sets a stretch limit of 5 ns on read access, which is
met at every corner. Most of the wake time is spent waiting for clock edges.
SLEEP falls 0.3 ns after a rising edge, so it is sampled at the next edge,
and the first read is taken two periods later.

4.3 Sequencer inputs
--------------------

SLEEP and RST_N enter the sequencer's own flip-flops, which are synthesised
from rtl/kamram_seq.sv and placed and routed by the stock OpenROAD flow on
the kit's sky130_fd_sc_hd cells (``make flow``). The flow times a 20 ns
clock at its slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
corners, the nearest views outside the macro's supply and temperature
range, with a 5 % derate and SLEEP and RST_N arriving between 0.3 and
4.0 ns after the rising edge. RST_N is released in step with CLK, so its
recovery and removal are timed as well. The slack of those constraints
is listed below.

==========================================  ========
Figure                                      Value
==========================================  ========
Worst setup slack, slow and fast            3.65 ns
Worst hold slack, slow and fast             0.25 ns
Detailed-route violations                   0
==========================================  ========

These figures come from the seq_flow bench of the same whole sign-off run of
commit 52d2b3a.

5 Electrical characteristics
============================

The electrical figures at the five corners are listed below, from the same
whole sign-off run of commit b069806. The whole-macro rows simulate the
extracted slice with the rest of the macro on the schematic, with junction
areas and estimated wire loads. The noise margins are taken at 1.62 V at
each corner's process and temperature, over 50 mismatch samples with fixed
seeds. Active current is run at tt alone and the sense rows at ss alone, as
the specification states them. Every current figure, and the model's
idd_ua (section 8), is of the macro without the sequencer, which the
testbenches run as logic that draws no supply current.

====================================  =====  ======  ===========  ======  ======  ======  ===================
Figure                                Limit  tt      ss           ff      sf      fs      View
====================================  =====  ======  ===========  ======  ======  ======  ===================
Power-down current, DC point (nA)     3000   0.0813  0.0127       5.2     3.62    0.0165  extracted slice
Hold, core alone, CLK running (nA)    none   4.8     4.8          5.5     7.4     4.5     extracted slice
VSSA lift in power-down (mV)          none   259.6   284.5        341.4   280.2   289.1   extracted slice
VVDD in power-down (uV)               none   0.15    0.034        13      12      0.033   extracted slice
Active current (uA)                   150    135.9                                        extracted slice
Read SNM, mean - 3 sigma (mV)         60     308.0   349.0        258.7   232.2   363.3   schematic cell
Hold margin, mean - 3 sigma (mV)      100    490.6   496.5        473.2   434.6   542.4   schematic cell
Split at SAE, DL - DLB (mV)           50             435.5                                extracted slice
Offset, mean and sigma (mV)           none           -4.0 / 27.7                          schematic amplifier
Sense margin (mV)                     50             320.5                                extracted and schematic
====================================  =====  ======  ===========  ======  ======  ======  ===================

The power-down current is taken from the DC point with CLK low and every
storage node seeded. The hold current is the core's average over a 1 us hold
with CLK running, and a 1 us transient average resolves only a few
nanoamperes: at ss and fs it reads 4.8 and 4.5 nA where the DC point gives
0.0127 and 0.0165 nA, and at tt it read 4.83 nA at ngspice's default
tolerances and 3.32 nA with a relative tolerance of 0.2 % (failure note 27).
Both benches put 1 fS from every node to ground for their DC point (failure
note 26), which adds tens of picoamperes at the cold corners (on the first
drawn slice, 0.0289 nA at ss against 0.0064 nA without it). The active
current is the average over ten pairs at 50 MHz, each a write and a read of
the same word in the next cycle, with a new far address for each pair (the
row stepping by five and the column word by one) and the data alternating
0x5 and 0xA. A pattern that changes the address at every access and inverts
every bit draws more, above the specification's 150 uA at tt; no bench here
runs that pattern. The hold margin is taken at the settled VSSA lift, and
the sense margin is the split at SAE less the offset's magnitude and 4
sigma.

Each access raises a word line and turns off the bitline precharge on the
four selected columns only, so the half-selected columns hold their
bitlines at VDD. In power-down the header holds VVDD at VSS through a small
NMOS on its own gate.

The power-down DC point and the hold are taken with ngspice's gmin at
1e-15 S, because its default of 1 pS across every junction passes more
current than the macro leaks at the cold corners.

6 Area and layout
=================

Only one bit's column slice (kamram_slice) is drawn. It is as wide as its
four bitline pairs and holds, from the top, the bitline precharge, four rows
of cells, the column mux, the data-line precharge and write driver side by
side, and the sense amplifier. Its area and data-line loads are listed
below, the bounding box from the slice's sign-off run and the capacitances
from its extracted netlist. The rest of the macro has no layout yet, so no
macro area is given.

==========================================  ================================
Figure                                      Value
==========================================  ================================
Slice bounding box                          22.485 by 82.005 um, 1843.9 um2
Area per bit, bounding box over 16          115.2 um2
Cell pitch area, 5.0 by 4.3 um              21.5 um2
Sense amplifier                             20.0 by 37.4 um, 748.9 um2
DL, DLB wire capacitance                    14.33 fF, 12.78 fF
DL to DLB capacitance                       0.88 fF
==========================================  ================================

.. figure:: kamram_slice.png
   :width: 60 %

   The drawn column slice. The plot shows the n-well, diffusion, poly,
   local interconnect and metal 1 to 3.

7 Curves
========

The curves below come from ``make plots`` (scripts/plots.tcl, which runs
benches/plots/plots.toml with ``signoff sim`` and draws with
scripts/plot_curves.py) on the circuit of commit b069806, the CI run of
the tables above. Each is a single run without mismatch.

.. figure:: read_butterfly.png
   :width: 80 %

   Read butterfly of one cell at sf, 85 C and 1.62 V, with word line and
   bitlines high, schematic cell. The largest square of each lobe is drawn.
   Both have a side of 295.9 mV, the read SNM without mismatch, where the
   specification's row in section 5 takes mean - 3 sigma of 50 samples.

.. figure:: read_waveform.png
   :width: 80 %

   Read of word 63 at ss, -20 C and 1.62 V (extracted slice), after a read
   of 0x5, so Q0 falls. The word line reaches 50 % 1.62 ns after CLK, SAE
   rises at 2.19 ns with DLB 461 mV above DL, and Q0 crosses 50 % at
   2.86 ns. The slowest bit of the four reads in the run gives the access
   time of 3.72 ns.

.. figure:: pd_current_temp.png
   :width: 80 %

   Power-down supply current against temperature at 1.98 V, ff and tt,
   from the pd_current DC point with CLK stopped and gmin at 1e-15 S
   (extracted slice, without the sequencer). The current rises from
   0.117 nA (ff) and 0.106 nA (tt) at -20 C to 5.21 nA and 2.75 nA at 85 C.

.. figure:: wake.png
   :width: 80 %

   Wake at ss, -20 C and 1.62 V (extracted slice), time from the 50 % fall
   of SLEEP. The edge that samples SLEEP low comes 19.7 ns later, and the
   footer brings VSSA from 284 mV to below 30 mV by 22.2 ns while VVDD
   rises from VSS and passes 90 % of VDD at 25.7 ns. READY rises at
   51.2 ns, and the first read (0xF) brings Q0 through 50 % at 63.5 ns, the
   wake time.

8 Model
=======

model/kamram.sv is a real-number SystemVerilog model of the macro with the
pins of section 2. It instantiates the sequencer's own RTL, so its power
states follow section 3 exactly, and it reads, writes, retains and wakes as
the transistors do. Q takes X from the opening of the output latch until
the data arrive, and the model drives X where the transistors give no
defined value: an X on EN, WE or A at a taken edge, an access before the
periphery supply has returned, and a CLK period shorter than the read
access. A word never written reads X. A real variable, idd_ua, follows the
supply current of the power state.

The read access is the sum of three parts, each fitted at its corner from
a block simulation of its own on the same netlist as the transistor
benches (``tclsh scripts/model.tcl`` as the command bench model).

================  ==============================================================
Parameter         Block simulation
================  ==============================================================
CLK_WL_NS         CLK through the input latch, control buffer, row decoder and
                  word-line driver to the later of rows 0 and 15
WL_SAE_NS         word line to SAE through the replica bitline and control
SAE_Q_NS          SAE through the extracted amplifier, the output latch and
                  driver into 30 fF, the slower of a rising and falling Q
WAKE_NS           header and footer from power-down release to VVDD at 90 %
PD_UA             array and periphery DC points in power-down
IDLE_UA           one slice and control over an idle cycle, three slices added
ACTIVE_UA         one slice and control over a write and a read at 50 MHz,
                  three slices added
================  ==============================================================

The bench then runs the model in Icarus with the read sequence of the
read_access deck and compares its access time with a fresh transistor run of
that deck at the same corner, which never enters the fit. The fitted
parameters and the agreement are listed below, from the model bench of the
whole sign-off run of commit b069806 (section 4.2).

=========================  =======  =======  =======  =======  =======
Figure                     tt       ss       ff       sf       fs
=========================  =======  =======  =======  =======  =======
CLK_WL_NS (ns)             1.106    1.615    0.871    1.414    1.317
WL_SAE_NS (ns)             0.323    0.527    0.238    0.384    0.429
SAE_Q_NS (ns)              1.149    1.623    0.913    1.520    1.360
Model access (ns)          2.578    3.765    2.023    3.318    3.106
Transistor access (ns)     2.533    3.740    1.969    3.271    3.091
Access error (%)           1.76     0.68     2.74     1.45     0.50
WAKE_NS (ns)               3.77     5.02     3.07     4.76     4.63
ACTIVE_UA (uA)             126.0    tt only  tt only  tt only  tt only
=========================  =======  =======  =======  =======  =======

The specification holds the access error at 15 % or less at every corner
(row model_access). The model's active current comes from one slice, the
control block, the decoders and the latches, toggled with active_current's
own stimulus and with the other three slices counted from the metered one.
At tt the bench compares it with a whole-macro active_current run:
125.96 uA against 135.87 uA (active_error_pct 7.3 %). Its
power-down current is taken at the same gmin as pd_current.
