export PLATFORM = asap7
export DESIGN_NAME = spreadclock_ctrl
export DESIGN_NICKNAME = spreadclock_ctrl

DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR := $(abspath $(DESIGN_DIR)/../rtl)
export VERILOG_FILES = $(addprefix $(RTL_DIR)/,$(shell MAKEFLAGS= make -s -C $(RTL_DIR) --no-print-directory core))
export SYNTH_HDL_FRONTEND = slang

# low-threshold cells, as the rest of the design; with the regular ones the mash11-to-ptr path missed clk_fb by 175 ps
# at the slow corner after the tree
export ASAP7_USE_VT = LVT
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# the flow's own reading of the period fails on the SDC's variables, so abc maps for clk_fb's period read here
export ABC_CLOCK_PERIOD_IN_PS := $(shell sed -n 's/^set fb_period \([0-9.]*\).*/\1/p' $(SDC_FILE))

# synthesis at the slow corner, repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 20

# port delays count from the built tree, so the SDC is read again after it and timing is repaired there
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export CONSTRAINT_SDC = $(SDC_FILE)

# at 40 % and 0.55 the router needed five passes to clear its markers and a fifth more CPU
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.45
