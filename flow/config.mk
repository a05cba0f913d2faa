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

# Threads: bench flow holds one core of the project's budget and runs the flow on one thread
# (NUM_CORES=1 from benches/flow_bench.py, FLOW_CORES). On 8 threads in the clean-clone CI run of
# b8e8322 (2026-12-23, the machine full) the flow cost 56.9 CPU minutes, 36.8 minutes of its steps'
# wall time; on one thread with the two settings below, 40.4 CPU minutes and 40.6 minutes of wall
# time (signoff sim run build/dev/flow/final_n1 of 2026-12-23 in the flow's worktree, load 5-9 on
# the 8 cores). The one-thread steps cost about the same (synthesis, floorplan, resizing, the tree,
# the reports); the multithreaded ones spent their extra threads waiting: global placement 168.8 and
# 374.9 CPU s on 8 threads against 6.5 and 41.4 on one, global routing (its pin access, repairs)
# 407.0 against 144.0; detailed routing, the one step that runs its threads in earnest (202 % on
# 8 threads), 2149 against 1922 CPU s (the violations below take part of that). On two threads
# inside two cores (design run build/dev/flow/route_n2 of 2026-12-23, global and detailed routing
# of final_n1's clock-tree design again at NUM_CORES=2): global routing 316 CPU s in 160 s of wall
# time against 144 in 144, detailed routing 1898 CPU s in 973 s against 1922 in 1923, the same
# violations after each iteration. Two threads would save some 16 of the flow's 41 minutes of wall
# time but hold two cores for all of it, 50 core-minutes against 40 on one thread, and the flow is
# not CI's longest chain: one thread.
#
# Floorplan: a small block; utilisation and density chosen for a clean route.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55
# One site of padding on each side of every cell in detailed placement (and in the legalisations
# after the clock tree and in global routing, which read the same variable): no two cells abut, so
# the router's pin access, run once before global routing and once before detailed routing, finds
# each cell's access points alone instead of for every row of abutting cells. Without it, pin access
# cost 223 and 221 CPU s on 8 threads (5_1_grt.log, 5_2_route.log of the clean-clone CI run of
# b8e8322, 2026-12-23) and over 180 CPU s on one thread before it was stopped (design run
# build/dev/flow/grt_adj of 2026-12-23 in the flow's worktree, first start); with it 16 and 21 CPU s
# on one thread (signoff sim run build/dev/flow/pad1_n1 there, stopped in detailed routing). The
# router's first iteration stays as costly (2986 violations after it, 11.8 CPU minutes, against
# 3108 and 12.0). Global placement keeps no padding (not tried: by the cells' area the padded cells
# would fill some 52 % of the core, against a PLACE_DENSITY of 0.55).
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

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
# - global routing with M2 and M3 kept freer than the platform's 0.25 (flow/fastroute.tcl: 0.5 and
#   0.4, M4-M7 0.25, the clock on M4-M7), so that more wiring leaves the pins' layers for M4 and M5:
#   the detailed router's first iteration then left 2521 violations, against 2986 with the
#   platform's adjustments (on the same placed design, one thread: design run
#   build/dev/flow/grt_adj of 2026-12-23 in the flow's worktree, against signoff sim run
#   build/dev/flow/pad1_n1 there), and its second 187 against 325 (signoff sim run
#   build/dev/flow/final_n1 there, against the clean-clone CI run of b8e8322). Its CPU did not
#   fall with them to speak of: the first iteration took 10.3 and 12.3 CPU minutes in two runs of
#   the same input (grt_adj, final_n1: the machine's load), against 11.8 (pad1_n1);
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# - no GDS merge: flow/Makefile asks the flow for the routed design and its final report, not for
#   6_final.gds (KLayout's stream-out), which no row or report of bench flow reads.
