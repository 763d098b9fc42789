* ---------------------------------------------------------------------------
* kamram_pchgate.spice : bitline precharge gated by column select
* ---------------------------------------------------------------------------
* Junctions: one contacted diffusion a terminal, ad = as = w*0.29, pd = ps = 2*(w+0.29)
* PCH_Nc = PCH_N and SELc. Only the selected column word's precharge turns
* off for an access; the other twelve columns keep theirs on and their
* bitlines at VDD, because their word lines stay low. ISO holds every SEL
* low in sleep, so all precharge stays on there, as PCH_N does.
* The output pfets are off in sleep and have L 0.25 for leakage.

.subckt kamram_pchgate PCH_N SEL0 SEL1 SEL2 SEL3 PCH_N0 PCH_N1 PCH_N2 PCH_N3 VDD VSS

* word 0
XPA0 PB0    PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   ; 1.26/1.26: f = 3 into the driver
XPB0 PB0    SEL0  VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNA0 PB0    PCH_N PS0 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNB0 PS0    SEL0  VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XPO0 PCH_N0 PB0   VDD VDD sky130_fd_pr__pfet_01v8 w=5    l=0.25 ad=1.45   as=1.45   pd=10.58 ps=10.58 ; 5/1.7: 12 precharge gates and the wire across four slices, ~50 fF
XNO0 PCH_N0 PB0   VSS VSS sky130_fd_pr__nfet_01v8 w=1.7  l=0.15 ad=0.493  as=0.493  pd=3.98  ps=3.98

* word 1
XPA1 PB1    PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XPB1 PB1    SEL1  VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNA1 PB1    PCH_N PS1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNB1 PS1    SEL1  VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XPO1 PCH_N1 PB1   VDD VDD sky130_fd_pr__pfet_01v8 w=5    l=0.25 ad=1.45   as=1.45   pd=10.58 ps=10.58
XNO1 PCH_N1 PB1   VSS VSS sky130_fd_pr__nfet_01v8 w=1.7  l=0.15 ad=0.493  as=0.493  pd=3.98  ps=3.98

* word 2
XPA2 PB2    PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XPB2 PB2    SEL2  VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNA2 PB2    PCH_N PS2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNB2 PS2    SEL2  VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XPO2 PCH_N2 PB2   VDD VDD sky130_fd_pr__pfet_01v8 w=5    l=0.25 ad=1.45   as=1.45   pd=10.58 ps=10.58
XNO2 PCH_N2 PB2   VSS VSS sky130_fd_pr__nfet_01v8 w=1.7  l=0.15 ad=0.493  as=0.493  pd=3.98  ps=3.98

* word 3
XPA3 PB3    PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XPB3 PB3    SEL3  VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNA3 PB3    PCH_N PS3 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNB3 PS3    SEL3  VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XPO3 PCH_N3 PB3   VDD VDD sky130_fd_pr__pfet_01v8 w=5    l=0.25 ad=1.45   as=1.45   pd=10.58 ps=10.58
XNO3 PCH_N3 PB3   VSS VSS sky130_fd_pr__nfet_01v8 w=1.7  l=0.15 ad=0.493  as=0.493  pd=3.98  ps=3.98

.ends kamram_pchgate
