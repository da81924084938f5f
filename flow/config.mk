# ORFS design configuration of ustslew_logic on ihp-sg13g2 (the architecture
# plan, Benches and figures: bench flow). flow/run_flow.py runs it with
# USTSLEW_ROOT set to the project's root and WORK_HOME under build/flow.
export DESIGN_NAME     = ustslew_logic
export DESIGN_NICKNAME = ustslew_logic
export PLATFORM        = ihp-sg13g2

# SystemVerilog through the slang front end built into Yosys.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(USTSLEW_ROOT)/rtl/ustslew_logic.sv
export SDC_FILE      = $(USTSLEW_ROOT)/flow/ustslew_logic.sdc

# Two corners, both repaired and both reported: the kit's own sg13g2_stdcell
# Liberty, slow (1.08 V, 125 C) and fast (1.32 V, -40 C). Synthesis maps
# against the kit's typical view.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan: 26 registers, their encoders and port buffers, some 420 cells
# after synthesis (about 5,400 um2; 5,900 um2 with the flow's repair
# buffers); 68 input and 21 output pins need some 40 um of edge at the pin
# pitch. At 35% the core is about 122 um square and the die, with the
# platform's core ring in CORE_MARGIN, 0.025 mm2; routing stays short and clean.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Hold repair with margin over both corners.
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree: leaf clusters of at most
# 8 sinks, and buffers along the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks on the cells' grid, and 30% of each layer held back in
# global routing for the detailed router.
export MAKE_TRACKS   = $(USTSLEW_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(USTSLEW_ROOT)/flow/fastroute.tcl

# Filler cells only: no decap cells (the platform's list adds sg13g2_decap_4
# and sg13g2_decap_8).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Port budgets follow the tree: timing repair after clock tree synthesis runs
# in flow/post_cts.tcl, once the SDC is read again against the built tree.
export USTSLEW_SDC            = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(USTSLEW_ROOT)/flow/post_cts.tcl

# The final report's power estimate at a stated activity (flow/activity.tcl),
# then each corner's worst slack and the unrouted nets (flow/figures.tcl).
export PRE_FINAL_REPORT_TCL  = $(USTSLEW_ROOT)/flow/activity.tcl
export POST_FINAL_REPORT_TCL = $(USTSLEW_ROOT)/flow/figures.tcl
