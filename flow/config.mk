# klastep_ctrl on the kit's stock OpenROAD flow (ihp-sg13g2), read by flow/flow.sh; KLASTEP_ROOT is
# the repository, which flow.sh exports.
export DESIGN_NAME     = klastep_ctrl
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(sort $(wildcard $(KLASTEP_ROOT)/rtl/*.sv))
export SDC_FILE        = $(KLASTEP_ROOT)/flow/constraint.sdc
# the RTL's casts (18'(x), signed'(x)) want a SystemVerilog front end
export SYNTH_HDL_FRONTEND = slang

# both corners repaired, each with its own Liberty (the platform's slow 1.08 V 125 C, fast 1.32 V -40 C)
export CORNERS = slow fast

# about 2,000 cells, most of them the word's constant multiplication: mapped for area (the
# clock is slow) on a compact core, so that the wires and the detailed routing stay short
export ABC_AREA         = 1
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.65

# the Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# hold repaired with margin over the SDC's 5% derate; setup has tens of ns to spare at 10 MHz
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.5

# tracks on the cells' grid and a lighter layer adjustment (routing then takes a third of the time)
export MAKE_TRACKS   = $(KLASTEP_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(KLASTEP_ROOT)/flow/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
