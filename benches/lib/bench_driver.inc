* ---------------------------------------------------------------------------
* bench_driver.inc : pin driver of the macro testbenches
* ---------------------------------------------------------------------------
* Roughly an inv_2, on the bench's own supply VDRIVE, so that the macro's
* VDD current is its own.

.subckt bench_driver IN OUT VDRIVE VSS
xpull_up   OUT IN VDRIVE VDRIVE sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_down OUT IN VSS    VSS    sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends bench_driver
