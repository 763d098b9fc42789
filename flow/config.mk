# ---------------------------------------------------------------------------
# config.mk : stock flow settings of the sequencer
# ---------------------------------------------------------------------------
KAMRAM_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KAMRAM_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------- design
export DESIGN_NAME        = kamram_seq
export DESIGN_NICKNAME    = kamram_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(KAMRAM_FLOW)/../rtl/kamram_seq.sv
export SDC_FILE           = $(KAMRAM_FLOW)/kamram_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------- corners
# Slow is the hot low-voltage set and fast the cold high-voltage one, the
# kit's nearest views outside 1.62 to 1.98 V and -20 to 85 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KAMRAM_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KAMRAM_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------- floorplan
# A few dozen cells: a fixed core wide enough for two strap pairs of the
# platform's met4 and met5 grid.
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.52 5.44 54.28 54.40
export PLACE_DENSITY = 0.50

# ----------------------------------------------------------------- repair
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10
export NUM_CORES          = 2
