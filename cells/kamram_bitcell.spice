* ---------------------------------------------------------------------------
* kamram_bitcell.spice : six-transistor cell on a liftable source
* ---------------------------------------------------------------------------
* Junctions: one contacted diffusion a terminal, ad = as = w*0.29, pd = ps = 2*(w+0.29)

.subckt kamram_bitcell BL BLB WL VDD VSSA VSS

* pull-downs
XPD1 Q   QB VSSA VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; cell ratio 2.4 for read SNM at sf
XPD2 QB  Q  VSSA VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; cell ratio 2.4 for read SNM at sf

* pull-ups
* Long channel: at L 0.15 the off pull-up leaks about 3.7 nA at ff 85 C,
* which the source lift cannot cut. At L 0.5 the whole PMOS path is
* about 2 pA (make leakage).
XPU1 Q   QB VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU2 QB  Q  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* access
XAX1 BL  WL Q    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 90 uA read at ss, far above the 10 uA need
XAX2 BLB WL QB   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 90 uA read at ss, far above the 10 uA need

.ends
