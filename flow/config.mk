SAIRO_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
include $(SAIRO_ROOT)/rtl/rtl.mk

# DESIGN
export PLATFORM        = asap7
export DESIGN_NAME     = sairo_core
export DESIGN_NICKNAME = sairo
export VERILOG_FILES   = $(addprefix $(SAIRO_ROOT)/,$(RTL_CORE_SOURCES))
export SDC_FILE        = $(SAIRO_ROOT)/flow/sairo.sdc

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export CORNER             = WC

# TIMING CORNERS
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# RUN
# Four threads, as many as a bench's own ngspice runs at once; the detailed router takes
# three minutes with them and eight with one.
export NUM_CORES = 4
export OR_SEED   = 1
