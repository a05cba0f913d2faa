# flow/corner_report.tcl: the flow's last step, one OpenROAD session a library corner.
#
# The stock flow times its two corners in one session, where a generated clock's latency mixes them
# (tool notes of the sign-off command, "closing"). This step loads the routed design with one
# corner's Liberty alone, the extracted parasitics and the constraints as the flow wrote them, and
# writes that corner's report: the clocks and their periods, the worst setup and hold slack, the
# derates as read back from the constraints, and the power.
#
# Environment (set by flow/Makefile): RESULTS_DIR, REPORTS_DIR, FLOW_CORNER (slow or fast),
# FLOW_LIBS (that corner's Liberty files).

set corner  $::env(FLOW_CORNER)
set results $::env(RESULTS_DIR)
set out     $::env(REPORTS_DIR)/corner_$corner.rpt

foreach lib $::env(FLOW_LIBS) { read_liberty $lib }
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
if {![file exists $results/6_final.spef]} {
  error "corner_report.tcl: no extracted parasitics $results/6_final.spef"
}
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set f [open $out w]
puts $f "# corner_report.tcl: corner $corner, read 6_final.odb, 6_final.sdc, 6_final.spef and:"
foreach lib $::env(FLOW_LIBS) { puts $f "# liberty $lib" }
close $f

proc section {out name} {
  set f [open $out a]; puts $f "== $name"; close $f
}
# Each section is an OpenSTA report as the tool prints it (the SDC's units: ps, fF; power in W).
# check_setup lists what the constraints leave untimed (unclocked registers, unconstrained
# endpoints, clocks that reach a register twice, combinational loops, generated clocks).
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
set sdc_back $::env(REPORTS_DIR)/corner_$corner.sdc
write_sdc -no_timestamp $sdc_back
set g [open $sdc_back r]
set f [open $out a]
puts $f "== set_timing_derate (write_sdc)"
while {[gets $g line] >= 0} {
  if {[string match "set_timing_derate*" $line]} { puts $f $line }
}
close $g
close $f

section $out report_power
report_power -digits 6 >> $out
section $out end

# The worst paths each way, for a reader (not parsed by the bench).
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded > $::env(REPORTS_DIR)/corner_${corner}_setup_paths.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded > $::env(REPORTS_DIR)/corner_${corner}_hold_paths.rpt
