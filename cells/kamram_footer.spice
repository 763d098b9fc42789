* ---------------------------------------------------------------------------
* kamram_footer.spice : array-source footer and lift clamp
* ---------------------------------------------------------------------------
* Junctions: single contacted diffusion, ad = as = w*0.29, pd = ps = 2*(w+0.29).

.subckt kamram_footer PD VSSA VDD VSS

* ----------------------------------------------------------------- gate driver
XDP   GATE  PD    VDD   VDD   sky130_fd_pr__pfet_01v8 w=1    l=0.25 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; off in power-down, l=0.25 for low leakage
XDN   GATE  PD    VSS   VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.25 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; holds the footer off

* ----------------------------------------------------------------- footer
* 6 x 7/0.15: 20 ohm at ss. 16 cells reading draw 1.4 mA there (90 uA each),
* so the array source rises less than 30 mV.
XF0   VSSA  GATE  VSS   VSS   sky130_fd_pr__nfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58
XF1   VSSA  GATE  VSS   VSS   sky130_fd_pr__nfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58
XF2   VSSA  GATE  VSS   VSS   sky130_fd_pr__nfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58
XF3   VSSA  GATE  VSS   VSS   sky130_fd_pr__nfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58
XF4   VSSA  GATE  VSS   VSS   sky130_fd_pr__nfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58
XF5   VSSA  GATE  VSS   VSS   sky130_fd_pr__nfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58

* ----------------------------------------------------------------- clamp
XC0   VSSA  VSSA  VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.122 as=0.122 pd=1.42  ps=1.42  ; diode, sets the power-down lift
.ends
