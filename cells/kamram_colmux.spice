* ---------------------------------------------------------------------------
* kamram_colmux.spice : four-to-one bitline pair transmission gates
* ---------------------------------------------------------------------------
* Junctions: one contacted diffusion a terminal, ad = as = w*0.29, pd = ps = 2*(w+0.29)
* The nfet passes the write low. Near VDD only the pfet conducts, so it carries
* the read split onto DL and DLB and is the wider device. It is at L 0.25
* because in sleep it holds off the bitlines at VDD from a collapsed DL, and
* pfet_01v8 at L 0.15 leaks about 9 nA/um at ff 85 C.

.subckt kamram_colmux BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 DL DLB
+ SEL0 SEL1 SEL2 SEL3 SELN0 SELN1 SELN2 SELN3 VDD VSS

* pair 0
XN0  BL0  SEL0  DL  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP0  BL0  SELN0 DL  VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.25 ad=0.435  as=0.435  pd=3.58 ps=3.58
XNB0 BLB0 SEL0  DLB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB0 BLB0 SELN0 DLB VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.25 ad=0.435  as=0.435  pd=3.58 ps=3.58

* pair 1
XN1  BL1  SEL1  DL  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1  BL1  SELN1 DL  VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.25 ad=0.435  as=0.435  pd=3.58 ps=3.58
XNB1 BLB1 SEL1  DLB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB1 BLB1 SELN1 DLB VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.25 ad=0.435  as=0.435  pd=3.58 ps=3.58

* pair 2
XN2  BL2  SEL2  DL  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2  BL2  SELN2 DL  VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.25 ad=0.435  as=0.435  pd=3.58 ps=3.58
XNB2 BLB2 SEL2  DLB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB2 BLB2 SELN2 DLB VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.25 ad=0.435  as=0.435  pd=3.58 ps=3.58

* pair 3
XN3  BL3  SEL3  DL  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP3  BL3  SELN3 DL  VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.25 ad=0.435  as=0.435  pd=3.58 ps=3.58
XNB3 BLB3 SEL3  DLB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB3 BLB3 SELN3 DLB VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.25 ad=0.435  as=0.435  pd=3.58 ps=3.58

.ends
