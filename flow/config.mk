AKENO_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
AKENO_LIBS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = akeno_ctrl
export PLATFORM = ihp-sg13g2

# the RTL is SystemVerilog, read with the slang front end as in synth.tcl
export VERILOG_FILES = $(AKENO_FLOW)/../rtl/akeno_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(AKENO_FLOW)/akeno_ctrl.sdc

# the stock flow drops SDC_FILE before the clock tree stage, so post_cts.tcl reads this one
export AKENO_SDC = $(SDC_FILE)

# corners
# the kit's own views, newer than the platform's copies, are the ones final_checks.tcl times with
export CORNERS = slow fast
export SLOW_LIB_FILES = $(AKENO_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(AKENO_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# the core is 110 sites by 12 rows, with room for the pins around it
export DIE_AREA = 0 0 62.4 52.92
export CORE_AREA = 4.8 3.78 57.6 49.14
export MAKE_TRACKS = $(AKENO_FLOW)/tracks.tcl
export IO_CONSTRAINTS = $(AKENO_FLOW)/pins.tcl

# rails and Metal5 straps without a ring, reached from the macro's TopMetal1
export PDN_TCL = $(AKENO_FLOW)/pdn.tcl

# clock tree
# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# port budgets count from the built tree, so the SDC is read again in post_cts.tcl before repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(AKENO_FLOW)/post_cts.tcl

# routing
# Metal5 carries the straps alone
export MAX_ROUTING_LAYER = Metal4
export FASTROUTE_TCL = $(AKENO_FLOW)/fastroute.tcl
# fill goes in after detailed routing, where the inner Metal1 of a decap cell can meet a route,
# so only the fill cells that carry nothing but the rails are used
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
