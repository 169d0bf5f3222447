# Sensor logic flow settings

# Locate the project from this file
PROJECT_HOME := $(abspath $(dir $(DESIGN_CONFIG))/..)
export FLOW_SETTINGS = $(PROJECT_HOME)/flow

# Name the design
export DESIGN_NAME = thermo_logic
export DESIGN_NICKNAME = thermo
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(addprefix $(PROJECT_HOME)/rtl/, \
  thermo_counter.sv thermo_test.sv thermo_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SETTINGS)/constraint.sdc

# Take the kit's Liberty views
# The repair steps see only one corner unless both are listed.
KIT_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# Size a small die
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.65

# Set the routing grid
# The platform's tracks miss the cells' grid of 0.48 by 0.42 um.
export MAKE_TRACKS = $(FLOW_SETTINGS)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SETTINGS)/fastroute.tcl

# Build the clock tree within the fanout limit
# Liberty's fanout limit of 8 binds the clock nets as well. At 100 um between
# buffers the oscillator clock's root drove 16 buffers, at 50 um it drives
# no more than 8.
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 60
export CTS_BUF_DISTANCE = 50

# Repair hold with margin
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Fill without decap cells
# signoff's closing notes for this kit advise fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Report the slack of each corner
export POST_FINAL_REPORT_TCL = $(FLOW_SETTINGS)/corner_slack.tcl

# Limit threads
export NUM_CORES = 2
