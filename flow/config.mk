# GAIVO sequencer on sky130hd

GAIVO_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
GAIVO_ROOT := $(abspath $(GAIVO_FLOW)/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = gaivo_seq
export DESIGN_NICKNAME = gaivo_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(GAIVO_ROOT)/rtl/gaivo_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(GAIVO_FLOW)/gaivo_seq.sdc

# Slow and fast Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold 0.1 ns past zero to leave room for the routed parasitics and
# for timing each corner alone.
export HOLD_SLACK_MARGIN = 0.1

# Repair against port budgets taken from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(GAIVO_FLOW)/post_cts.tcl
export GAIVO_SDC = $(SDC_FILE)

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4

# Space tie cells before every legalisation
export PRE_DETAIL_PLACE_TCL = $(GAIVO_FLOW)/tie_padding.tcl
export PRE_CTS_TCL = $(GAIVO_FLOW)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(GAIVO_FLOW)/tie_padding.tcl
