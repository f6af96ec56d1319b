# ==============================================================================
# config.mk   ORFS configuration of intac_clkgen
# ==============================================================================

FLOW_DIR := $(dir $(abspath $(DESIGN_CONFIG)))

export DESIGN_NAME     = intac_clkgen
export DESIGN_NICKNAME = intac_clkgen
export PLATFORM        = ihp-sg13g2

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

export VERILOG_FILES      = $(FLOW_DIR)intac_clkgen.sv
export SDC_FILE           = $(FLOW_DIR)intac_clkgen.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Hold is repaired to 50 ps above zero at both corners.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# ------------------------------------------------------------------------------
# Output stage
# ------------------------------------------------------------------------------

# The RTL instantiates its own clock buffer, delay chains, AND gates and port
# drivers. Their dont_touch reaches OpenROAD, which neither removes nor resizes
# them, and no port buffers are added after the output stage.
export SYNTH_CANONICALIZE_TCL = $(FLOW_DIR)synth_attributes.tcl
export DONT_BUFFER_PORTS      = 1
export PDN_TCL                = $(FLOW_DIR)pdn.tcl

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# At 35% utilisation the core was 51 um wide, too narrow for the platform's
# TopMetal1 straps (PDN-0185).
export CORE_UTILIZATION  = 25
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# The kit's fanout limit of 8 holds for the clock tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

# The platform's tracks miss the cell grid, so they are made again on the
# cells' pitches, with the matching layer adjustment.
export MAKE_TRACKS   = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Filler cells only, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
