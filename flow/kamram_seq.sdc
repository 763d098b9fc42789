# ---------------------------------------------------------------------------
# kamram_seq.sdc : timing constraints of the sequencer
# ---------------------------------------------------------------------------
current_design kamram_seq

# ----------------------------------------------------------------- clock
create_clock -name clk -period 20.0 [get_ports CLK]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------- inputs
# SLEEP and RST_N come from logic launched on the rising edge, which may
# change them 0.3 ns after it.
set inputs [get_ports {RST_N SLEEP}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk -max 4.0 $inputs
set_input_delay -clock clk -min 0.3 $inputs

# ----------------------------------------------------------------- outputs
set outputs [get_ports {PD_N ISO_N RDY}]
set_load 0.010 $outputs
set_output_delay -clock clk -max 4.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
