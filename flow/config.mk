# Ducaz sequencer flow configuration

export DESIGN_NAME = ducaz_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DUCAZ_ROOT)/rtl/ducaz_sequencer.sv
export VERILOG_TOP_PARAMS = N_READY $(SEQUENCER_N_READY)
export SDC_FILE = $(DUCAZ_ROOT)/flow/constraint.sdc

# Repair and time at the kit's slow and fast corners
KIT_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# Size the core
# The stock grid's TopMetal1 straps need a core at least 54 um wide, so the
# utilization is set low enough for that.
export CORE_UTILIZATION = 15
export PLACE_DENSITY = 0.6

# Put the tracks on the cell grid
export MAKE_TRACKS = $(DUCAZ_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(DUCAZ_ROOT)/flow/fastroute.tcl

# Keep the clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap ahead of detailed routing
# The decap cells carry Metal1 across their area. The stock flow fills after
# detailed routing, whose violation count would then miss the fill, so the fill
# is placed before it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(DUCAZ_ROOT)/flow/fill.tcl
