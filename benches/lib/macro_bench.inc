* ---------------------------------------------------------------------------
* macro_bench.inc : macro with its sequencer for whole-macro testbenches
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/macro_dut.inc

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
