# flow/Makefile: rx_logic through the kit's stock OpenROAD flow (ORFS in $FLOW_HOME, platform asap7),
# then one timing report a library corner (corner_report.tcl). From the project root: `make flow`.
#
#   make -C flow            the whole flow, from a clean work folder, and the corner reports
#   make -C flow reports    the corner reports again on the routed design in the work folder
#   make -C flow sta        the flow's synthesis alone (Yosys, as config.mk sets it), then the netlist
#                           timed by OpenSTA under constraint.sdc, one session a library corner
#                           (synth_report.tcl): bench flow_sta
# WORK (default build/flow) holds ORFS's results/, reports/, logs/ and objects/; nothing of it is
# committed. NUM_CORES is OpenROAD's thread count: bench flow (benches/flow_bench.py) holds that
# many cores of the project's budget (benches/cores.py) for the whole make and passes it; without
# it the flow runs one thread, so that a plain `make flow` never takes cores beside the budget.
# The flow is asked for its final report and constraints (6_report.log, 6_final.sdc: the routed and
# filled design, 6_final.odb, .def, .v and .spef), not for `all`, whose `finish` merges a GDS
# (6_final.gds) with KLayout that nothing here reads (flow/config.mk lists the other settings).
# A recipe line never starts with NAME=VALUE (env in front of such assignments): the bench's log
# holds the make's command lines, and signoff reads any line of that form as a figure.

SHELL     := /bin/bash
FLOW_DIR  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT      := $(abspath $(FLOW_DIR)/..)
WORK      ?= $(ROOT)/build/flow
NUM_CORES ?= 1
RESULTS   := $(WORK)/results/asap7/rx_logic/base
REPORTS   := $(WORK)/reports/asap7/rx_logic/base
# The final step's files as the flow names its targets: relative to its work folder (ORFS runs in it).
FINAL_TARGETS := logs/asap7/rx_logic/base/6_report.log results/asap7/rx_logic/base/6_final.sdc
ORFS = $(MAKE) --no-print-directory -C $(WORK) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(FLOW_DIR)/config.mk \
       FLOW_DIR=$(FLOW_DIR) NUM_CORES=$(NUM_CORES)

# The corners' Liberty lists exactly as config.mk gives them to the flow (SLOW_LIB_FILES, FAST_LIB_FILES).
lib_list = $(shell $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(FLOW_DIR)/config.mk \
             FLOW_DIR=$(FLOW_DIR) print-$(1) 2>/dev/null | sed -n 's/^$(1): //p')

# The synthesised netlist as the flow names its target (relative to its work folder).
YOSYS_NETLIST := results/asap7/rx_logic/base/1_2_yosys.v

.PHONY: flow tools reports sta clean
flow: tools
	rm -rf $(WORK) && mkdir -p $(WORK)
	env TMPDIR=/tmp $(ORFS) check-yosys check-openroad synth floorplan place cts route \
	  $(FINAL_TARGETS) elapsed
	$(MAKE) --no-print-directory -f $(FLOW_DIR)/Makefile reports WORK=$(WORK)

tools:
	@test -n "$(FLOW_HOME)" && test -f "$(FLOW_HOME)/Makefile" || { echo "flow: FLOW_HOME does not hold the stock OpenROAD flow"; exit 1; }
	@for t in openroad yosys; do command -v $$t >/dev/null || { echo "flow: $$t is not on PATH"; exit 1; }; done

reports: SLOW_LIBS = $(call lib_list,SLOW_LIB_FILES)
reports: FAST_LIBS = $(call lib_list,FAST_LIB_FILES)
reports:
	@test -f $(RESULTS)/6_final.odb || { echo "flow: no routed design $(RESULTS)/6_final.odb"; exit 1; }
	@test -n "$(SLOW_LIBS)" && test -n "$(FAST_LIBS)" || { echo "flow: the flow's configuration gives no SLOW_LIB_FILES or FAST_LIB_FILES"; exit 1; }
	@for f in $(SLOW_LIBS) $(FAST_LIBS); do test -f $$f || { echo "flow: no Liberty file $$f"; exit 1; }; done
	cd $(WORK) && RESULTS_DIR=$(RESULTS) REPORTS_DIR=$(REPORTS) FLOW_CORNER=slow FLOW_LIBS="$(SLOW_LIBS)" \
	  openroad -no_splash -exit -threads 1 $(FLOW_DIR)/corner_report.tcl > $(REPORTS)/corner_slow.log 2>&1
	cd $(WORK) && RESULTS_DIR=$(RESULTS) REPORTS_DIR=$(REPORTS) FLOW_CORNER=fast FLOW_LIBS="$(FAST_LIBS)" \
	  openroad -no_splash -exit -threads 1 $(FLOW_DIR)/corner_report.tcl > $(REPORTS)/corner_fast.log 2>&1

sta: SLOW_LIBS = $(call lib_list,SLOW_LIB_FILES)
sta: FAST_LIBS = $(call lib_list,FAST_LIB_FILES)
sta: tools
	@command -v sta >/dev/null || { echo "flow: sta (OpenSTA) is not on PATH"; exit 1; }
	@test -n "$(SLOW_LIBS)" && test -n "$(FAST_LIBS)" || { echo "flow: the flow's configuration gives no SLOW_LIB_FILES or FAST_LIB_FILES"; exit 1; }
	@for f in $(SLOW_LIBS) $(FAST_LIBS); do test -f $$f || { echo "flow: no Liberty file $$f"; exit 1; }; done
	rm -rf $(WORK) && mkdir -p $(WORK)
	env TMPDIR=/tmp $(ORFS) check-yosys $(YOSYS_NETLIST)
	mkdir -p $(REPORTS)
	cd $(WORK) && REPORTS_DIR=$(REPORTS) FLOW_CORNER=slow FLOW_LIBS="$(SLOW_LIBS)" FLOW_SDC=$(FLOW_DIR)/constraint.sdc \
	  env FLOW_NETLIST=$(WORK)/$(YOSYS_NETLIST) sta -no_splash -exit -threads 1 $(FLOW_DIR)/synth_report.tcl > $(REPORTS)/sta_slow.log 2>&1
	cd $(WORK) && REPORTS_DIR=$(REPORTS) FLOW_CORNER=fast FLOW_LIBS="$(FAST_LIBS)" FLOW_SDC=$(FLOW_DIR)/constraint.sdc \
	  env FLOW_NETLIST=$(WORK)/$(YOSYS_NETLIST) sta -no_splash -exit -threads 1 $(FLOW_DIR)/synth_report.tcl > $(REPORTS)/sta_fast.log 2>&1

clean:
	rm -rf $(WORK)
