* ---------------------------------------------------------------------------
* kamram_replica.spice : replica bitline that times sense enable
* ---------------------------------------------------------------------------
* Junctions: one contacted diffusion a terminal, ad = as = w*0.29, pd = ps = 2*(w+0.29)
* Three cells pull a replica bitline that is loaded like a real one, so it
* falls three times as fast as a read bitline. The cell current sets both
* slopes at every corner, so the split at the trip tracks the cell.
* Loads that carry no signal are merged into one device of the summed
* width, with the summed junctions of the devices they stand for.

.subckt kamram_replica WLEN RD RDECN RWL PCH_N RTRIP VVDD VDD VSSA VSS

* replica row gate, a row NAND3 enabled on reads only
XPDW RDECN WLEN  VVDD  VDD sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XPDA RDECN RD    VVDD  VDD sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XPDB RDECN VVDD  VVDD  VDD sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNDW RDECN WLEN  RS1   VSS sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNDA RS1   RD    RS2   VSS sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNDB RS2   VVDD  VSS   VSS sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1

* active replica cells, an access device on a pull-down held on
XRA0 RBL   RWL   RQ0   VSS sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XRP0 RQ0   VDD   VSSA  VSS sky130_fd_pr__nfet_01v8 w=1.0   l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XRA1 RBL   RWL   RQ1   VSS sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XRP1 RQ1   VDD   VSSA  VSS sky130_fd_pr__nfet_01v8 w=1.0   l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XRA2 RBL   RWL   RQ2   VSS sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XRP2 RQ2   VDD   VSSA  VSS sky130_fd_pr__nfet_01v8 w=1.0   l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* word-line load, the other 5 access gates of a word's line
XWGL VSS   RWL   VSS   VSS sky130_fd_pr__nfet_01v8 w=2.1   l=0.15 ad=0.609  as=0.609  pd=7.1   ps=7.1

* bitline load, 13 access drains, precharge and mux junctions
XBDL RBL   VSS   VSS   VSS sky130_fd_pr__nfet_01v8 w=5.46  l=0.15 ad=1.583  as=1.583  pd=18.46 ps=18.46
XPRE RBL   PCH_N VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XEQJ RBL   VDD   RBL   VDD sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMXN RBL   VSS   RBL   VSS sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMXP RBL   VDD   RBL   VDD sky130_fd_pr__pfet_01v8 w=1.5   l=0.25 ad=0.435  as=0.435  pd=3.58  ps=3.58

* trip detector
XPTR RTRIP RBL   VVDD  VDD sky130_fd_pr__pfet_01v8 w=3.36  l=0.15 ad=0.9744 as=0.9744 pd=7.3   ps=7.3   ; 4:1 skew trips high, early in the fall; drives the WLEN NOR
XNTR RTRIP RBL   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* wire loads
* The drawn cell carries 0.872 fF of bitline wire, and a word line's metal3
* track 1.49 fF for each cell it crosses (extracted 4 x 4 array, wiring
* alone). The replica runs 16 cells of each, with 1.2 fF more bitline down
* to the mux and 1.5 fF more word line across the slices' supply straps
* (2.485 um a slice, as in the core).
cbitline  RBL VSS 15.2f
cwordline RWL VSS 25.3f

.ends kamram_replica
