# ------------------------------------------------------------------------------
# config.mk    Stock flow settings of the Cotbin logic on sky130hd
# ------------------------------------------------------------------------------

export DESIGN_NAME     = cotbin_logic
export DESIGN_NICKNAME = cotbin_logic
export PLATFORM        = sky130hd

# ------------------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------------------

# COTBIN_SOURCES is the project's LOGIC list, passed in by run.sh
ifeq ($(strip $(COTBIN_SOURCES)),)
$(error COTBIN_SOURCES is empty; run the flow through flow/run.sh)
endif

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(addprefix $(COTBIN_ROOT)/, $(COTBIN_SOURCES))

# No adder map, so ABC builds each adder for speed. The kit's full adder
# cells chain into a ripple carry of about 1 ns a bit at the slow corner.
export ADDER_MAP_FILE =

# The flow drops SDC_FILE after placement, so the clock-tree hook reads the
# constraints again under a name of its own.
export SDC_FILE              = $(COTBIN_ROOT)/flow/cotbin.sdc
export COTBIN_SDC            = $(SDC_FILE)
export POST_CTS_TCL          = $(COTBIN_ROOT)/flow/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(COTBIN_ROOT)/flow/corner_reports.tcl

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Both views lie beyond the 1.71 to 1.89 V range of the slice.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan, placement and repair
# ------------------------------------------------------------------------------

export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.60

# The word outputs sit together on one edge (flow/io.tcl).
export IO_CONSTRAINTS = $(COTBIN_ROOT)/flow/io.tcl

# Inputs only: each output is driven by its own register or gate. A port
# buffer behind a word register takes about 0.25 ns of the 0.9 ns that the
# 16:4 tree leaves at the slow corner.
export BUFFER_PORTS_ARGS = -inputs

# Port budgets count from the mean clock arrival, which exists only once the
# tree is built, so timing repair runs in the clock-tree hook instead.
export SKIP_CTS_REPAIR_TIMING = 1
export SETUP_SLACK_MARGIN     = 0.05
export HOLD_SLACK_MARGIN      = 0.05
export TNS_END_PERCENT        = 100
