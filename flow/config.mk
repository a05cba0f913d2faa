# flow/config.mk: rx_logic through the kit's stock OpenROAD flow (ORFS, $FLOW_HOME), platform asap7.
# Read by `make flow` (flow/Makefile), which runs ORFS in build/flow with DESIGN_CONFIG pointing here.
# FLOW_DIR is set by flow/Makefile to this folder's absolute path.

export PLATFORM    = asap7
export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = rx_logic

# The logic as the bench runs it: every module of rtl/, read by Yosys's read_slang.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(FLOW_DIR)/../rtl/, deser_1to4.sv pam4_decode.sv cdr_vote.sv \
                         band_search.sv offset_trim.sv train_seq.sv prbs7_gen.sv popcount32.sv prbs7_check.sv \
                         margin_scan.sv link_watch.sv eye_monitor.sv rx_regs.sv ref_monitor.sv rx_logic.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Synthesis maps to the slow (WC) libraries; the stock platform's default is the fast one.
export CORNER = WC
# Timing-driven steps and repairs see both library corners (the stock flow would repair one).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan: a small block; utilisation and density chosen for a clean route.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Hold repaired with some margin at the fast corner (the flow's own figure was within 25 ps of
# a one-corner-at-a-time timing on a small block: tool notes of the sign-off command).
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 0

# Before the clock tree: keep the word clock's source gate (flow/pre_cts.tcl says why).
export PRE_CTS_TCL = $(FLOW_DIR)/pre_cts.tcl

# The stock asap7 designs' settings for a short flow (the flow's manual, docs/user/FlowVariables.md,
# names each; scripts/global_place.tcl and scripts/util.tcl read them):
# - global placement without its routability mode (GPL_ROUTABILITY_DRIVEN, default 1): at 40 %
#   utilisation and a density of 0.55 the placement is not congested, and the mode's rounds of cell
#   inflation and re-placement cost CPU for nothing here;
export GPL_ROUTABILITY_DRIVEN = 0
# - no last-gasp timing repair (SKIP_LAST_GASP, the flow's own asap7 gcd sets it): repair_timing's
#   final pass over every violating path, for a design whose slack the ordinary passes close;
export SKIP_LAST_GASP = 1
# - global routing with the platform's own layer adjustments: no FASTROUTE_TCL or
#   ROUTING_LAYER_ADJUSTMENT here, so floorplan.tcl sources platforms/asap7/fastroute.tcl (each of
#   M2-M7 at 0.25 of its capacity kept free, the clock on M4-M7).
# - no GDS merge: flow/Makefile asks the flow for the routed design and its final report, not for
#   6_final.gds (KLayout's stream-out), which no row or report of bench flow reads.
