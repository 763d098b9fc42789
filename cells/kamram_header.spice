* ---------------------------------------------------------------------------
* kamram_header.spice : periphery power switch and slow gate driver
* ---------------------------------------------------------------------------
* Junctions: single contacted diffusion, ad = as = w*0.29, pd = ps = 2*(w+0.29).

.subckt kamram_header PD VVDD VDD VSS

* ----------------------------------------------------------------- gate driver
* Both stages use l=0.25 PMOS because pfet_01v8 at l=0.15 leaks up to 50 nA/um
* at ff 85 C.
XI1P  PDB   PD    VDD   VDD   sky130_fd_pr__pfet_01v8 w=1    l=0.25 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; small, off in power-down
XI1N  PDB   PD    VSS   VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.25 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; small
XI2P  GATE  PDB   VDD   VDD   sky130_fd_pr__pfet_01v8 w=4    l=0.25 ad=1.16  as=1.16  pd=8.58  ps=8.58  ; header off in about 2 ns
XI2N  GATE  PDB   VSS   VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.3  ad=0.29  as=0.29  pd=2.58  ps=2.58  ; slow fall, 5 ns gate ramp sets the wake inrush

* ----------------------------------------------------------------- discharge
* Holds VVDD at VSS while the header is off, where it would otherwise rest
* anywhere from 0.3 to 1.3 V. It shares the header's gate, so it lets go as
* the header turns on, and it is long and narrow for a small crossover
* current.
XD    VVDD  GATE  VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------- switch
* 72 x 10/0.25: 9 ohm at ss -20 C for 30 mV at 3 mA; l=0.25 keeps the off
* leakage near 1 pA/um at ff 85 C.
XH0   VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH1   VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH2   VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH3   VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH4   VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH5   VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH6   VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH7   VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH8   VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH9   VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH10  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH11  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH12  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH13  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH14  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH15  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH16  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH17  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH18  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH19  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH20  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH21  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH22  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH23  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH24  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH25  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH26  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH27  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH28  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH29  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH30  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH31  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH32  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH33  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH34  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH35  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH36  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH37  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH38  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH39  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH40  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH41  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH42  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH43  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH44  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH45  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH46  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH47  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH48  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH49  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH50  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH51  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH52  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH53  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH54  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH55  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH56  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH57  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH58  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH59  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH60  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH61  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH62  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH63  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH64  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH65  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH66  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH67  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH68  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH69  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH70  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
XH71  VVDD  GATE  VDD   VDD   sky130_fd_pr__pfet_01v8 w=10   l=0.25 ad=2.9   as=2.9   pd=20.58 ps=20.58
.ends
