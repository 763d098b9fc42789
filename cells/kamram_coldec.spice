* ---------------------------------------------------------------------------
* kamram_coldec.spice : static column decoder with isolated select outputs
* ---------------------------------------------------------------------------
* Diffusions: ad = as = 0.29 w, pd = ps = 2 (w + 0.29), single contact each.

.subckt kamram_coldec A0 A0N A1 A1N ISO SEL0 SEL1 SEL2 SEL3
+ SELN0 SELN1 SELN2 SELN3 VVDD VDD VSS

* ---------------------------------------------------------------------------
* Decode on VVDD
* ---------------------------------------------------------------------------

* The selects follow the latched address and stay on between accesses.
* A new address reaches them while CLK is low, when the bitlines and data
* lines are all under precharge, so the mux only shares charge between
* lines that are pulled to VDD before the next rising edge.

* word 0
XP0A CN0   A1N   VVDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; 0.64/0.84: NAND2 into the 2/0.84 driver
XP0B CN0   A0N   VVDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XN0A CN0   A1N   C0S  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN0B C0S   A0N   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* word 1
XP1A CN1   A1N   VVDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XP1B CN1   A0    VVDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XN1A CN1   A1N   C1S  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1B C1S   A0    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* word 2
XP2A CN2   A1    VVDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XP2B CN2   A0N   VVDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XN2A CN2   A1    C2S  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2B C2S   A0N   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* word 3
XP3A CN3   A1    VVDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XP3B CN3   A0    VVDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XN3A CN3   A1    C3S  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3B C3S   A0    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---------------------------------------------------------------------------
* Select drivers on VDD
* ---------------------------------------------------------------------------
* SEL = not CN and not ISO. The ISO pfet sits on VDD and the ISO nfet
* pulls SEL low, so CN may float with VVDD while ISO=1. SELN follows SEL
* through an always-on inverter and rests at VDD.

* word 0
XP0I G0S   ISO   VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58   as=0.58   pd=4.58 ps=4.58 ; 2, L 0.25: charges 8 nfet gates, off in sleep
XP0C SEL0  CN0   G0S  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XN0C SEL0  CN0   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN0I SEL0  ISO   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: holds SEL at rest
XP0N SELN0 SEL0  VDD  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XN0N SELN0 SEL0  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 1.68/0.15: SELN falls on 8 pfet gates, long L cuts its leakage in sleep

* word 1
XP1I G1S   ISO   VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58   as=0.58   pd=4.58 ps=4.58
XP1C SEL1  CN1   G1S  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XN1C SEL1  CN1   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1I SEL1  ISO   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1N SELN1 SEL1  VDD  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XN1N SELN1 SEL1  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* word 2
XP2I G2S   ISO   VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58   as=0.58   pd=4.58 ps=4.58
XP2C SEL2  CN2   G2S  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XN2C SEL2  CN2   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2I SEL2  ISO   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2N SELN2 SEL2  VDD  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XN2N SELN2 SEL2  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* word 3
XP3I G3S   ISO   VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58   as=0.58   pd=4.58 ps=4.58
XP3C SEL3  CN3   G3S  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XN3C SEL3  CN3   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3I SEL3  ISO   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3N SELN3 SEL3  VDD  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XN3N SELN3 SEL3  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends kamram_coldec
