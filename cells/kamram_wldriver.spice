* ---------------------------------------------------------------------------
* kamram_wldriver.spice : word-line driver with isolation clamp
* ---------------------------------------------------------------------------
* Diffusions: ad = as = 0.29 w, pd = ps = 2 (w + 0.29), single contact each.

.subckt kamram_wldriver DECN ISO WL VVDD VDD VSS

* driver, skewed for the rising edge
XPDRV   WL DECN VVDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58 ; 3/1: f = 7.7 into 46 fF (8 access gates, 24 fF of track, 17.6 fF of gaps)
XNDRV   WL DECN VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; 1: falls in 0.15 ns at ss

* clamp held on by ISO while VVDD is down
XNCLAMP WL ISO  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: holds a quiet line at 0

.ends kamram_wldriver
