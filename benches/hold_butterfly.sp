* ---------------------------------------------------------------------------
* hold_butterfly.sp : resting cell's butterfly on a lifted source
* ---------------------------------------------------------------------------

* rails, word line low, bitlines precharged
vsupply vdd      0 {vdd}
vword   word_off 0 0
vlift   lift     0 {lift}

* half-cells
xleft  vdd vdd word_off vdd lift 0 kamram_bitcell
xright vdd vdd word_off vdd lift 0 kamram_bitcell
vsweep xleft.qb 0        dc 0
vtie   xright.q xleft.qb 0

.dc vsweep 0 {vdd} 1m
.control
set num_threads=1
run
wrdata butterfly.txt v(xleft.q) v(xright.qb)
.endc
.end
