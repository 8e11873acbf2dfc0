export PLATFORM    = asap7
export DESIGN_NAME = coptra_ctrl

COPTRA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
COPTRA_ROOT := $(abspath $(COPTRA_FLOW)/..)

export VERILOG_FILES      = $(sort $(wildcard $(COPTRA_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(COPTRA_FLOW)/coptra_ctrl.sdc

# SDC_FILE is unset when the flow sources POST_CTS_TCL
export COPTRA_SDC    = $(SDC_FILE)
export POST_CTS_TCL  = $(COPTRA_FLOW)/post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# synthesis at the slow corner, repair at both
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# Every core of the machine, because the flow starts last in sign-off and its
# routing is the run's tail. nproc would give 1 there, as it follows the
# OMP_NUM_THREADS that sign-off sets for each bench.
export NUM_CORES = $(shell getconf _NPROCESSORS_ONLN)

# LVT cells beside RVT for repair: on RVT alone the half-cycle paths from the
# rising-edge lock and gain registers into the filter's falling-edge integral
# flops missed setup by 170 ps at the slow corner after global routing
export ASAP7_USE_VT = RVT LVT

export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# ABC's speed script left the code table's path 36 ps slower after floorplan
# than the area script did (commit f361c6d).
export ABC_AREA = 1
