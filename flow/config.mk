# Hoalif sequencer on sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = hoalif_seq
export DESIGN_NICKNAME = hoalif_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/hoalif_seq.sv
export SDC_FILE = $(FLOW_DIR)/hoalif_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both sign-off corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# Fixed die, two met4 power stripes wide
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# Stay within two cores of a shared machine
export NUM_CORES = 2
