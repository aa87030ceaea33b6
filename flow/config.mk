export DESIGN_NAME = ratio_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(RATIO_ROOT)/rtl/ratio_ctrl.sv
export SDC_FILE = $(RATIO_ROOT)/flow/ratio_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# the kit's nearest libraries to 1.62 and 1.98 V; at -40 C each was the worse of its pair with 100 C on this
# design, and the hold margin covers the 30 mV that the fast one lacks
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# two threads, since other work shares the machine
export NUM_CORES = 2
