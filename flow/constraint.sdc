# flow/constraint.sdc: rx_logic's timing constraints for the OpenROAD flow, in the asap7
# platform's units: ps and fF.
#
# Clocks (the blocks page, Logic): clk_2g 2 GHz from the first div2; word_clk = clk_2g / 4 made in
# deser_1to4 by the flop wclk_q; ref_clk the 1 GHz bench reference, only counted by band_search
# and crossing into word_clk through a two-flop synchroniser.

current_design rx_logic

set clk_2g_period   500.0
set word_clk_period [expr {4 * $clk_2g_period}]
set ref_clk_period  1000.0

create_clock -name clk_2g  -period $clk_2g_period  [get_ports clk_2g]
create_clock -name ref_clk -period $ref_clk_period [get_ports ref_clk]

# word_clk: clk_2g / 4, made by deser_1to4's word-clock flop, which drives the word_clk clock tree
# (the port word_clk has its own copy of the flop). The kit's flops have only an inverted output QN,
# so synthesis puts one inverter after it, and that inverter drives every word_clk register. The
# generated clock goes on that gate's output, not on the flop's pin: a generated clock on the flop's
# own output stopped the clock-tree builder (docs/failures/flow-word-clock-source.md), as the tool
# notes of the sign-off command ("closing") say. Synthesis names the flop after the wire it drives
# (the module's port word_clk_o, or wclk_q were the port renamed). Found here once, on the
# synthesised netlist; the flow writes the resolved pin into each later stage's SDC, and
# flow/pre_cts.tcl keeps the gate from being cloned or removed before the tree is built.
set wclk_ff [get_cells -quiet {u_deser.word_clk_o$* u_deser.wclk_q$*}]
if {[llength $wclk_ff] != 1} {
  error "constraint.sdc: expected one word-clock flop u_deser.word_clk_o or u_deser.wclk_q, found [llength $wclk_ff]"
}
set wclk_q [get_pins -of_objects $wclk_ff -filter "direction == output"]
if {[llength $wclk_q] != 1} {
  error "constraint.sdc: expected one output pin on the word-clock flop, found [llength $wclk_q]"
}
set wclk_gate_in {}
foreach pin [get_pins -of_objects [get_nets -of_objects $wclk_q] -filter "direction == input"] {
  set lib [get_property [get_cells -of_objects $pin] ref_name]
  if {[string match INV* $lib] || [string match BUF* $lib]} { lappend wclk_gate_in $pin }
}
if {[llength $wclk_gate_in] != 1} {
  error "constraint.sdc: expected one inverter or buffer after the word-clock flop, found [llength $wclk_gate_in]"
}
set wclk_gate [get_cells -of_objects [lindex $wclk_gate_in 0]]
set wclk_src  [get_pins -of_objects $wclk_gate -filter "direction == output"]
# word_clk is high for cnt_q = 2, 3 (deser_1to4): inverted once at QN and once more by an inverter.
set inversions [expr {([get_property $wclk_q lib_pin_name] eq "QN") + [string match INV* [get_property $wclk_gate ref_name]]}]
if {$inversions % 2} {
  create_generated_clock -name word_clk -source [get_ports clk_2g] -divide_by 4 -invert $wclk_src
} else {
  create_generated_clock -name word_clk -source [get_ports clk_2g] -divide_by 4 $wclk_src
}

# The raw word from clk_2g into word_clk (u_deser.raw_o -> raw_q, rx_logic) is the only path
# between the two clocks: every other clk_2g register (din_q, part_q, the counter, the reset
# synchroniser, the word-clock flops) feeds clk_2g registers, the clock network or the port
# word_clk alone, and no word_clk register feeds a clk_2g one. deser_1to4 loads raw_o only at the
# clk_2g edge where its counter goes 3 -> 0, and word_clk rises two clk_2g periods later (cnt
# 1 -> 2); the next load is two periods after that. So the data has two clk_2g periods of set-up
# and two of hold, where the clocks' edges alone (the generated clock aligned with clk_2g at 0)
# would give one period of set-up and a hold check at the edge that raises word_clk. Set-up: the
# launch moved one clk_2g period earlier (-start 2: 1000 ps from launch to capture); hold: the
# next load, three launch periods after the default hold edge that follows it (-start 3: the
# capture 1000 ps before the next launch). As clocks, not cells: the flow clones registers.
set_multicycle_path -setup -start 2 -from [get_clocks clk_2g] -to [get_clocks word_clk]
set_multicycle_path -hold  -start 3 -from [get_clocks clk_2g] -to [get_clocks word_clk]

# ref_clk is only counted: its divider's MSB enters word_clk through band_search's two-flop
# synchroniser, so it has no timed path to the other clocks.
set_clock_groups -asynchronous -group {ref_clk} -group {clk_2g word_clk}

# Timing derate, 5 % on cells and nets, clock and data paths, early and late: applies to both of
# the flow's library corners (slow and fast).
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- ports
# din[15:0]: the eight demux12 outputs, launched by the transistor demux on the same 2 GHz edge
# that clk_2g carries. Allowed: up to 30 % of the clk_2g period after the edge (the demux's
# clock-to-output and the wire to the logic), at least 5 % (hold).
set_input_delay -clock clk_2g -max [expr {0.30 * $clk_2g_period}] [get_ports {din[*]}]
set_input_delay -clock clk_2g -min [expr {0.05 * $clk_2g_period}] [get_ports {din[*]}]

# The register port (reg_addr, reg_wdata, reg_we in; reg_rdata out) belongs to the integrator's
# word_clk domain: 20 % of the word period outside the block each way.
set reg_in [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay  -clock word_clk -max [expr {0.20 * $word_clk_period}] $reg_in
set_input_delay  -clock word_clk -min 0.0 $reg_in
set_output_delay -clock word_clk -max [expr {0.20 * $word_clk_period}] [get_ports {reg_rdata[*]}]
set_output_delay -clock word_clk -min 0.0 [get_ports {reg_rdata[*]}]

# The word and the plant controls leave on word_clk: the word to the retimer's core, phase_code,
# band_code, thr_code, cal_en and lf_hold to the rotator's DACs, the ring's band switches, the
# threshold DACs, the CTLE and the loop filter (levels that settle within a word; 20 % of the
# word period is kept for the wires and the receivers' set-up).
set ctl_out [get_ports {word[*] phase_code[*] band_code[*] thr_code[*] cal_en lf_hold}]
set_output_delay -clock word_clk -max [expr {0.20 * $word_clk_period}] $ctl_out
set_output_delay -clock word_clk -min 0.0 $ctl_out

# rst_n asserts asynchronously everywhere; its release is re-timed by a two-flop synchroniser in
# each clock domain (rx_logic's resets), so the port itself has no timed path.
set_false_path -from [get_ports rst_n]

# Loads and drives at the ports: a 4x buffer of the kit drives every input, and each output
# carries 5 fF of wire and receiver.
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [all_inputs]
set_load 5.0 [all_outputs]
