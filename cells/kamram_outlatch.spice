* ---------------------------------------------------------------------------
* kamram_outlatch.spice : isolated read data latch and output driver
* ---------------------------------------------------------------------------
* Junctions: one contacted diffusion a terminal, ad = as = w*0.29, pd = ps = 2*(w+0.29)
* SAOUT and SAE come from VVDD and may float at any level in sleep. Each
* enters only a NAND or NOR whose series device is held off by ISO, so no
* gate on VDD passes current from a collapsed input.
* Every PMOS is at L 0.25 or more because pfet_01v8 at L 0.15 leaks about
* 50 nA/um at ff 85 C 1.98 V, against 5 pA/um at L 0.25, and this latch
* stays powered in sleep.

.subckt kamram_outlatch SAOUT SAE ISO Q VDD VSS

* isolation inverse
XPI  ISOB  ISO   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI  ISOB  ISO   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* data gate, DATAN = not (SAOUT and not ISO)
XPD1 DATAN SAOUT VDD  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58
XPD2 DATAN ISOB  VDD  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58
XND1 DATAN SAOUT ND   VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XND2 ND    ISOB  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* enable gate, OPENN = not (SAE or ISO)
XPE1 PE    ISO   VDD  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XPE2 OPENN SAE   PE   VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XNE1 OPENN SAE   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNE2 OPENN ISO   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO  OPEN  OPENN VDD  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58
XNO  OPEN  OPENN VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input transmission gate
XNT  STORE OPEN  DATAN VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XPT  STORE OPENN DATAN VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58

* keeper, enabled while closed
XPF  STOREB STORE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNF  STOREB STORE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPK1 PK    STOREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak, so the gate overwrites it
XPK2 STORE OPEN  PK   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK2 STORE OPENN NK   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK1 NK    STOREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, so the gate overwrites it

* output driver, 30 fF
XPQ  Q     STORE VDD  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.25 ad=0.58   as=0.58   pd=4.58 ps=4.58 ; 2.0/0.75: fanout of about 4 into 30 fF, 0.6 ns from SAE at ss on either edge
XNQ  Q     STORE VSS  VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

.ends
