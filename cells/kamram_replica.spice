* ---------------------------------------------------------------------------
* kamram_replica.spice : replica bitline that times sense enable
* ---------------------------------------------------------------------------
* Junctions: one contacted diffusion a terminal, ad = as = w*0.29, pd = ps = 2*(w+0.29)
* Three cells pull a replica bitline that is loaded like a real one, so it
* falls three times as fast as a read bitline. The cell current sets both
* slopes at every corner, so the split at the trip tracks the cell.
* Loads that carry no signal are merged into one device of the summed
* width, with the summed junctions of the devices they stand for.

.subckt kamram_replica WLEN RD SAE RDECN RWL PCH_N RTRIP RDONE VVDD VDD VSSA VSS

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

* word-line load, the other 29 access gates of a row
XWGL VSS   RWL   VSS   VSS sky130_fd_pr__nfet_01v8 w=12.18 l=0.15 ad=3.532  as=3.532  pd=41.18 ps=41.18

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
* The drawn cell carries 0.872 fF of bitline wire and 1.468 fF of word-line
* wire (extracted 4 x 4 array, wiring alone). The replica runs 16 cells of
* each, with 1.2 fF more bitline down to the mux and 17.6 fF more word line
* across the slice periphery (29.25 um a slice, as in the core).
cbitline  RBL VSS 15.2f
cwordline RWL VSS 41.0f

* ---------------------------------------------------------------------------
* Replica amplifier
* ---------------------------------------------------------------------------

* A read's data lines split by S at SAE, and an amplifier four sigma of
* offset off reads as if they split by about 0.6 S (ss, 50 samples). The
* dummy line below is one replica cell on 1.67 times the load of a bitline
* and its data line, so it splits by 0.6 S at every corner, and a
* half-size amplifier with the drawn slice's wire, halved, reads it.

* dummy line
XDA  DLR   RWL   DQ    VSS sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XDP  DQ    VDD   VSSA  VSS sky130_fd_pr__nfet_01v8 w=1.0   l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XDPR DLR   PCH_N VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84  l=0.25 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XDJN DLR   VSS   DLR   VSS sky130_fd_pr__nfet_01v8 w=5.83  l=0.15 ad=1.691  as=1.691  pd=12.24 ps=12.24 ; 15 access, 4 mux and a write-driver drain, split over both sides
XDJP DLR   VDD   DLR   VDD sky130_fd_pr__pfet_01v8 w=5.09  l=0.15 ad=1.476  as=1.476  pd=10.76 ps=10.76 ; precharge, equaliser, 5 mux and a write-driver drain, split over both sides
cdummyline DLR VSS 86f

* half-size copy of kamram_senseamp, DL held at VDD
XRT  RTAIL SAE   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42  l=0.25 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XRM1 ROUTN VDD   RTAIL VSS sky130_fd_pr__nfet_01v8 w=1.0   l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
XRM2 RMIR  DLR   RTAIL VSS sky130_fd_pr__nfet_01v8 w=1.0   l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
XRL1 ROUTN RMIR  VVDD  VDD sky130_fd_pr__pfet_01v8 w=12.0  l=0.25 ad=3.48   as=3.48   pd=24.58 ps=24.58
XRL2 RMIR  RMIR  VVDD  VDD sky130_fd_pr__pfet_01v8 w=12.0  l=0.25 ad=3.48   as=3.48   pd=24.58 ps=24.58
XRR1 ROUTN SAE   VVDD  VDD sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XRR2 RMIR  SAE   VVDD  VDD sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XRRR RREF  SAE   VVDD  VDD sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XROP RDONE ROUTN VVDD  VDD sky130_fd_pr__pfet_01v8 w=4.0   l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
XRRP RREF  RMIR  VVDD  VDD sky130_fd_pr__pfet_01v8 w=4.0   l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
XRON RDONE RREF  RONS  VSS sky130_fd_pr__nfet_01v8 w=0.5   l=2.0  ad=0.145  as=0.145  pd=1.58  ps=1.58
XRRN RREF  RREF  RRNS  VSS sky130_fd_pr__nfet_01v8 w=0.5   l=2.0  ad=0.145  as=0.145  pd=1.58  ps=1.58
XRSO RONS  SAE   VSS   VSS sky130_fd_pr__nfet_01v8 w=1.0   l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XRSR RRNS  SAE   VSS   VSS sky130_fd_pr__nfet_01v8 w=1.0   l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XRPS RSAEN SAE   VVDD  VDD sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XRNS RSAEN SAE   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XROR RDONE RSAEN VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* half the drawn amplifier's wire; RDONE adds half an out-latch gate
cmirror    RMIR  VSS 15.6f
coutn      ROUTN VSS 13.7f
creference RREF  VSS 8.3f
cdone      RDONE VSS 11.2f
ctail      RTAIL VSS 4.9f
coutsource RONS  VSS 2.5f
crefsource RRNS  VSS 2.4f
csaen      RSAEN VSS 4.9f

.ends kamram_replica
