.. ---------------------------------------------------------------------------
.. design_review.rst : review findings against the plan and their cover
.. ---------------------------------------------------------------------------

=====================
KAMRAM design review
=====================

1 Plan review
=============

The plan was broken by working concrete cases through it at the worst corner,
with real loads, sequences and run times. The table below keeps each finding
that could be shown, with its severity, the fix taken and the test or run
that covers it. Rows of the sign-off configuration are named as in
``signoff/kamram.toml``. Figures in the finding column are estimates worked
by hand from the kit's model and mismatch parameters when the plan was
reviewed, not simulation results; figures in the last column name their run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At ss -20 C 1.62 V the sense pair runs in triode at a VDD common mode,
       so mirror mismatch reaches the input several times over. A 1 um2
       mirror gives a 4 sigma offset close to the whole split.
     - serious
     - Mirror of 8 um2 a device (32/0.25 um), pair of 1 um2 at L 0.5, output
       stage ratioed from one mirror device so its trip follows the mirror's
       balanced level, split of at least 400 mV targeted at SAE.
     - Goal sense_margin_mv from bl_split, sa_offset_mean and
       sa_offset_sigma at ss. ``make crossings`` runs sa_offset at sf -20 C
       and the other crossings and records them in doc/crossings.rst.
   * - F2
     - Reads at column word r mod 4 return only 0x0 then 0xF, so a stuck
       address bit, a failed 1-to-0 write or a macro that never wakes passes.
     - serious
     - Reads at column word (r + floor(r/2)) mod 4 in the row order 2, 0, 3,
       1 and so on, alternating 0xF and 0x0 from 0xF. Alias reads for A[1],
       A[3] and A[4]. wake_ns is taken at Q's rise on a 0xF read.
     - Rows function_tt, function, retention and wake.
   * - F3
     - A write sampled with SLEEP is cut short when ISO reaches the word-line
       clamps before the word line ends.
     - serious
     - READY falls and ISO rises on the falling edge after the SLEEP edge,
       so the access sampled there completes. Power-down follows at the next
       rising edge.
     - macro_rw writes in the SLEEP cycle, enters power-down from active,
       wakes and reads that word back. Rows seq_bench and seq_reset: the
       sequencer bench enters sleep with a write and with a read in the SLEEP
       cycle and checks the order of READY, ISO_N and PD_N.
   * - F4
     - Bitlines at VDD and open gates charge a collapsed VVDD in power-down,
       so the periphery leaks at nearly full supply.
     - serious
     - Every n-well on VDD and periphery PMOS sources on VVDD. ISO forces the
       mux selects, write drivers and the clock into VVDD off from always-on
       gates.
     - pd_current prints vvdd_mv, and macro_retention prints vvdd_mv and
       idd_hold_ua. With the data-line precharge off in sleep, pd_current at
       ff gives VVDD 415 mV (extracted slice), so the 0.2 V target is still
       open (failure note 7).
   * - F5
     - A whole-macro DC point without a full seed leaves symmetric cells at
       Q = QB, with crowbar current into VSSA.
     - moderate
     - Every cell is seeded. Decks that start from their seeds with uic
       set ``.ic`` on the stored 1 (``.nodeset`` 0 on the other); decks that
       take a DC point hold the stored 1 by a switch that opens 20 ps into
       the transient (failure note 27). Each whole-macro deck withholds its
       figures when a node lies between 20 % and 80 % of its cell supply.
     - pd_current, macro_rw, macro_retention, read_access, active_current,
       and hold_snm's array DC point.
   * - F6
     - The whole macro is about 13,000 equations, and all rows at five
       corners may pass the CI time budget.
     - serious
     - Measured CPU times are kept in the README's CI table. Only measured
       nodes are saved, TMAX is explicit, hold_snm takes its lift from an
       array-only DC point and the fault aims at a short row.
     - README CI table, from the runs named there.
   * - F7
     - A split taken at a time that the bench picks is an ideal delay, and
       near VDD DL lags BL because only the mux PMOS conducts.
     - serious
     - read_split drives the slice from kamram_ctrl, kamram_wldriver and one
       decoder path, and takes DL and DLB at the 50 % point of SAE.
     - Row bl_split at ss.
   * - F8
     - Inputs launched from the rising edge change before latches that close
       behind the control buffer.
     - moderate
     - The input latches close on an early CLK tap ahead of the control
       buffer.
     - macro_rw at every corner, with inputs changing 0.3 ns after the edge.
       Setup and hold of the latched inputs from the block bench
       inlatch_timing at the five corners, in the datasheet's timing
       section.
   * - F9
     - A model compared with the very block runs that fitted it proves
       nothing.
     - moderate
     - The model fits its parameters from block runs and is compared with a
       fresh read_access run at the same corner.
     - Row model_access at every corner; the fault
       sae_from_delay_tap.patch, which moves the model's word line to sense
       enable delay and is caught by bl_split.
   * - F10
     - The power-down budget assumed the PMOS paths leak little. The lift cuts
       only the NMOS paths.
     - moderate
     - ``make leakage`` splits the cell's NMOS and PMOS paths against the
       lift at ff 85 C 1.98 V. With 0.42/0.5 um pull-ups the NMOS path
       dominates at every lift (section 3).
     - ``make leakage`` and the pd_current row.
   * - F11
     - The kit's sf set makes nfet_01v8 fast and pfet_01v8 slow, so the hot
       read-stability corner was missing.
     - serious
     - sf is judged at 85 C and fs at -20 C.
     - Every row at the five corners.
   * - F12
     - Minimum cell devices carry about 55 mV of sigma(Vt), so the margins
       can fall below their limits at 3 sigma.
     - serious
     - Pull-downs of 1.0/0.15 um (cell ratio 2.4) and access devices of
       0.42/0.15 um, sized from the kit's mismatch figures.
     - Rows read_snm and hold_snm at the five corners.

2 Second review of the sequencing and the test pattern
======================================================

A second reading of the plan gave four more cases. Each was checked against
the circuit and the sequencer as built, and the table below gives the outcome.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ISO falls while CLK is high on wake, so the ISO-gated clock emits a
       late edge and an access that must be ignored can write the array. On
       sleep entry an access with EN = 1 starts at the edge that raises ISO.
     - serious
     - EN is gated by READY inside kamram_ctrl before the latches. ISO and
       READY change on falling CLK edges only.
     - macro_rw holds EN = WE = 1 at the sleep entry edge and the two wake
       edges, and reads back the words those writes would have hit.
   * - S2
     - Every A[5] partner of a rewritten word is rewritten too and holds the
       same data, so a dead A[5] passes every read.
     - serious
     - After the inverse pass 0x0 is written to row 0, column word 1, and
       row 8, column word 1 is read back as 0xF.
     - Row function_tt and function.
   * - S3
     - Only 0x0 and 0xF are written, so crossed data bits pass.
     - serious
     - 0x3 is written to row 5, column word 1 and 0x5 to row 10, column word
       2, and both are read back.
     - Row function_tt and function.
   * - S4
     - A user who stops CLK when READY falls leaves the macro powered, since
       power-down needs later edges.
     - moderate
     - Power-down is asserted at the first rising edge after READY falls.
       The pin table states that CLK must give that one edge before it
       stops.
     - macro_rw stops CLK after exactly that edge and checks PD while it is
       stopped.

3 One-cell leakage
==================

The run below is ``make leakage`` (schematic, ff, 85 C, 1.98 V, one cell,
current per cell in pA against the array-source lift). It sets the always-on resting
levels and the clamp's target lift.

======== ========== ========== ==========
Lift mV  NMOS pA    PMOS pA    Total pA
======== ========== ========== ==========
0        67.58      2.31       69.88
150      30.10      2.16       32.26
300      19.30      2.00       21.31
450      14.40      1.85       16.25
600      11.92      1.70       13.62
======== ========== ========== ==========

4 Review of the first circuit
=============================

The first whole circuit was read as netlists and waveforms and run at
corners that the sign-off does not cover. The table below keeps each finding,
measured on that circuit, with the fix taken and the run that covers it.
Figures in the last column name their run. The aims named here are the
design's own, and every locked limit stays as it was.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The read was timed from a fixed chain. At ss -20 C 1.62 V the data
       lines had split by 1.6 V when SAE fired, and the word line stayed on
       until the next precharge.
     - serious
     - SAE rises when a replica bitline trips. Three replica cells pull a
       column loaded like a real one (16 access drains, precharge and mux
       junctions, wire from the extracted cell), so the trip follows the
       cell current at every corner. SAE falls nine long-L stages later. A
       read's word line ends at the trip and a write's two stages after the
       window.
     - read_split at the five corners, read_access and active_current. On
       the extracted slice the split at SAE is 281.5 mV at ss and the read
       word line is 1.15 ns wide (``signoff sim signoff/kamram.toml
       read_split --corner ss`` on commit 58048e7). Read access at ss misses
       the aim of 3.0 ns (README section 3), and active current misses
       its limit (failure note 13).
   * - R2
     - The SAE driver was sized for 40 fF and drove about 280 fF, so SAE
       took 0.89 ns from 10 to 90 % at ss.
     - serious
     - The amplifier's tail is one 0.84/0.25 um device, so an amplifier
       loads SAE with 8.9 fF, and the driver is sized by logical effort for
       four amplifiers and their latches. The smaller amplifier of failure
       note 13 also resolves faster.
     - ctrl_pulses at ss prints sae_slew_ns = 0.17 and sae_to_saout_ns =
       0.75 with four amplifiers as its load, and sa_speed at ss gives 0.82
       ns against 1.14 ns for the first amplifier.
   * - R3
     - The offset had a systematic part, -17.4 mV at ss and -32.6 mV at ss
       1.98 V, from an output stage whose reference drifts with corner.
     - moderate
     - A pseudo-differential output stage compares OUTN with a copy driven
       from MIR (failure note 12). The mirror carries most of sigma.
     - sa_offset at ss (rows sa_offset_mean and sa_offset_sigma): mean
       -4.0 mV, sigma 27.7 mV over 50 samples on the kept amplifier.
   * - R4
     - In power-down 42.8 of 50.7 nA at ff 85 C 1.98 V flowed from VDD
       through the data-line precharge and the write drivers into VVDD.
     - moderate
     - The data-line precharge has its own gate PCHD_N, high in sleep, and
       every precharge device is at L 0.25 (failure notes 7 and 8).
     - pd_current at ff: 4.89 nA with VVDD held at VSS by the header's
       discharge device (failure notes 14 and 16, whole run of commit
       8fe19b7). The model bench splits power-down current into its array
       and periphery DC points at every corner (4.65 nA at ff together),
       but prints only their sum; the split by block inside the periphery
       was read once from a copy of the pd_current deck (failure note 8).
   * - R5
     - With the amplifier static and the out latch open, the split at SAE
       did not decide the read.
     - moderate
     - read_split also prints the split and SAOUT when the out latch closes
       (close_split_mv, close_saout_mv) and wrong_output.
     - ``make read_split_mismatch`` runs read_split over 50 samples at ss
       and fs and records any wrong output in doc/crossings.rst. Its run
       gave no wrong output, with SAOUT at 1.54 V or more when the latch
       closed in every sample.
   * - R6
     - macro_rw took about 30 minutes a corner, so CI ran 35 to 43 minutes.
     - serious
     - The functional decks (macro_rw, macro_retention, active_current) run
       with a TMAX of 400 ps in place of 100 ps, where a truncation-error
       step is kept anyway. read_access kept 50 ps, because 250 ps moved
       its figure by 1.6 %; it now integrates by gear with a 1 ns ceiling
       (failure note 27). The storage check of the whole-macro decks reads
       saved nodes instead of behavioural sources, hold_snm saves only the
       nodes its check reads, and the model bench starts beside macro_rw.
     - The README's CI table. At tt macro_rw fell from 29.6 to 15.6 minutes
       with 0 errors, macro_retention from 10.7 to 5.1 minutes, and
       active_current from 6.1 to 4.5 minutes with the same figure within
       0.1 % (``signoff sim signoff/kamram.toml BENCH --corner tt``). The
       whole .ci/run of commit 52d2b3a took 28 min 43 s and 197 CPU minutes.

5 Review of the drawn slice
===========================

The macro with its drawn and extracted slice was read as netlists, layout
and waveforms and rerun at typical and slow corners. The findings are
listed below with the fix taken and the run that covers each. Findings that
belong to the 8T variant have no cover yet, and their rows say so. No limit
was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7
     - Active current 181.5 uA at tt with the extracted slice against
       150 uA. A read's word line and sense window ran past their need,
       the column selects pulsed on every access, and every access
       discharged one bitline of all 16 columns.
     - serious
     - Measured split by block group and cycle type (``make power``). The
       replica and SAE chain fire on reads only, a write has its own
       timer, a read's word line ends three gates after the replica trip,
       PCH_N waits for the word line and WREN, the column selects are held
       from the latched address, the input latches share one clock
       inverter, the output stage is sized for 30 fF, and the word line is
       gated by the column address (four word lines a row). Failure notes
       13 and 21 to 25.
     - active_current at tt in CI: 147.8 uA on the first drawn slice
       (whole run of commit 7d93dc2) and 135.9 uA with the amplifier under
       the columns (whole run of commit b069806). The split of ``make
       power`` on commit 7d93dc2 is in the README, section 3; on the
       present slice its metered deck stopped at its 90-minute limit
       (failure note 25).
   * - R8
     - The slice is drawn loose (153 um2 a bit) with the amplifier beside
       the stack.
     - serious
     - The amplifier, write driver and data-line precharge are drawn under
       the four columns, every block within the pairs' 20 um, and the
       amplifier's trunks run over its rows. The core's wire estimates
       take the new pitch (22.485 um) and the 2.485 um of supply straps a
       word line crosses in each slice. The bit cell is not redrawn.
     - slice_area 1843.9 um2, 115.2 um2 a bit, cell 21.5 um2 (README,
       section 2), against targets of 1000, 62 and 8 um2 that are not met.
   * - R9
     - The data lines eat the split at SAE (283 mV extracted against
       1102 mV on the schematic slice at ss).
     - serious
     - DL and DLB run mirror-symmetric about a VSS shield from the mux's
       shielded buses through the write driver to the input pair, the
       amplifier's top row (failure note 28).
     - DL 14.33 fF, DLB 12.78 fF, 0.88 fF between them
       (``signoff extract signoff/kamram_slice.toml kamram_slice``). The
       split at SAE at every corner on the extracted slice is in README
       section 3: 494.8 mV at ss (slice_split) and 435.5 mV (bl_split,
       schematic SAE loads) in the whole run of commit b069806.
   * - R10
     - Nothing checks the common centroid of the sense pair and mirror.
     - moderate
     - scripts/centroid_check.py traces the nets of every finger of
       kamram_senseamp in the GDS and checks the centroids, orientation and
       end dummies of the pair, the mirror and the output stage.
       tests/faults/split_centroid.patch draws every matched row AABB.
     - tests/centroid_test.tcl in ``make test`` (clean layout passes, the
       AABB copy fails on all three centroids), and the [[fault]] of
       signoff/kamram_slice.toml, caught in CI.
   * - R11
     - The slice's bitline split is judged on the schematic in its own
       configuration.
     - serious
     - signoff/kamram_slice.toml lists the slice and its five drawn blocks,
       each from the slice's GDS, and read_split includes the drivers as
       fixtures. The pending 'tool:' row is gone.
     - slice_split met on extracted netlists in CI: 494.8 mV at ss
       against 50 mV, SIGNOFF PASS for kamram_slice (whole run of commit
       b069806).
   * - R12
     - Whole-macro benches run only on the extracted view.
     - moderate
     - read_split seeds its cells by hierarchical names, which signoff
       maps onto the extracted slice. ``gen_core.tcl --schematic FOLDER``
       writes the whole-macro storage files with the schematic slice's
       names, and ``make schematic`` runs a whole-macro bench from
       build/schematic, a view of the tree that takes those files.
     - read_split with --schematic in ``make test``. ``make schematic``
       at tt on commit 5ba810a: pd_current 70.5 pA and read_access
       2.260 ns on the schematic slice, against 74.4 pA and 2.712 ns on the
       extracted slice.
   * - R13
     - signoff noted that some sa_offset samples reached their operating
       point only through ngspice's transient fallback.
     - moderate
     - The deck solves with Sparse 1.3 and finds the trip in a coarse and
       a fine sweep (failure note 20).
     - sa_offset at ss and fs, 50 samples each, with no transient
       stepping in any log and the same offsets as before: mean -3.99 mV,
       sigma 27.74 mV at ss (``signoff sim signoff/kamram.toml sa_offset
       --corner ss --samples 50`` on the work tree of commit 9020ec8; the
       amplifier and its deck have not changed since).
   * - R14
     - The model's active current (144.1 uA) came from a deck that held
       A and D constant, 20.6 % below the transistors.
     - moderate
     - benches/model/active_charge.sp runs one slice with active_current's
       own stimulus, and at tt the model bench runs the whole-macro
       active_current deck beside it and prints active_error_pct.
     - model bench at tt on commit 2239d68: 125.95 uA against 147.82 uA,
       14.8 % low (``signoff sim signoff/kamram.toml model --corner tt``).
       With the core's control-line wire in its deck the model bench at tt
       gave 134.5 uA against 147.8 uA, 9.0 % low (whole run of commit
       7d93dc2), and on the slice with the amplifier under the columns
       125.96 uA against 135.87 uA, 7.3 % low (whole run of commit
       b069806).
   * - R15
     - The whole CI on two cores took 124.7 minutes.
     - serious
     - The functional decks start from their seeds with uic (failure note
       19), sa_offset lost its stepping (note 20), decks that take a DC
       point hold their seeds by switches, read_access integrates by gear,
       and macro_rw solves to looser tolerances with device bypass (note
       27). The budget of about 120 CPU minutes is still missed
       (ci_cpu_budget in signoff/pending).
     - The README's CI table, with CPU minutes a bench and the two-core
       estimate, from the whole run of commit b069806: 170 CPU minutes,
       28 min 51 s on eight cores, about 85 minutes on two by a list
       schedule at eight-core run times (247 CPU minutes in the run of
       commit 7d93dc2).
   * - R16
     - The 8T variant's write port keeps the 6T cell's read stability.
     - serious
     - Part of the 8T variant, not yet built.
     - None yet. variant_8t in signoff/pending.
   * - R17
     - Firing the replica on reads only removes what ends a write, and
       precharge could fight a late word line.
     - moderate
     - A write ends on its own six-stage timer, and PCH_N is held off
       while WLEN, its delayed copy or WREN is high. CLKL gates both
       pulses (failure note 21).
     - ctrl_pulses at ff (cycles 4 and 5 end CLK while the word line is
       up, and PCH_N waits) and at ss, where in cycles 6 and 7 PCH_N turns on 1.49 and 1.14 ns after
       the CLK fall, with the word line below 1 uV and WREN below 11 uV (``signoff sim
       benches/blocks/blocks.toml ctrl_pulses --corner ss`` on commit
       6cb6f17, before the word lines were gated). macro_rw at every corner
       in CI (whole run of commit b069806).
   * - R18 to R21
     - The 8T variant: extracted core for its read access, its power-down
       target, its single-ended sense margin and the CI budget with it.
     - serious and moderate
     - Part of the 8T variant, not yet built.
     - None yet. variant_8t in signoff/pending.

6 Review of the current figures
===============================

The README and the datasheet were read against active_current's stimulus,
macro_retention's hold and the sequencer's bridges in the whole-macro bench.
The finding is kept below; it changed the documents alone.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The documents named no active-current pattern and gave a hold
       current with CLK running that left out the sequencer.
     - moderate
     - Both name the pattern; their current figures say they exclude
       the sequencer and need CLK stopped.
     - Documents only.
