export DESIGN_NAME = sakmix_seq
export DESIGN_NICKNAME = sakmix_seq
export PLATFORM = ihp-sg13g2

flow_dir := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(flow_dir)/../rtl/sakmix_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/sakmix_seq.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# The core is sized for the grid's TopMetal1 straps rather than the cells.
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.85

# timing
# The flow repairs setup 0.1 ns past zero at the slow library, because the fast
# library's own 0.3 ns budget on the outputs is only checked after routing.
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.05
# A port buffer adds a stage to every clock-to-output path, which the fast
# corner's budget cannot spare; each output is driven by its own register.
export DONT_BUFFER_PORTS = 1

# The platform's tracks are off the cells' 0.48 by 0.42 grid, which slows the router.
export MAKE_TRACKS = $(flow_dir)/tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells are left out, and the fill goes in before detailed routing so
# that the router sees it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(flow_dir)/fill.tcl
