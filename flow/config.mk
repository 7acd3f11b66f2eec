DECODER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
PDK_ROOT ?= /opt/pdk
KIT_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = savtx_decoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(DECODER_FLOW)/../rtl/savtx_decoder.sv)
export SDC_FILE = $(DECODER_FLOW)/savtx_decoder.sdc

# CORNERS
# The delay cells are slowest at ss, -40 C and fastest at ff, -40 C, so both corners are cold.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export DCLK_TIMING = $(WORK_HOME)/dclk_timing.tcl

# SYNTHESIS
export ABC_AREA = 1

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.5

# REPAIR
export HOLD_SLACK_MARGIN = 0.1

# REPORTS
export POST_FINAL_REPORT_TCL = $(DECODER_FLOW)/corner_slack.tcl
