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
an operating point. Behavioural probes in ``benches/gen/storage_probe.inc``
count nodes lying between 20 % and 80 % of VDD - VSSA, and every whole-macro
deck withholds its figures when that count is above zero in the first 2 ns.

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

7 Periphery supply floating in power-down (open)
================================================

In the whole sign-off run (schematic), pd_current leaves VVDD between 927 and 1245 mV in
power-down over the five corners (1216 mV at tt), against the architecture's
target of below 0.2 V. The likely path
runs from the precharged bitlines through the off mux PMOS onto DL and DLB, and
from there through the off write-driver PMOS stacks into VVDD, whose own
pull-down leakage is smaller. The path has not been split by a run yet. The
supply current stays at 0.051 uA or less (ff), so no limit is missed.

Fix: none yet. The target stays open in the pending list.
