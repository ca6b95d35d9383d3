# forcel_ctrl on sky130hd: the stock OpenROAD-flow-scripts flow.
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=build/flow
# flow/run_flow.sh runs it and reads its figures; the work folder stays
# outside the repository's sources (build/flow by default).
FORCEL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = forcel_ctrl
export DESIGN_NICKNAME = forcel_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FORCEL_FLOW)/../rtl/forcel_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FORCEL_FLOW)/constraint.sdc

# Two timing corners, repaired together (the stock flow repairs one corner
# otherwise). They stand for the project's ss_1v62_m40 and ff_1v98_125: the
# kit's nearest Liberty views are ss at -40 C, 1.60 V and ff at 100 C, 1.95 V.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# 50 signal pins and about 100 gates and port buffers: a fixed 100 um square
# holds them at low density, under the stock grid's met4 and met5 straps.
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 10.12 10.88 89.70 89.76
export PLACE_DENSITY = 0.3

# The decode has no hold to fix (the levels are static): keep the kit's delay
# cells out, which the port buffering otherwise picks for their small area.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s* sky130_fd_sc_hd__dlymetal6s* \
  sky130_fd_sc_hd__dlygate4sd* sky130_fd_sc_hd__dlybuf4s*

# A fixed seed for the detailed router; NUM_CORES is set by run_flow.sh (2).
export OR_SEED = 7

# The worst setup and hold slack at each corner, written beside the flow's
# own final report (reports/.../6_corner_slack.rpt)
export POST_FINAL_REPORT_TCL = $(FORCEL_FLOW)/corner_slack.tcl
