# eggtwin_bist on the stock OpenROAD flow, platform sky130hd (flow/flow.sh).
export DESIGN_NAME     = eggtwin_bist
export DESIGN_NICKNAME = eggtwin_bist
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(EGGTWIN_ROOT)/rtl/eggtwin_bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(EGGTWIN_ROOT)/flow/constraint.sdc

# Two corners, each with its stock library: slow ss 100 C 1.60 V and fast
# ff -40 C 1.95 V, both timed and repaired. The macro's rail reaches 1.98 V in
# normal mode, above the fast library's 1.95 V.
EGGTWIN_LIB_DIR  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(EGGTWIN_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(EGGTWIN_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# About 200 cells: a fixed die with room for the 41 pins and the power grid.
export DIE_AREA  = 0 0 110 110
export CORE_AREA = 10 10 100 100
export PLACE_DENSITY = 0.50

export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT    = 100
