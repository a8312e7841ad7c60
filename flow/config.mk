PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM    = asap7
export DESIGN_NAME = edeclk_logic

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# The platform's adder map chains half adders bit by bit, 530 ps on the fb count at the slow corner and
# 3.3 ns from the Gray count to the band register. Left to yosys and abc the two take 450 ps and 2.4 ns.
export ADDER_MAP_FILE =

# CORNERS
# Synthesis maps at the slow corner, and every repair sees both.
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# LVT cells beside RVT. With RVT alone the half-cycle path from the Gray synchroniser into the
# sequencer misses by 21 ps at the slow corner.
export ASAP7_USE_VT = RVT LVT

# FLOORPLAN
# At 50% and a density of 0.60 the router needed a stubborn-tile pass to clear its last three violations, a
# third of its time. At 40% and 0.50 it routes clean in four passes with the same slack.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.50

# REPAIR
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 20

# ROUTING
# The layout routes clean in four passes. A layout that has not converged by the tenth fails on its count at once.
export DETAILED_ROUTE_END_ITERATION = 10
