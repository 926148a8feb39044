# ==============================================================================
# config.mk : ORFS settings of the sequencer kurtau_seq on sky130hd
# ==============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = kurtau_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/kurtau_seq.sv
export SDC_FILE           = $(FLOW_DIR)/kurtau_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC maps for area, because the period leaves ample slack. The stock flow
# would read the SDC's period, in ns, as ABC's target in picoseconds, so the
# target is given here in case a speed script is chosen.
export ABC_AREA               = 1
export ABC_CLOCK_PERIOD_IN_PS = 31250

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# The core stands 5 um inside the die, so that the kit's met4 straps (27.14 um
# apart from 13.57 um) keep their via stacks clear of the met3 pins. A strap
# next to the die edge left a spacing violation the router took 20 passes on.
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 5 5 95 95
export PLACE_DENSITY = 0.55

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------

# The stock repair after the tree runs before the port budgets can follow the
# tree, so it is skipped and redone in post_cts.tcl once the SDC is read again.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export KURTAU_SDC             = $(SDC_FILE)
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# The kit's conb_1 beside some cells breaks npc.2, so it is padded before
# every legalisation.
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/pad_ties.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/pad_ties.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/pad_ties.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/pad_ties.tcl
