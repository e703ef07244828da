# ------------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of baton_ctrl on sky130hd
# ------------------------------------------------------------------------------
BATON_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
BATON_ROOT := $(patsubst %/,%,$(dir $(BATON_FLOW)))
LIBERTY    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME        = baton_ctrl
export PLATFORM           = sky130hd
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(BATON_ROOT)/rtl/baton_ctrl.sv \
                            $(BATON_ROOT)/rtl/baton_loop_filter.sv \
                            $(BATON_ROOT)/rtl/baton_fine_encoder.sv \
                            $(BATON_ROOT)/rtl/baton_edge_counter.sv \
                            $(BATON_ROOT)/rtl/baton_band_search.sv \
                            $(BATON_ROOT)/rtl/baton_lock_detector.sv
export SDC_FILE           = $(BATON_FLOW)/baton_ctrl.sdc

# ORFS reads ABC's period from the SDC's text, which names it by a variable.
# The divided clock's period is given, because its counter is the deepest logic.
export ABC_CLOCK_PERIOD_IN_PS = 4900

# The kit's half-adder chain is too slow for the divided-edge counter at the
# slow corner, so ABC builds the adders from gates.
export ADDER_MAP_FILE :=

# The SDC is read again after the tree is built, when ORFS has dropped SDC_FILE
export BATON_SDC          = $(BATON_FLOW)/baton_ctrl.sdc

# ---------------------------------------------------------------- corners
# Bounds of 1.71 to 1.89 V and -40 to 125 C (baton_ctrl flow notes, section 2)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Tie cells kept apart at every legalisation
export PRE_DETAIL_PLACE_TCL = $(BATON_FLOW)/tie_padding.tcl
export PRE_CTS_TCL          = $(BATON_FLOW)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(BATON_FLOW)/tie_padding.tcl

# ---------------------------------------------------------------- timing repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(BATON_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.05
export TNS_END_PERCENT        = 100
