* ---------------------------------------------------------------------------
* kamram_inlatch.spice : static input latch, open while CK is low
* ---------------------------------------------------------------------------
* Diffusions: ad = as = 0.29 w, pd = ps = 2 (w + 0.29), single contact each.

.subckt kamram_inlatch D CK CKN Q QN VVDD VDD VSS

* CKN comes from one inverter in kamram_ctrl shared by all twelve latches.
* Its fall closes the nfet side and sets the hold time.

* D only reaches gates, so a pin held high cannot feed a collapsed VVDD
* the way a pass gate would.
XPINA PIN D   VVDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; 1.26/0.64: XN settles within 0.15 ns at ss
XPINB XN  CK  PIN  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XNINB XN  CKN NIN  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XNINA NIN D   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* storage inverter and complement buffer
XPFWD Q   XN  VVDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; 1.26/0.64: two NAND2 inputs plus wire
XNFWD Q   XN  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPOUT QN  Q   VVDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; same load on QN
XNOUT QN  Q   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* keeper, a tri-state inverter on while CK=1
XPKA  KP  Q   VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: only holds XN against leakage
XPKB  XN  CKN KP   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNKB  XN  CK  KN   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNKA  KN  Q   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends kamram_inlatch
