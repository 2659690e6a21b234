export DESIGN_NAME     = bf_encoder
export DESIGN_NICKNAME = bf_encoder
export PLATFORM        = sky130hd

# BF_ROOT: the project's root, from flow/run.sh
export VERILOG_FILES      = $(BF_ROOT)/rtl/bf_encoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(BF_ROOT)/flow/bf_encoder.sdc

# slow and fast corners, timed and repaired together
HD_LIB                = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# about 100 cells
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# hold repaired with 0.1 ns to spare
export HOLD_SLACK_MARGIN = 0.1

# timing repair after the tree, with the SDC read again (flow/post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(BF_ROOT)/flow/post_cts.tcl
export BF_SDC                 = $(BF_ROOT)/flow/bf_encoder.sdc

export OR_SEED   = 42
export NUM_CORES = 2
