export DESIGN_NAME = hq_ladder
export DESIGN_NICKNAME = hq_ladder
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/hq_ladder.sv
export SDC_FILE = $(DESIGN_DIR)/hq_ladder.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The slowest and fastest Liberty that the kit ships for sky130_fd_sc_hd: ss at -40 C and 1.28 V,
# and ff at -40 C and 1.95 V. ff at 100 C has faster inverters but slower registers and buffers.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# RUN
export NUM_CORES = 2
export OR_SEED = 7
