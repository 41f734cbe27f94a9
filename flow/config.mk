export PROJECT_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = cic
export DESIGN_NICKNAME = cic
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cic.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/cic.sdc
export SYNTH_HDL_FRONTEND = slang

export SYNTH_ARGS = -noabc

export SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# pins sit on met3 at the die edge, clear of the via stacks of a met4 stripe at the core edge
export CORE_MARGIN = 4

export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.15

export OR_SEED = 1
