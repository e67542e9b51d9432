# ============================================================================
# config.mk   OpenROAD flow settings of csa_ctrl
# ============================================================================

FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
HD_LIB_DIR  := $(or $(PDK_ROOT),/opt/pdk)/$(or $(PDK),sky130A)/libs.ref/sky130_fd_sc_hd/lib

# ============================================================================
# Design
# ============================================================================

export DESIGN_NAME        = csa_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/csa_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/csa_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow reads ABC's delay target from the SDC only where the period is a
# literal number, so it is given here in ps.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# ============================================================================
# Floorplan
# ============================================================================
# The core is about four times the cell area, so the router has room at
# every pin.

export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

# ============================================================================
# Corners and repair
# ============================================================================
# With both Liberty corners loaded, the flow repairs setup and hold at each
# of them. The hold margin covers the difference between the flow's last
# estimate and the routed design's extracted parasitics.

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ============================================================================
# Run
# ============================================================================

export NUM_CORES = 4
