# sram_sequencer on the stock ORFS flow
# flow/run.sh passes PROJECT, the repository's root, so that the paths below
# stay relative to it.
export DESIGN_NAME = sram_sequencer
export DESIGN_NICKNAME = sram_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT)/rtl/sram_sequencer.sv
export SDC_FILE = $(PROJECT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Liberty of the kit itself, timed at the slow and the fast corner
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The platform's power ring needs CORE_MARGIN (17.5 um) on each side; the
# 65 um core holds the 17 flip-flops and their logic at about 45 % utilisation.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.5

# Tracks on the cells' grid
# The platform's tracks miss the cell pins' grid, which slows routing.
export MAKE_TRACKS = $(PROJECT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Fill with filler cells only
# The platform's list adds decap cells, which this platform's closing notes
# advise against.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
