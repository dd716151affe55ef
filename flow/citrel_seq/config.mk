# citrel sequencer flow

export DESIGN_NAME = citrel_seq
export DESIGN_NICKNAME = citrel_seq
export PLATFORM = sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/citrel_seq.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/citrel_seq/constraint.sdc

# repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired with margin because the sign-off timing derates cells
# and nets by 5 %, which the flow does not.
export HOLD_SLACK_MARGIN = 0.2

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.4

# one core, fixed seed
export OR_SEED = 7
export NUM_CORES = 1
