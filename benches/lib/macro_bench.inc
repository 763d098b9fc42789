* ---------------------------------------------------------------------------
* macro_bench.inc : macro, sequencer and loads of whole-macro testbenches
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

* ----------------------------------------------------------------- sequencer
* kamram_seq runs in Icarus. Its outputs read low at the DC point, before
* Icarus has run, which is the sleep state. d_cosim allows one analysis a
* run, so a deck holds exactly one tran and no op.
.model seq_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/kamram_seq.vvp"]
aseq_in  [clk rst_n sleep] [seq_clk seq_rst_n seq_sleep] seq_in
aseq     [seq_clk seq_rst_n seq_sleep] [seq_pd_n seq_iso_n seq_rdy] seq_rtl
aseq_out [seq_pd_n seq_iso_n seq_rdy] [pd_n iso_n rdyin] seq_out

* ----------------------------------------------------------------- storage
.include $ROOT/benches/gen/storage_probe.inc
