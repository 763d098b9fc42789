* ---------------------------------------------------------------------------
* kamram_precharge.spice : bitline pair pull-up and equaliser
* ---------------------------------------------------------------------------
* Junctions: one contacted diffusion a terminal, ad = as = w*0.29, pd = ps = 2*(w+0.29)

.subckt kamram_precharge BL BLB PCH_N VDD

* pull-ups
XPBL  BL  PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; L 0.25: off on the data lines in sleep, a few pA
XPBLB BLB PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; restores a written-low line within the low phase with room

* equaliser
XEQ   BL  PCH_N BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
