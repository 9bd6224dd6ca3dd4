# iselp_cal through the kit's stock OpenROAD flow (ORFS, platform sky130hd). flow/flow.mk and
# meas/flow.py run it as: make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=RUN ISELP_ROOT=ROOT
ISELP_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = iselp_cal
export DESIGN_NICKNAME = iselp_cal
export PLATFORM        = sky130hd

# SystemVerilog (typedef enum, casts): yosys's built-in slang front end
export VERILOG_FILES      = $(ISELP_ROOT)/rtl/iselp_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ISELP_ROOT)/flow/constraint.sdc

# about 60 flops and 3000 um^2 of cells: a core at 40% gives a die of about 8000 um^2
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# The stock flow repairs one corner: give it both extremes of meas/flow.py's STA, so that setup
# is repaired at the slow one and hold at the fast one (signoff help closing).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# hold repaired to 0.1 ns: the flow's global-route parasitics against the routed extraction
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# Port budgets count from the registers' mean clock arrival once the tree exists: the SDC is read
# again after clock tree synthesis and the timing repaired then (flow/post_cts.tcl). SDC_FILE is
# unset by then, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ISELP_ROOT)/flow/post_cts.tcl
export ISELP_SDC              = $(SDC_FILE)
