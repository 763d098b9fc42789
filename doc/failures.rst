.. ---------------------------------------------------------------------------
.. failures.rst : design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=======================
KAMRAM design failures
=======================

Each note below records a failure met while the first circuit was built, its
cause and its fix. Runs are named by their ``signoff sim`` folder under
``build/signoff``.

1 Cells at Q = QB after a seeded DC point
=========================================

The first version of pd_current (schematic) seeded every storage node with
``.nodeset`` alone and took an operating point. Gmin stepping released the seeds before the array had
settled, and every cell came out at Q = QB = 1.22 V with VSSA at 0.73 V. The
crowbar current through 256 undecided cells inflated the lift and the supply
current.

Fix: the node that stores 1 is set by ``.ic`` to the supply and the other node
gets ``.nodeset`` 0, and the decks run a transient from that state instead of
an operating point. ``benches/gen/storage_check.inc`` counts the storage
nodes lying between 20 % and 80 % of VDD - VSSA at the transient's first
point, its DC point, and every whole-macro deck withholds its figures when
that count is above zero or fewer than 512 nodes were read. The count was
first taken by behavioural sources inside the circuit, which every time
step evaluated. Reading it from the saved nodes gives the same figures at
tt in less time (read_access 2.6534 ns in 209 s against 273 s, by
``signoff sim signoff/kamram.toml read_access --corner tt`` on commit
f1764a1, and on commit 35afc4e with the sources).

2 Cell pull-up leakage at minimum length
========================================

With pull-ups at L = 0.15 um the off PMOS of each cell leaked about 3.7 nA at
ff 85 C 1.98 V in a one-cell schematic run that was not kept, which the array-source lift cannot cut because the PMOS sees
the full VDD - Q. That alone would have taken the array past 0.9 uA.

Fix: the pull-ups are 0.42/0.5 um. The one-cell leakage run (``make leakage``,
schematic) then gives 2.3 pA on the PMOS path against 67.6 pA on the NMOS path
at zero lift, so the NMOS path dominates at every lift.

3 Hold butterfly slowed by the idle array
=========================================

The first hold_snm deck (schematic) swept the butterfly with the footer, the clamp and all
256 idle cells in the same netlist. Each sweep point re-solved the whole array,
and the sweep ran about a thousand times slower than one cell's.

Fix: the lift comes from an array-only DC point (``benches/hold_lift.sp``), and
the butterfly runs in a deck of its own with VSSA forced to that lift
(``scripts/hold_snm.tcl``).

4 Sequencer outputs at the DC point
===================================

The d_cosim outputs read 0 until Icarus has run, so at the DC point of a
whole-macro deck an active-high power-down pin left the header and footer on
and the periphery awake, the reverse of the reset state.

Fix: the sequencer drives PD_N and ISO_N active low and RDY active high, so an
all-low output is the sleep state. A low RST_N forces these outputs
combinationally as well, because a reset held from time zero gives the
flip-flops no edge.

5 One analysis per d_cosim instance
===================================

A deck with an operating point followed by a transient stopped with "This VVP
simulation has already run", because the Icarus process behind d_cosim serves
exactly one analysis.

Fix: whole-macro decks run a single transient from the seeded state and take
every figure from it.

6 Transient time step under XSPICE
==================================

Any deck holding an XSPICE model runs with trtol = 1 unless told otherwise,
which held the time step of the whole-macro transient near its minimum.

Fix: the decks set ``xtrtol=7`` before the transient, which restores the
usual truncation-error control.

7 Periphery supply floating in power-down
=========================================

In the whole sign-off run of the first circuit (schematic), pd_current left
VVDD between 927 and 1245 mV in power-down over the five corners, against the
architecture's target of below 0.2 V, and 42.8 of the 50.7 nA at ff 85 C
1.98 V came from VDD through the data-line precharge (PCH_N is low in sleep)
and the write drivers' off PMOS into VVDD.

Fix: the data-line precharge has its own gate PCHD_N = not (PCHB and ISON),
which is high in sleep, so DL and DLB float instead of feeding VVDD. With the
drawn slice in place pd_current gives 8.7 nA and VVDD 415 mV at ff
(``signoff sim signoff/kamram.toml pd_current --corner ff``). VVDD still
misses the 0.2 V target, which stays in the pending list with that level.

8 Data-line precharge leaking while off
=======================================

The first PCHD_N change alone brought pd_current at ff only from 51 to
15.0 nA (schematic). A split by device current, read from the same deck with
every VDD-fed device saved, showed 1.77 nA a slice through the off data-line
precharge, whose PMOS at L 0.15 leak about 0.8 nA a micron there.

Fix: every precharge device is at L 0.25, which restores a bitline within the
low phase with room. The same run then gave 8.3 nA (schematic).

9 First replica timing read the wrong value
===========================================

With SAE taken from the replica bitline, read_split at ss (schematic) read 0
for a stored 1 (wrong_output = 1, SAOUT at -59 mV when the out latch closed).
The SAE driver had been sized for about 40 fF, while four amplifiers and their
latches loaded it with about 280 fF, so SAE reached 50 % 0.35 ns after the
replica trip and the window closed before the amplifier had resolved.

Fix: the SAE driver was sized by logical effort for its load. Once the
amplifier's SAE load fell to 3.7 fF, the driver was resized again (NAND3 of
1.5/2.0 um, inverter of 6/3 um). ctrl_pulses now prints the SAE slew and SAE
to SAOUT at ss.

10 Extracted slice read wrong at ss and fs
==========================================

On the extracted slice, read_split at ss read 0 for a stored 1 with a sense
window of five and then seven long-L stages (SAOUT at -147 mV when the out
latch closed), and at fs with nine stages (83 mV). The amplifier's PMOS output
stage conducts only a few microamperes until OUTN has fallen well below the
mirror's balanced level at slow-PMOS cold corners, and the extracted OUTN node
is slower than the schematic one.

Fix: the window was lengthened to 13 long-L stages (2.4 ns at ss, 1.95 ns
at fs), after which SAOUT stood at 1.58 V at ss and 1.56 V at fs when the
latch closed (``signoff sim signoff/kamram_slice.toml read_split --corner
ss``, and fs). The smaller amplifier of note 13 resolves faster, and the
window is now nine stages.

11 Split at sense enable below its budget on the extracted slice
================================================================

With the replica bitline and word line loaded by the first circuit's wire
estimates (6.9 and 7.2 fF), the replica tripped early against the extracted
bitlines, and the split at SAE was 159 mV at ss, a sense margin of about
73 mV against the 150 mV aim.

Fix: the replica's wire loads come from the extracted cell (0.872 fF of
bitline and 1.468 fF of word line a cell, 16 cells, plus the runs to the mux
and across the slice gaps). The split at SAE is then 236 mV at ss, 317 mV at
ff and 245 mV at fs on the extracted slice.

12 Systematic offset of the sense amplifier
===========================================

The first amplifier's offset had a mean of -17.4 mV at ss -20 C 1.62 V and
-32.6 mV at 1.98 V over 50 samples (schematic). Its output stage compared
3/8 of a mirror device against one tail unit, but the tail runs in triode at
0.4 to 0.7 V while the output NMOS is saturated near VDD/2, so the ratio of
their currents drifts with corner and supply. The pair works in deep triode
at a VDD common mode, so OUTN moves only 0.4 to 0.65 times the input and a
few millivolts of output error reach the input several times over.

Fix: the output stage is pseudo-differential. XOP and XON compare OUTN with
an identical pair XRP and XRN driven from MIR, so the trip sits at the
mirror's balanced level at every corner. The nominal offset is within
+-1.7 mV at tt, ss, ss 1.98 V, ff, sf and fs, and the 50-sample mean within
3 mV, with sigma 20.8 mV at ss (``signoff sim signoff/kamram.toml sa_offset
--corner ss --samples 50``).

13 Active current over its limit with the drawn slice
====================================================

With the drawn slice extracted into the macro, active_current at tt rose to
318 uA against the specification's 150 uA, which the first circuit met at
125.6 uA on the schematic. Five attempts were recorded, the first four
each a ``signoff sim signoff/kamram.toml active_current --corner tt`` run:

1. The amplifier's REF preset (XRR) fought the diode XRN whenever SAE was
   low, 35.5 uA an amplifier at tt. SAE-gated switches XSO and XSR now cut
   that path, and the run gave 186.8 uA.
2. The amplifier was made smaller (pair 1 um2, mirror 6 um2, output stage
   4 um2), which lifts its speed at ss from 1.23 to 0.82 ns SAE to SAOUT and
   lets the window shrink from 13 to nine stages: 171.2 uA. Sigma at ss rises
   to 27.7 mV over 50 samples, with a mean of -4.0 mV.
3. A read's word line now ends at the replica trip instead of after the
   window: 170.1 uA. The bitline swing was a small share.
4. Half the tail current gave 165.1 uA, but SAOUT then reached only 656 mV
   at fs when the latch closed, so this was not kept.
5. A write's word line was ended three stages after the replica trip in
   place of eleven, to stop the half-selected columns discharging. The
   model's one-slice deck (benches/model/sense_timing.sp under ``signoff
   sim`` at tt, with the changed control block as its schematic) gave
   92.68 uA against 92.71 uA unchanged, so the bitlines of a write are not
   where the current goes, and the change was not kept.

The same circuit with the schematic slice gave 140.8 uA
(``--schematic``, with the wire estimates of the time), so the drawn slice's
wiring added about 29 uA. A split of
the supply charge by device current over the measured window (a copy of the
deck saving every VDD- and VVDD-fed device) shows the control block as the
largest consumer, about 66 uA, and the extracted slice's amplifier nets
(MIR 31 fF, OUTN 28 fF, REF 17 fF, SAOUT 15 fF) and data lines (24 fF each)
as the part that grew. The row stays in the pending list with its best kept
figure. A denser slice, with the amplifier below the data path and shorter
internal routing, is the remaining lever.

A later breakdown found every access discharging one bitline of all 16
columns, the half-selected ones included, and ``make power`` then measured
the split by block group on the circuit of commit 9020ec8 (181.47 uA in
all): bitlines 35.2 uA, decode, word lines, control and replica 49.2 uA,
data lines and mux selects 27.0 uA, precharge and clock drivers 27.1 uA,
sense amplifiers 23.6 uA (46.9 uA in read cycles) and latches 18.9 uA.

Fix: the levers below, each measured by ``signoff sim signoff/kamram.toml
active_current --corner tt`` on its own work tree from 181.52 uA, and then
together.

1. The replica and the SAE chain fire on reads only, and a write ends on
   its own six-stage timer: 176.04 uA (commit 860d77d).
2. PCH_N is held off while a word line or WREN is up: 179.08 uA, then
   177.15 uA once a read's word line ends three gates after the replica
   trip (commits aac4c58, f438d14), and 176.33 uA with the interlock's
   pull-up back at 2 um (commit 52c6de4, note 23).
3. The column selects are held from the latched address: 174.77 uA
   (commit c8b003d). One shared clock inverter for the input latches:
   171.97 uA (c05ec35). The output driver sized for 30 fF: 171.24 uA
   (388c586, note 24).
4. Four word lines a row, gated by the column select: 163.83 uA alone
   (commit 2f5dba8).
5. Levers 1 to 3 together gave 166.78 uA (the plain deck of ``make
   power`` on commit 6cb6f17), and with the gated word lines 150.74 uA
   (commit a3d2f3c), because the shorter read word line and the gated
   word lines save partly the same bitline charge.
6. The bitline precharge gated by the column select as well
   (kamram_pchgate), so that only the selected column word's precharge
   toggles, and the PCH_N driver sized for its new load: 147.8 uA.

A sense window ended by a replica amplifier was tried and not kept
(note 22). The row is met in CI (147.8 uA in the whole run of commit
7d93dc2).

14 Power-down current read through the simulator's gmin
=======================================================

pd_current took the macro's DC point with ngspice's default gmin, which
puts 1 pS across every junction. In the whole macro that conductance passed
more current than the cells and periphery leak: 2.5 nA at ss -20 C, where
the macro leaks 6 pA, and 8.7 nA at ff 85 C against 4.8 nA. It also pulled
VVDD up, to 1211 mV at tt and 415 mV at ff. The model's leakage decks, run
at a gmin of 1e-15 S, gave 50 pA at tt against pd_current's 3.0 nA, which
showed the error.

Fix: pd_current sets gmin to 1e-15 S. The whole-macro point then gives
4.83 nA at ff 85 C 1.98 V with VVDD at 267 mV, and 0.0061 nA at ss
(``signoff sim`` of a copy of the deck with that option, at each corner).
The pd_current rows of doc/crossings.rst have been rerun with it since.
macro_retention took its hold
current with the default gmin as well, 8.7 nA at tt where 1e-15 S gives
4.8 nA, and now sets the same gmin (``signoff sim`` of the changed deck at
the five corners on commit b94fcea, with the same wake times and no read
error).

15 Offset sweep without a figure at sf -20 C
============================================

In make crossings, one of the 50 sa_offset samples at sf -20 C 1.62 V
(sample 35) gave no figure. Its DC sweep passed the trip, but 4 mV beyond it
Newton's method failed, gmin and source stepping failed, and the transient
fallback stopped on a time step too small, which voids the run.

Fix: the deck puts 1 pS from every node to ground (rshunt). With it every
sample at sf -20 C runs, at a mean of -3.95 mV and a sigma of 34.1 mV, and
the offsets of the other 49 samples there and of the 50 at ss are the same
as without the shunt (``signoff sim signoff/kamram.toml sa_offset --corner
sf --at temp=-20 --at vdd=1.62 --samples 50``, and at ss, on the work tree
of commit cbc1ebb). At sf and fs the 50 offsets with and without the shunt
agree within 0.1 uV, sample by sample (the same runs at ``--corner sf`` and
``--corner fs`` on commit 3224b0c). At tt and ff only the mean and sigma
were compared, and they are unchanged.

16 VVDD resting above its target in power-down
==============================================

With the header off, VVDD rested wherever the header's off current balanced
the periphery's leakage: 267 mV at ff 85 C 1.98 V, 392 mV at tt and
1262 mV at ss, against the 0.2 V that the plan set so that no gate of the
gated periphery sits half on. The data-line precharge was already off in
sleep (note 8), so no single path was left to cut.

Fix: an NMOS of 0.42/1 um on the header's gate pulls VVDD to VSS while the
header is off and lets go as it turns on. pd_current at ff 85 C 1.98 V gives
4.89 nA with VVDD at 0.01 mV (4.83 nA before, because the header now sees
the whole supply), and macro_retention at ss reads back without error, wakes
in 63.6 ns and holds at 8.1 nA with CLK running, where it held at 62 nA
(``signoff sim`` with the changed header at each corner, on the work tree
of commit 7ec160f).

17 Model's periphery leakage point stalled at ss
================================================

With VVDD held at VSS (note 16), the model bench's periphery leakage deck
lost its DC operating point at ss: gmin and source stepping failed, and the
transient fallback ran past the bench's 20 minutes in the whole run of
commit 8fe19b7. The gated logic's inner nodes then have no path but leakage,
at a gmin of 1e-15 S.

Fix: the deck puts 1 fS from every node to ground (rshunt), a few
femtoamperes a node. The point then converges at once, and the periphery
leaks 9.7 pA at ss against the whole macro's 17.3 pA with the array's
5.3 pA.

18 Wire estimates for slices narrower than the drawn one
========================================================

The core's wire loads placed the four slices 24.6 um apart, the width of
four cells and a small gap, while the drawn slice is 49.25 um wide because
its sense amplifier sits beside the cell stack. A word line of rows 0 to 3
therefore carried 2.8 fF of wire between slices where a tiled layout gives
17.6 fF, the replica's word line and the word lines of the block benches
had the same shortfall, and the control lines across the macro (PCH_N,
PCHD_N, SAE, WREN, WRENN, ISO, SEL, SELN and DIN) carried 14.8 fF where the
macro's width gives 29.6 fF.

Fix: gen_core.tcl takes the drawn slice's width as the pitch, and the
hand-typed copies of these loads (the replica, read_split, the model's
decoder, sense-output and sense-timing decks, inlatch_timing) follow it.
At tt the active current rises from 170.1 to 181.5 uA, at ss the bitline
split falls from 297.9 to 281.5 mV and read access rises from 3.85 to
3.94 ns (``signoff sim signoff/kamram.toml BENCH --corner C`` on the work
tree of commit 58048e7).

19 Whole-macro runs spent minutes on the sleeping macro's DC point
==================================================================

A whole-macro run took two to four minutes before its transient moved. The
time was not the reading of the deck (about 9 s of netlist loading and
subcircuit expansion at tt) but the DC point of the sleeping macro: direct
Newton iteration failed within its 100 iterations and dynamic gmin
stepping brought the point to 326 iterations, each of which evaluated every
device in full, about 0.5 s an iteration, where a transient iteration takes
a few milliseconds (ngspice's ``rusage all`` after a 40 ps
transient of the active_current deck at tt, 210 s of matrix load in the DC
point, on commit 9020ec8). The 512 storage seeds were not the cause: with
every seed a ``.nodeset`` the point took as many iterations.

Fix: macro_rw, read_access and active_current start from their storage
seeds with ``uic`` and take no DC point, because none of their figures
needs one. The storage check reads the cells at 20 ns, in reset and before
the first wake, where the decks that start from their DC point
(pd_current, macro_retention) read it at 0. read_access at tt gives
2.709 ns and active_current 181.519 uA, as before (``signoff sim
signoff/kamram.toml BENCH --corner tt`` on the work tree of commit
9020ec8). Two other cuts were tried and not kept: skipping direct Newton
(``noopiter``) halved the DC iterations of pd_current at tt with the same
figure, but at ss dynamic gmin stepping then failed and true gmin stepping
ran past ten minutes; read_access with a TMAX of 100 ps in place of 50 ps
ran 1.6 times faster but moved its figure from 2.709 to 2.761 ns, where
25 ps gives 2.694 ns (standalone ngspice runs of the tt deck).

20 Offset sweep falling back on gmin and transient stepping
===========================================================

sa_offset took up to 2.8 minutes a sample where most took seconds, and
signoff noted that some samples reached their operating point only through
ngspice's transient fallback. In the cold samples KLU lost the operating
point at up to 150 of the sweep's 1800 points, each of which then went
through gmin, source and sometimes transient stepping. The shunt of note 15
kept the sweep going but did not remove the stepping.

Fix: the deck solves with Sparse 1.3 in place of KLU and finds the trip in
two sweeps, 5 mV steps over the whole range and 0.1 mV steps over 10 mV
around the first crossing. At ss and fs the 50 samples take about a second
each with no transient stepping, and give the same offsets sample by sample
within 0.1 uV at ss (mean -3.99 mV, sigma 27.74 mV) and the same mean and
sigma at fs (-1.96 mV, 20.56 mV) (``signoff sim signoff/kamram.toml
sa_offset --corner C --samples 50`` on the work tree of commit 9020ec8).

21 Word line and write enable firing after the clock fall
=========================================================

Once the replica stopped ending writes (note 13), ctrl_pulses at fs showed
WREN at 1.6 V during a read. The timer's first tap T1 falls about 0.8 ns
after CLKL at ss, while the input latches are already open again, so the
next cycle's WE came through the open latch and fired the write gate during
precharge. Before, only T4B blocked this after a read or a write, and after
an idle cycle an early EN or WE could fire a word line the same way.

Fix: CLKL is a fourth input of the WLEN gate and of the write gate, so no
pulse can start or run on while CLK is low (``signoff sim
benches/blocks/blocks.toml ctrl_pulses --corner fs`` on the timing work of
commit 860d77d, WREN at 18 uV during the read).

22 A sense window timed by a replica amplifier came out no shorter
=================================================================

SAE was ended by a half-size replica amplifier reading a dummy line whose
split (0.6 of the real one) is what an amplifier four sigma off sees. Its
window came out as long as the nine-stage chain, 1.19 ns at tt and 1.71 ns
at ss against 1.18 and 1.69 ns, and the replica's own charge raised the
active current from 177.15 to 183.89 uA (``signoff sim signoff/kamram.toml
read_split --corner C`` and ``active_current --corner tt`` on commit
dc62baf).

Fix: none kept. The fixed window already matches a four-sigma amplifier,
so ending SAE earlier would mean timing it for a smaller offset, and the
change was reverted (commit f8daec0). The tail current was left as it was
for the same reason.

23 Precharge interlock charge
=============================

Holding PCH_N off while a word line or WREN is up (PCHB = not (CLKL or
(HOLD and ISON))) added 3.0 uA at tt, from 176.04 to 179.08 uA, because
the wider series pull-up of the PCHB gate toggled every cycle.

Fix: the series pull-up went back from 4 to 2 um a device, which won back
about 0.8 uA while the precharge still waits for the word line
(``signoff sim signoff/kamram.toml active_current --corner tt`` on commits
aac4c58 and 52c6de4).

24 A block deck overstated the output stage's saving
====================================================

A deck of the output latch alone predicted about 1.9 uA of saving for the
four latches when the driver was sized for its 30 fF load. The whole macro
gave 0.73 uA (171.97 to 171.24 uA at tt, ``signoff sim signoff/kamram.toml
active_current --corner tt`` on commits c05ec35 and 388c586). The
difference was not traced further.

Fix: every lever's saving in note 13 is taken from the whole-macro run.

25 Metered supply split slower than the plain deck
==================================================

The first ``make power`` run stopped at its 30-minute limit. The metered
deck's 0 V supply meters made its transient about four times slower than
the plain active_current deck, because every meter current had to settle
to ngspice's abstol of 1 pA at each Newton step.

Fix: the metered deck alone sets abstol to 1 nA, far below any group's
current, and the bench limit is 45 minutes. The groups of the split then
add up to 181.47 uA against 181.52 uA from the plain deck in the same run
on the circuit of commit 9020ec8.

On the circuit with gated word lines the metered deck then stopped at the
45-minute limit, run beside three other whole-macro runs (``make power`` on
commit 21e5bf1). Its limit is now 90 minutes, and the deck takes device
bypass with active_current.

On the slice with the amplifier under the columns the metered deck stopped
at the 90-minute limit again (``make power`` on commit 8a112b1, whose
circuit is that of commit b069806), run beside ``make plots`` for its first
20 minutes, while the plain deck in the same run took about 4 minutes and
gave 135.868 uA. On commit 7d93dc2 both decks took 41 CPU minutes. The
cause was not traced, and no fix has been made; the README's split is
still the one of commit 7d93dc2.

26 Sleeping macro's DC point harder after the precharge interlock
=================================================================

After the merge of the control changes, the DC point of the sleeping macro
took longer at the cold corners. In a standalone copy of the pd_current
deck at ss, dynamic gmin stepping failed and true gmin stepping followed,
and a macro_rw run at fs, which then still took a DC point, spent about 33
minutes in it. In the whole run of commit ebbd9c9 macro_retention took up to
17.4 minutes a corner, against 9.4 minutes in the run of commit 52d2b3a.
The precharge interlock (note 23) added a path from WLEN, its delayed copy
and WREN back into PCHB, which is the likeliest cause, but it has not been
traced.

Fix: pd_current and macro_retention put 1 fS from every node to ground
(rshunt), as the model's periphery leakage deck does (note 17). In
standalone runs of an earlier pd_current deck the shunt let dynamic gmin
stepping complete at ss, where without it true gmin stepping followed, and
it added about 8 pA at tt (74.5 against 66.4 pA). At fs, where the whole run
of commit ebbd9c9 stalled, pd_current then reached its DC point by dynamic
gmin stepping and ended in 4.6 minutes with 0.0246 nA and VSSA at 289.2 mV
(``signoff sim signoff/kamram.toml pd_current --corner fs`` on commit
34b623c). macro_retention at fs was not rerun with it.

27 Whole-macro runs slow by their seeds and their step ceiling
==============================================================

The whole CI took about 365 CPU minutes in the runs that had ended of commit
ebbd9c9, three times the budget of architecture section 9. Copies of the
decks of ``signoff sim`` runs on the circuit of commit ebbd9c9, run by ngspice
outside signoff with ``rusage all`` (at ss unless named, up to eight side by
side, so that times compare within a pair run together and counts of time
points and iterations compare throughout), showed three causes.

- Set-up was not the cost. Loading and expanding the whole macro took about
  14 s (9.6 s of subcircuit and parameter expansion, 4.6 s of parsing).
- The storage seeds made every DC iteration slow. In a DC point ngspice
  holds each ``.ic`` and ``.nodeset`` node on every iteration by a search
  over all the circuit's nodes. The read_access deck with ``op`` in place of
  its transient took 456 iterations in 67.7 s with its 512 seeds and 455
  iterations in 7.0 s without them; pd_current at fs spent 211 s of matrix
  load on 257 iterations. Note 19 counted the iterations alone and so
  acquitted the seeds; they, not the iteration count, set the 0.15 to 0.9 s
  an iteration, and each extra gmin step of note 26 cost as much.
- read_access's step ceiling of 50 ps set its time points (4935 for 235 ns).
  With trapezoidal integration the access time grew with the ceiling: 3.977
  ns at 50 ps, 4.023 ns at 100 ps, 4.132 ns from 200 ps to 5 ns, against
  3.967 ns with reltol 1e-4. Gear integration held at 3.996 ns from 200 ps
  to 5 ns in 1332 time points. In macro_rw and active_current the ceiling
  does not bind (about 120 time points a cycle are set by the edges), and
  gear with a 1 ns ceiling took more points there (macro_rw 21061 against
  17032, active_current 3786 against 3293); in macro_retention at tt gear
  with a 5 ns ceiling took fewer points (4837 against 6160) but more Newton
  iterations (24052 against 23309).

Fix: decks that take a DC point (pd_current, macro_retention, the
datasheet's wake deck) hold the seeds by switches that open 20 ps into the
transient (storage_held.inc, typed out by gen_core.tcl); pd_current at fs
went from 225 s to 22 s with 0.0253 against 0.0246 nA and VSSA at 289.35
against 289.19 mV, and macro_retention at tt reached its DC point in about
5 s with the same wake (62.471 ns) and 0 errors. read_access integrates by
gear with a 1 ns ceiling (2.712 ns at tt against 2.720 ns, in 2.0 minutes
under ``signoff sim``). macro_rw, read_access and active_current set device
bypass (read_access at ss, two copies side by side: 86 against 110 s of
device load over the same time points, 4.002 against 3.996 ns; active_current
at tt 147.844 against 147.819 uA), and macro_rw solves to reltol 2e-3 (a fifth
fewer iterations and time points at ss, 0 errors) with a truncation-error
factor (xtrtol) of 14 in place of 7 (58644 against 72156 iterations at ss,
0 errors). macro_retention keeps the defaults, because its hold current
moved with them: at tt it read 4.83 nA with the defaults, 4.52 nA with
bypass, 3.32 nA with reltol 2e-3 and 2.26 nA with both, with 0 errors and
the wake within 0.1 ns every time. The hold current is therefore good to
no better than a few tens of percent, and the datasheet says so. The model
bench fits its active current at tt alone, where the specification states
it and where the transistor check runs (its one-slice deck took about two
minutes a corner). macro_rw's transient,
about 83 time points a cycle at five Newton iterations each over 139
cycles, remains the largest part of CI. The whole CI run of commit 7d93dc2
took 247 CPU minutes, against about 365 for the runs that had ended in the
run of commit ebbd9c9 (README, section 5).

28 Data lines drawn beside the stack
====================================

The first drawn slice placed the sense amplifier beside the cell stack,
because its thirteen metal3 trunks stood right of its device rows and made
it 24.1 um wide. DL and DLB ran 64 um side by side on metal3 at 0.5 um,
with about 24 fF of wire each and 8.3 fF between them, and at ss the split
at SAE fell from 1102 mV on the schematic slice to 283 mV on the extracted
one. Carrying the data lines down through the amplifier to a write driver
below it, as the plan's order has it, still gave 20.0 and 18.0 fF and
385 mV at ss in a build that was not kept.

Fix: the trunks run over the amplifier's rows, so it is 20.0 um wide, and
the write driver and data-line precharge sit between the mux and the
amplifier, whose top row is the input pair. DL and DLB run mirror-symmetric
about a VSS shield from the mux's buses, which have a shield of their own,
and the trunks beside them end below the pair. The first cut still had
1.38 fF between the lines, from the pair's DL and DLB gate tracks side by
side and the mux's DLB stubs crossing the DL bus; a VSS track between the
gate tracks and minimum-width buses and stubs brought it to 0.88 fF. The
extracted data lines carry 14.33 and 12.78 fF. The core's wire estimates
took the new pitch of 22.485 um, and the replica's word line, whose load
was typed by hand, went from 41.4 to 25.3 fF with them. At ss the split at
SAE is 494.8 mV (``signoff sim signoff/kamram_slice.toml read_split
--corner ss`` on commit 8746686).

29 Rule slips while the slice was redrawn
=========================================

Three DRC slips were met while the blocks were moved under the columns.
The write driver's VSS tap first overlapped the amplifier's tap rail, and
the two strips' contacts at different pitches broke the licon, contact and
mcon spacing rules, with the amplifier's tap too close to the write
driver's nfets. The data-line precharge's risers put their via1 0.13 um
from the vias of the mux's stubs, so the cuts merged. A narrow riser to a
via2 pad left a 0.05 um metal2 notch.

Fix: the write driver stands 0.1 um above the amplifier with its own tap,
joined by via2 and metal2; the precharge risers end in the stub's via pad
through a metal2 strap; the riser is full width at the pad. DRC and LVS of
every drawn block are clean in signoff/kamram_slice.toml.
