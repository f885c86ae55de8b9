flow_dir := $(abspath $(dir $(DESIGN_CONFIG)))
project_dir := $(abspath $(flow_dir)/..)
kit_lib_dir := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2
export WORK_HOME = $(project_dir)/build/flow

export VERILOG_FILES = $(project_dir)/rtl/cds_counter.sv $(project_dir)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/sequencer.sdc

# The flow reads the kit's own Liberty, which is newer than the platform's
# copy, so that the flow and the corner reports time the same cells as the
# project's synthesis.
export TYP_LIB_FILES = $(kit_lib_dir)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(kit_lib_dir)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(kit_lib_dir)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast

# the power ring needs a core of 100 um or more
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140

# A site of space on each side of every cell eases pin access on Metal2,
# which set most of the detailed router's time.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export MAKE_TRACKS = $(flow_dir)/tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# Decap cells break the kit's rule M1.b, so the rows take fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Liberty limits every fanout to 8, the clock tree's too, so the leaves are
# clustered by 8 and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The port budgets follow the built tree, so timing is repaired after the
# tree in the hook, with the constraints sourced again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.05

export NUM_CORES = 2
export OR_SEED = 1
