# SAR FSM on sky130hd

export DESIGN_NAME = sar_fsm
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sar_fsm.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# Read the RTL with slang, which takes SystemVerilog in full as Verilator does
export SYNTH_HDL_FRONTEND = slang

# Repair and time both extremes
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

# Repair hold with 0.1 ns to spare, because a separate timer can differ from the flow by some tens of ps
export HOLD_SLACK_MARGIN = 0.1
