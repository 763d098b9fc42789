* ---------------------------------------------------------------------------
* macro_dut.inc : macro, supplies and output loads of whole-macro testbenches
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/bench_driver.inc
.include $ROOT/cells/kamram_slice.spice
.include $ROOT/cells/kamram_core.spice

* ----------------------------------------------------------------- supplies
vsupply vdd    0 {vdd}
vdrive  vdrive 0 {vdd}

* ----------------------------------------------------------------- macro
xdut vdd 0 clk en we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 ready
+ pd_n iso_n rdyin kamram_core

cq0    q0    0 30f
cq1    q1    0 30f
cq2    q2    0 30f
cq3    q3    0 30f
cready ready 0 30f
