* ---------------------------------------------------------------------------
* kamram_senseamp.spice : mirror-loaded sense amplifier with ratioed output
* ---------------------------------------------------------------------------
* Junctions: one contacted diffusion a terminal, ad = as = w*0.29, pd = ps = 2*(w+0.29)
* The mirror diode is on the DLB side, so OUTN falls when DL > DLB.
* The output stage is a scaled copy of one mirror device against one tail
* unit, so its trip follows the level OUTN holds at balance across corners.

.subckt kamram_senseamp DL DLB SAE SAOUT VVDD VDD VSS

* tail, eight units
XT1  TAIL  SAE  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XT2  TAIL  SAE  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XT3  TAIL  SAE  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XT4  TAIL  SAE  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XT5  TAIL  SAE  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XT6  TAIL  SAE  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XT7  TAIL  SAE  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XT8  TAIL  SAE  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* input pair
XM1  OUTN  DL   TAIL VSS sky130_fd_pr__nfet_01v8 w=2.0  l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58   ; 1 um2 at L 0.5, the pair runs in triode at VDD
XM2  MIR   DLB  TAIL VSS sky130_fd_pr__nfet_01v8 w=2.0  l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58   ; 1 um2 at L 0.5, the pair runs in triode at VDD

* mirror load
XL1  OUTN  MIR  VVDD VDD sky130_fd_pr__pfet_01v8 w=32.0 l=0.25 ad=9.28   as=9.28   pd=64.58 ps=64.58  ; 8 um2 for 2 mV sigma(Vt), short to raise the balanced level
XL2  MIR   MIR  VVDD VDD sky130_fd_pr__pfet_01v8 w=32.0 l=0.25 ad=9.28   as=9.28   pd=64.58 ps=64.58  ; 8 um2 for 2 mV sigma(Vt), short to raise the balanced level

* reset while SAE is low
XR1  OUTN  SAE  VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XR2  MIR   SAE  VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ratioed output stage, 3/8 of XL1 against one tail unit
XOP  SAOUT OUTN VVDD VDD sky130_fd_pr__pfet_01v8 w=12.0 l=0.25 ad=3.48   as=3.48   pd=24.58 ps=24.58
XON  SAOUT SAE  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* output held low while SAE is low
XPS  SAEN  SAE  VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XNS  SAEN  SAE  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XOR  SAOUT SAEN VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

.ends
