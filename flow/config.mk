# ---------------------------------------------------------------------------
# config.mk: the logic of eight slices through the stock OpenROAD flow
# ---------------------------------------------------------------------------

# Read by the stock flow's Makefile ("make flow"): the design, its
# constraints, corners and floorplan.  The flow takes the project's own
# netlist from "make sta", which keeps each word clock, ser2's clock and the
# odd outputs' latches as one kit cell (design review, finding V2), and skips
# its own synthesis.

FLOW_DIR     := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)..)
KIT_LIB       = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME         = dataslice_logic
export DESIGN_NICKNAME     = dataslice
export PLATFORM            = sky130hd
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/sta/dataslice_logic.v
export VERILOG_FILES       = $(SYNTH_NETLIST_FILES)
export SDC_FILE            = $(FLOW_DIR)dataslice_logic.sdc

# The flow repairs both corners, each with its own Liberty, and holds some
# margin against hold, which sign-off judges one corner at a time.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# The analog pins along the bottom edge, grouped by 800 MHz domain.
export IO_CONSTRAINTS = $(FLOW_DIR)io_constraints.tcl

# The floorplan, and the global router's layers (flow/fastroute.tcl).
export CORE_UTILIZATION ?= 40
export PLACE_DENSITY    ?= 0.60
export FASTROUTE_TCL     = $(FLOW_DIR)fastroute.tcl

# The receive shift registers, their copies and hold delays kept from the
# flow's repair from the start, and the transmit outputs' last cells put
# together after global placement.
export PRE_FLOORPLAN_TCL     = $(FLOW_DIR)pre_floorplan.tcl
export POST_GLOBAL_PLACE_TCL = $(FLOW_DIR)post_global_place.tcl

# The word-clock inverters are kept as they are through the clock tree step
# (design review, finding V6), and ser2's clock gate is moved onto a leaf of
# the transmit clock's tree after it, before the timing repair (finding V7).
export PRE_CTS_TCL            = $(FLOW_DIR)pre_cts.tcl
export POST_CTS_TCL           = $(FLOW_DIR)post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# Placement stops spreading cells for routes once the worst congestion
# estimate is under 1.10.  The placer's own target of 1.01 was never reached
# in 20 reverting iterations (27 CPU-minutes), and the logic routes clean
# from 1.10.
export GLOBAL_PLACEMENT_ARGS = -routability_target_rc_metric 1.10

# The detailed router takes the global route step's access points, and the
# antenna repair after it is flow/post_detail_route.tcl's.
export DETAILED_ROUTE_ARGS          = -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 \
                                      -drc_report_iter_step 5 -no_pin_access
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL        = $(FLOW_DIR)post_detail_route.tcl

# Threads of each step, as many as the machine has, and the detailed
# router's one seed.  nproc honours OMP_NUM_THREADS, which signoff sets to 1
# for every bench, so it is asked without it.
export NUM_CORES ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
export OR_SEED    = 1
