* ---------------------------------------------------------------------------
* kamram_senseamp.spice : mirror-loaded sense amplifier, replica-biased output
* ---------------------------------------------------------------------------
* Junctions: one contacted diffusion a terminal, ad = as = w*0.29, pd = ps = 2*(w+0.29)
* The mirror diode is on the DLB side, so OUTN falls when DL > DLB.
* The pair runs in triode at a VDD common mode, so OUTN moves less than the
* input. The output stage is therefore a pseudo-differential copy: XOP and
* XON compare OUTN against the same devices XRP and XRN driven from MIR, so
* it trips at the mirror's balanced level at every corner and supply.

.subckt kamram_senseamp DL DLB SAE SAOUT VVDD VDD VSS

* tail
XT   TAIL  SAE  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; short for a light SAE, about 0.16 mA at ss

* input pair
XM1  OUTN  DL   TAIL VSS sky130_fd_pr__nfet_01v8 w=2.0  l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; 1 um2, a small share of sigma and a light load on the data lines
XM2  MIR   DLB  TAIL VSS sky130_fd_pr__nfet_01v8 w=2.0  l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; 1 um2, a small share of sigma and a light load on the data lines

* mirror load
XL1  OUTN  MIR  VVDD VDD sky130_fd_pr__pfet_01v8 w=24.0 l=0.25 ad=6.96   as=6.96   pd=48.58  ps=48.58  ; 6 um2, most of sigma, its mismatch reaches the input about six times over
XL2  MIR   MIR  VVDD VDD sky130_fd_pr__pfet_01v8 w=24.0 l=0.25 ad=6.96   as=6.96   pd=48.58  ps=48.58  ; 6 um2, most of sigma, its mismatch reaches the input about six times over

* reset while SAE is low
XR1  OUTN  SAE  VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XR2  MIR   SAE  VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XRR  REF   SAE  VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; REF starts high, so XON holds SAOUT low until MIR settles

* output stage and its replica
XOP  SAOUT OUTN VVDD VDD sky130_fd_pr__pfet_01v8 w=8.0  l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  ; 4 um2, its mismatch reaches the input about three times over
XRP  REF   MIR  VVDD VDD sky130_fd_pr__pfet_01v8 w=8.0  l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  ; equal to XOP
XON  SAOUT REF  ONS  VSS sky130_fd_pr__nfet_01v8 w=1.0  l=2.0  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; long, so REF sits near VDD/2 and gm stays low
XRN  REF   REF  RNS  VSS sky130_fd_pr__nfet_01v8 w=1.0  l=2.0  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; equal to XON
XSO  ONS   SAE  VSS  VSS sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; with XSR, cuts the REF preset current while SAE is low
XSR  RNS   SAE  VSS  VSS sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; equal to XSO

* output held low while SAE is low
XPS  SAEN  SAE  VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XNS  SAEN  SAE  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XOR  SAOUT SAEN VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

.ends
