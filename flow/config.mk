# clotiq_encoder on sky130hd
export DESIGN_NAME = clotiq_encoder
export DESIGN_NICKNAME = clotiq_encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(CLOTIQ_ROOT)/rtl/clotiq_encoder.sv
export SDC_FILE = $(CLOTIQ_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast Liberty for repair and the final report
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
# The core sits 10 um inside the die. With the core at the die edge, met3 pins
# landed beside the power straps' via stacks and left spacing markers.
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10.12 10.88 79.58 79.04
export PLACE_DENSITY = 0.6
