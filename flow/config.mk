# reith_ctrl on the stock sky130hd flow; REITH_ROOT is set by flow/run.sh
export DESIGN_NAME = reith_ctrl
export DESIGN_NICKNAME = reith_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(REITH_ROOT)/rtl/reith_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(REITH_ROOT)/flow/reith_ctrl.sdc

# timing corners
# ss at -40 C is the slower of the two ss libraries at 1.60 V, and ff at -40 C the faster at 1.95 V.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The core is kept wide enough for one met4 and one met5 strap of the stock grid.
export DIE_AREA = 0 0 45 45
export CORE_AREA = 5 5 40 40
export PLACE_DENSITY = 0.4

# clock tree on the gated clock only
export PRE_CTS_TCL = $(REITH_ROOT)/flow/pre_cts.tcl

export NUM_CORES = 2
