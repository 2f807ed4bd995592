# ------------------------------------------------------------------------------
# config.mk        stock OpenROAD flow of trimctl on sky130hd
# ------------------------------------------------------------------------------

# DESIGN_DIR is the folder of this file, into which the flow testbench
# copies the RTL under rtl/ before it calls make.

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = trimctl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(DESIGN_DIR)/rtl/*.sv))
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The macro runs from 1.62 V to 1.98 V and 0 C to 70 C. At 1.60 V the cells
# are slower cold than hot, hence the slow corner at -40 C. The kit has no
# library above 1.95 V, and of its two at 1.95 V the cold one gives the
# smaller hold slack.
LIBERTY_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and repair
# ------------------------------------------------------------------------------

# About a third of the core holds cells
export DIE_AREA           = 0 0 110 110
export CORE_AREA          = 5.52 5.44 104.42 103.36
export HOLD_SLACK_MARGIN  = 0.10

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

export OR_SEED            = 7
