export DESIGN_NAME = hsls_seq
export DESIGN_NICKNAME = hsls_seq
export PLATFORM = sky130hd

SEQ_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SEQ_ROOT := $(abspath $(SEQ_DIR)/../..)
SEQ_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(SEQ_ROOT)/rtl/hsls_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQ_DIR)/constraint.sdc

# timing at both ends of the kit's range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5
