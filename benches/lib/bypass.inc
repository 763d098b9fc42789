* ---------------------------------------------------------------------------
* bypass.inc : device bypass for whole-macro decks that judge active figures
* ---------------------------------------------------------------------------
* A transistor whose terminal voltages moved less than the tolerances since
* its last evaluation keeps its last currents and charges, and most of the
* macro rests in any one cycle. Measured on copies of the decks run by
* ngspice outside signoff (failure note 27): read_access at ss, two copies
* side by side, 86 against 110 s of device load over the same time points,
* access 4.002 against 3.996 ns; active_current at tt 147.844 against
* 147.819 uA; macro_rw at ss the same time points and 0 errors.
* macro_retention, which also prints the hold current, does without it: a
* copy with bypass and reltol 2e-3 read 2.26 nA of hold current against
* 4.83 nA without either.
.option bypass=1
