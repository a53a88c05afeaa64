export DESIGN_NAME = amavref_seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(AMAVREF_ROOT)/rtl/amavref_seq.sv
export SDC_FILE      = $(AMAVREF_ROOT)/flow/amavref_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC period is in ns, while abc takes ps.
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# CORNERS
# The kit's slowest and fastest Liberty around 1.4 to 1.95 V and -20 to 85 C. The flow repairs both.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA  = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.45
