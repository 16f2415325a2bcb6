# catrak's design configuration for the kit's stock OpenROAD-flow-scripts (asap7 platform at
# $FLOW_HOME/platforms/asap7). catrak/flow.py runs `make -C $FLOW_HOME DESIGN_CONFIG=<this file>`
# with WORK_HOME in its run folder under build/ and passes CATRAK_TOP (the top module),
# CATRAK_RTL (the SystemVerilog files of rtl/) and CATRAK_FLOW_DIR (this folder).
export PLATFORM        = asap7
export DESIGN_NAME     = $(CATRAK_TOP)
export DESIGN_NICKNAME = catrak
export VERILOG_FILES   = $(CATRAK_RTL)
export SDC_FILE        = $(CATRAK_FLOW_DIR)/catrak_top.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis at the slow corner; every later stage sees both corners (slow: 0.63 V, 100 C; fast:
# 0.77 V) so that hold is repaired where it is least
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20
# setup repaired to 40 ps (with the SDC's 5 % derate) after the clock tree, the last repair: routed
# wires differ from the placement's estimates
export SETUP_SLACK_MARGIN = 40

# synthesis for area: the logic meets 750 MHz by construction with room to spare, and every cell
# less is less pin access and detailed routing (the flow's longest stages on asap7)
export ABC_AREA        = 1

# floorplan: a core at 30 % utilisation and placement at 40 % density, so that pin access and
# detailed routing find room
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN     = 2
export PLACE_DENSITY   = 0.40

# no repair of unmeetable paths: the logic meets timing by construction, so the clock tree's
# repair (setup and hold, with margins) is the only one, and the global router's incremental repair and the
# last-gasp passes are skipped
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP  = 1

# placement at this density needs neither timing- nor routability-driven passes
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
# the finish stage's static IR-drop runs are not a figure of this bench
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
