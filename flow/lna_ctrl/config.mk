export DESIGN_NAME = lna_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../../rtl/lna_ctrl.sv)
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 65.28

# Slow corner: ss at 1.60 V and 100 C, the library nearest the worst of 1.62 V and 85 C.
# Fast corner: ff at 1.95 V and -40 C, the library nearest 1.98 V and -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Port delays count from the registers' mean clock arrival, which exists only once the tree is built,
# so timing repair after CTS runs in post_cts.tcl with the SDC read again. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export CTRL_SDC_FILE = $(SDC_FILE)

# conb_1 spacing at each step that legalises
export PRE_DETAIL_PLACE_TCL = $(DESIGN_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(DESIGN_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/tie_padding.tcl
