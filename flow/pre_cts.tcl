# flow/pre_cts.tcl: ORFS's PRE_CTS_TCL hook, read after the placed design and before the stock
# flow's repair_clock_inverters and clock_tree_synthesis.
#
# The word clock's generated clock sits on the output of the one gate after deser_1to4's word-clock
# flop (constraint.sdc). repair_clock_inverters clones clock inverters next to their registers and
# removes the original: the generated clock's pin would vanish and the tree builder crash (design
# run of 2026-12-19: docs/failures/flow-word-clock-source.md). That gate is kept as it is.
set src [get_property [get_clocks word_clk] sources]
if {[llength $src] != 1} {
  error "pre_cts.tcl: the generated clock word_clk has [llength $src] source pins, not one"
}
set gate [get_cells -of_objects $src]
set_dont_touch $gate
puts "pre_cts.tcl: word_clk's source gate [get_full_name $gate] ([get_property $gate ref_name]) kept from clock-inverter repair"
