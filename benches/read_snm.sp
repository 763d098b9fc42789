bit cell read butterfly
* ---------------------------------------------------------------------------
* read_snm.sp : one cell's read butterfly, word line and bitlines high
* ---------------------------------------------------------------------------

* bias rails
VDD  vdd 0 {vdd}
VBL  bl  0 {vdd}
VBLB blb 0 {vdd}
VWL  wl  0 {vdd}

* half-cells
* X1 gives the Q side with QB forced, X2 the QB side with Q forced by the
* same sweep. Each curve therefore carries one cell's own devices.
X1   bl blb wl vdd 0 0 kamram_bitcell
X2   bl blb wl vdd 0 0 kamram_bitcell
VX   x1.qb 0     dc 0
VT   x2.q  x1.qb 0

* butterfly
.dc VX 0 {vdd} 1m
.control
run
wrdata butterfly.txt v(x1.q) v(x2.qb)
.endc

.end
