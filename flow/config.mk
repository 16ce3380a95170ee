# Calibration logic on IHP SG13G2

FLOW_FOLDER := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_FOLDER)/..)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sar_cal
export DESIGN_NICKNAME = emmol_sar_cal
export PLATFORM = ihp-sg13g2

# Yosys reads the SystemVerilog through its built-in slang frontend
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_cal.sv
export SDC_FILE = $(FLOW_FOLDER)/constraint.sdc

# Slow and fast corners, both repaired, hold with 0.1 ns to spare
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The power ring needs a core of at least 100 um and 20 um between core and die.
# The core's corners lie on the 0.48 um site and the 3.78 um row grid.
export DIE_AREA = 0 0 150.72 151.2
export CORE_AREA = 20.16 22.68 130.56 128.52
export PLACE_DENSITY = 0.6

# Tracks and global routing
export MAKE_TRACKS = $(FLOW_FOLDER)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_FOLDER)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 also binds the clock buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill, without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(FLOW_FOLDER)/fill.tcl

# Timing per corner and the derate as the final session holds them
export POST_FINAL_REPORT_TCL = $(FLOW_FOLDER)/final_report.tcl

# Threads and the detailed router's seed
export NUM_CORES = 2
export OR_SEED = 7
