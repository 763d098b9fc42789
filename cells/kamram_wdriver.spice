* ---------------------------------------------------------------------------
* kamram_wdriver.spice : tri-state write drivers on DL and DLB
* ---------------------------------------------------------------------------
* Junctions: one contacted diffusion a terminal, ad = as = w*0.29, pd = ps = 2*(w+0.29)
* PMOS sources sit on VVDD with their wells on VDD. WRENN must be held at VDD
* in sleep, or the enable PMOS conducts from a precharged DL into a collapsed VVDD.

.subckt kamram_wdriver DIN WREN WRENN DL DLB VVDD VDD VSS

* data inverter
XPI  DINB DIN   VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI  DINB DIN   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DL driver, follows DIN
XPD  PL   DINB  VVDD VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XPDE DL   WRENN PL   VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XNDE DL   WREN  NL   VSS sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 ; pulls the bitline low through the mux nfet at fs
XND  NL   DINB  VSS  VSS sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 ; pulls the bitline low through the mux nfet at fs

* DLB driver, follows not DIN
XPB  PLB  DIN   VVDD VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XPBE DLB  WRENN PLB  VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XNBE DLB  WREN  NLB  VSS sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 ; pulls the bitline low through the mux nfet at fs
XNB  NLB  DIN   VSS  VSS sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 ; pulls the bitline low through the mux nfet at fs

.ends
