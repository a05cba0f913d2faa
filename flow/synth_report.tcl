# flow/synth_report.tcl: bench flow_sta's timing session, one OpenSTA session a library corner.
#
# Loads the flow's own synthesised netlist (ORFS's 1_2_yosys.v, from flow/config.mk's synthesis)
# with one corner's Liberty alone and flow/constraint.sdc as written (not a copy the flow resolved),
# and writes that corner's report in the sections that flow/corner_report.tcl writes for the routed
# design: the clocks and their periods, the worst setup and hold slack and their totals (ideal
# clocks, no wires: the netlist before placement), what check_setup lists, and the derates as
# OpenSTA reads them back from the constraints (write_sdc).
#
# Environment (set by flow/Makefile, target sta): REPORTS_DIR, FLOW_CORNER (slow or fast),
# FLOW_LIBS (that corner's Liberty files), FLOW_NETLIST (the synthesised netlist), FLOW_SDC.

set corner  $::env(FLOW_CORNER)
set out     $::env(REPORTS_DIR)/sta_$corner.rpt

foreach lib $::env(FLOW_LIBS) { read_liberty $lib }
read_verilog $::env(FLOW_NETLIST)
link_design rx_logic
read_sdc $::env(FLOW_SDC)

set f [open $out w]
puts $f "# synth_report.tcl: corner $corner, read $::env(FLOW_NETLIST), $::env(FLOW_SDC) and:"
foreach lib $::env(FLOW_LIBS) { puts $f "# liberty $lib" }
close $f

proc section {out name} {
  set f [open $out a]; puts $f "== $name"; close $f
}
section $out report_clock_properties
report_clock_properties >> $out
section $out "report_worst_slack -max"
report_worst_slack -max -digits 3 >> $out
section $out "report_worst_slack -min"
report_worst_slack -min -digits 3 >> $out
section $out "check_setup"
check_setup -verbose -no_input_delay -no_output_delay -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks >> $out
section $out "report_tns -max"
report_tns -max -digits 3 >> $out
section $out "report_tns -min"
report_tns -min -digits 3 >> $out

# Derates as this session holds them: OpenSTA's write_sdc of the loaded constraints; its
# set_timing_derate lines are copied into the report.
set sdc_back $::env(REPORTS_DIR)/sta_$corner.sdc
write_sdc -no_timestamp $sdc_back
set g [open $sdc_back r]
set f [open $out a]
puts $f "== set_timing_derate (write_sdc)"
while {[gets $g line] >= 0} {
  if {[string match "set_timing_derate*" $line]} { puts $f $line }
}
close $g
close $f
section $out end
