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

# cells
# The flow may use only these logic cells: inverters and buffers, which have no series stack, and the
# cells that the RTL needs. Their overstress is measured by `make cell-stress`.
export REITH_CELLS = inv_1 inv_2 inv_4 clkinv_1 clkinv_2 buf_1 buf_2 buf_4 clkbuf_1 clkbuf_2 clkbuf_4 \
	nand2_1 and2_1 dfrtp_1 dfrtn_1 dlclkp_1 dlrtn_1 conb_1
KIT_CELLS := $(shell sed -n 's/^ *cell *( *"\(sky130_fd_sc_hd__[a-z0-9_]*\)" *).*/\1/p' $(SLOW_LIB_FILES))
KEPT_CELLS = $(addprefix sky130_fd_sc_hd__,$(REITH_CELLS)) %__fill_1 %__fill_2 %__fill_4 %__fill_8 %__tapvpwrvgnd_1 \
	%__decap_3 %__decap_4 %__decap_6 %__decap_8 %__decap_12 %__diode_2
export DONT_USE_CELLS = $(filter-out $(KEPT_CELLS),$(KIT_CELLS))

# The clock AND must keep the gated clock on its lower input, so the resizer swaps no pins.
export SKIP_PIN_SWAP = 1

# floorplan
# The core is kept wide enough for one met4 and one met5 strap of the stock grid.
export DIE_AREA = 0 0 45 45
export CORE_AREA = 5 5 40 40
export PLACE_DENSITY = 0.4

# clock tree on the gated clock only, and the ripple counter's clocks after it
export PRE_CTS_TCL = $(REITH_ROOT)/flow/pre_cts.tcl
export POST_CTS_TCL = $(REITH_ROOT)/flow/post_cts.tcl

export NUM_CORES = 2
