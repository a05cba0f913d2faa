# flow/constraint.sdc: rx_logic's timing constraints for the OpenROAD flow, in the asap7
# platform's units: ps and fF.
#
# Clocks (the blocks page, Logic): clk_2g 2 GHz from the first div2; word_clk = clk_2g / 4 made in
# deser_1to4 by the flop wclk_q; word_clk_port, the same clock as it leaves at the port word_clk (made
# by deser_1to4's second flop wport_q); ref_clk the 1 GHz bench reference, which crosses to and from
# the ring's clocks through two-flop synchronisers and buses held beside their toggles (below).

current_design rx_logic

# clk_2g's period: the fastest clk_2g the training delivers, not the nominal 500 ps. The PLL's
# pull-in after lf_hold's release (the offset trim runs meanwhile) takes the ring above its rate for
# a moment: 2.227 GHz (449 ps) on the example blocks at -100 ppm, 2.145 GHz on the ff blocks (the
# logic bench's case max_clk_2g, its figure max_clk_2g_ghz). Timed at 440 ps (2.273 GHz), 2 % above
# that, every clk_2g-derived clock with it (word_clk at 1760 ps); the case max_clk_2g checks that the
# training stays within this period (tb/test_logic.py reads it here).
set clk_2g_period   440.0
set word_clk_period [expr {4 * $clk_2g_period}]
# The ports' budgets (section ports below) are delays outside the block, which a faster ring does not
# shorten: they stay the fractions of the nominal periods (clk_2g 500 ps, word_clk 2000 ps) that
# they were, in ps.
set clk_2g_nominal   500.0
set word_clk_nominal [expr {4 * $clk_2g_nominal}]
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

# word_clk_port: the recovered clock at the port word_clk, from which the retimer's core takes the
# word (section ports below: word[*]'s output delays are taken from it, so that the port clock's own
# path, clk_2g's tree, the flop wport_q and the gates after it, is in the check). A generated clock on
# a port stays where it is through the flow's buffering. Its sense: that of word_clk, counted the
# same way on the gates from the port back to its flop (the two flops follow one law, deser_1to4).
proc wclk_port_inversions {port} {
  set net [get_nets -quiet [get_name $port]]
  if {[llength $net] != 1} { error "constraint.sdc: no net of the port [get_name $port]" }
  set inversions 0
  for {set gates 0} {$gates < 6} {incr gates} {
    set drv [get_pins -quiet -of_objects $net -filter "direction == output"]
    if {[llength $drv] != 1} {
      error "constraint.sdc: expected one driver on the net [get_name $net] to the port, found [llength $drv]"
    }
    set cell [get_cells -of_objects $drv]
    set ref  [get_property $cell ref_name]
    if {[string match DFF* $ref]} {
      return [expr {$inversions + ([get_property $drv lib_pin_name] eq "QN")}]
    }
    if {[string match INV* $ref]} {
      incr inversions
    } elseif {![string match BUF* $ref]} {
      error "constraint.sdc: a $ref ([get_full_name $cell]) between the port's word-clock flop and the port"
    }
    set net [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == input"]]
  }
  error "constraint.sdc: no flop within $gates gates of the port [get_name $port]"
}
set wclk_port [get_ports word_clk]
if {[wclk_port_inversions $wclk_port] % 2} {
  create_generated_clock -name word_clk_port -source [get_ports clk_2g] -divide_by 4 -invert $wclk_port
} else {
  create_generated_clock -name word_clk_port -source [get_ports clk_2g] -divide_by 4 $wclk_port
}

# Clock uncertainty of the ring's clocks, set-up only: the jitter of the model's timing budget (section
# "The model's budget" of the datasheet, bench model in the signoff run of 2026-12-19T15:31Z at
# 726cc48), at its worst corner, ss: ring random jitter 0.004 UI rms (0.5 ps, assumed) and supply
# noise into phase 0.02055 UI rms, 125 ps a UI, sigma_t = 2.62 ps rms. A set-up check spans two
# edges, each up to Q(1e-12) = 7.034 sigma_t from its place, opposite ways: 2 x 7.034 x 2.62 ps =
# 36.9 ps (8.4 % of the 440 ps timed).
# Hold: none. Every hold check but one compares an edge of the ring with itself (din: the demux12
# and clk_2g take the same edge of the first div2), so its jitter moves both ends; the one other,
# the raw word into word_clk, has two clk_2g periods of hold (the multicycle below).
set ring_sigma_t 2.62
set q_ber        7.034
set ring_uncertainty [expr {2.0 * $q_ber * $ring_sigma_t}]
set_clock_uncertainty -setup $ring_uncertainty [get_clocks {clk_2g word_clk word_clk_port}]

# The raw word from clk_2g into word_clk (u_deser.raw_o -> raw_q, rx_logic) and its crossing count
# (from deser_1to4's hc_q, loaded with the word, and from the word itself, through the gates of the
# count to bal_o and cross_o -> bal_q and cross_q, rx_logic) are the only paths between the two
# clocks: every other clk_2g register (din_q, part_q, the count's pf_q and hc_part_q, the counter,
# load_q, the reset synchroniser, the word-clock flops) feeds clk_2g registers, the clock network
# or the port word_clk alone, and no word_clk register feeds a clk_2g one. deser_1to4 loads raw_q and hc_q only
# at the clk_2g edge where its counter goes 3 -> 0, and word_clk rises two clk_2g periods later (cnt
# 1 -> 2); the next load is two periods after that. So the data has two clk_2g periods of set-up
# and two of hold, where the clocks' edges alone (the generated clock aligned with clk_2g at 0)
# would give one period of set-up and a hold check at the edge that raises word_clk. Set-up: the
# launch moved one clk_2g period earlier (-start 2: two clk_2g periods, 880 ps, from launch to
# capture); hold: the next load, three launch periods after the default hold edge that follows it
# (-start 3: the capture two clk_2g periods before the next launch). As clocks, not cells: the flow
# clones registers.
set_multicycle_path -setup -start 2 -from [get_clocks clk_2g] -to [get_clocks word_clk]
set_multicycle_path -hold  -start 3 -from [get_clocks clk_2g] -to [get_clocks word_clk]

# ref_clk and the ring's clocks (ref_monitor.sv, rx_logic.sv). Into ref_clk, each through a
# two-flop synchroniser: the oscillator's square wave (the MSB of ref_monitor's 3-bit word_clk
# counter), the request toggle, train_seq's locked and done decodes (rx_logic's locked_q and
# done_q); with the request, the held level long_q (the window's length), written with the toggle
# and read by the reference only at the toggle's synchronised edge. Into word_clk, each through a
# two-flop synchroniser: the reference's tick (the MSB of a 9-bit ref_clk counter), the count's
# acknowledge toggle, the watch's acknowledge toggle, the watch's loss flag and lol_q (STATUS's
# copy in rx_logic); with the toggles, the held buses cnt_hold_q (COUNT), whold_q and wldev_hold_q
# (WATCH, WATCHL), written at the reference edge that moves the toggle and held until the next
# request or window, so read by word_clk only after two synchroniser stages. And the port lol,
# lol_q (ref_clk) ORed with ref_lost_q (a word_clk register), timed against ref_clk (section ports).
# The clocks' edges have no fixed relation, so no set-up or hold check between them means
# anything; what matters is that each crossing's path is short beside a period of either clock, so
# that a synchroniser's first flop sees one change at a time, and a held bus has settled before its
# toggle is seen. So: the clock-to-clock checks replaced by a maximum delay of the data path alone
# (no clock latency), the shortest period of the clocks at either end (clk_2g's), and no hold check.
set cross_max_delay $clk_2g_period
set ring_clocks [get_clocks {clk_2g word_clk word_clk_port}]
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to $ring_clocks $cross_max_delay
set_max_delay -ignore_clock_latency -from $ring_clocks -to [get_clocks ref_clk] $cross_max_delay
set_false_path -hold -from [get_clocks ref_clk] -to $ring_clocks
set_false_path -hold -from $ring_clocks -to [get_clocks ref_clk]

# Timing derate, 5 % on cells and nets, clock and data paths, early and late: applies to both of
# the flow's library corners (slow and fast).
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- ports
# din[15:0]: the eight demux12 outputs, launched by the transistor demux on the same 2 GHz edge
# that clk_2g carries. Allowed: up to 30 % of the nominal clk_2g period (150 ps) after the edge (the
# demux's clock-to-output and the wire to the logic). Hold: the demux12's fastest ck2-to-q at the fast corner,
# with no wire: 14 ps, the lower of the design review's 14 ps at ff and 16.8 ps, the
# least over the 126 PRBS7 bits of the demux deck at ff (benches/blocks/clocking.py --corner ff --only
# demux, design run build/dev/clocking_ff of 2026-12-20: 16.8 ps rising, 17.3 ps falling, mean 17.0).
set din_min_ps 14.0
set_input_delay -clock clk_2g -max [expr {0.30 * $clk_2g_nominal}] [get_ports {din[*]}]
set_input_delay -clock clk_2g -min $din_min_ps [get_ports {din[*]}]

# The register port (reg_addr, reg_wdata, reg_we in; reg_rdata out) belongs to the integrator's
# word_clk domain: 20 % of the nominal word period (400 ps) outside the block each way.
set reg_in [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay  -clock word_clk -max [expr {0.20 * $word_clk_nominal}] $reg_in
set_input_delay  -clock word_clk -min 0.0 $reg_in
set_output_delay -clock word_clk -max [expr {0.20 * $word_clk_nominal}] [get_ports {reg_rdata[*]}]
set_output_delay -clock word_clk -min 0.0 [get_ports {reg_rdata[*]}]

# The word leaves for the retimer's core, which takes it with the port word_clk: its output delays
# are taken from word_clk_port (20 % of the nominal word period kept for the wires and the receiver's set-up,
# hold at the port's own edge). The plant controls leave on word_clk: phase_code, band_code, thr_code,
# cal_en, lf_hold and bst_code to the rotator's DACs, the ring's band switches, the threshold DACs, the
# CTLE (its calibration switch and its boost code) and the loop filter (levels that settle within a
# word; the same 400 ps).
set word_out [get_ports {word[*]}]
set_output_delay -clock word_clk_port -max [expr {0.20 * $word_clk_nominal}] $word_out
set_output_delay -clock word_clk_port -min 0.0 $word_out
set ctl_out [get_ports {phase_code[*] band_code[*] thr_code[*] cal_en lf_hold bst_code[*]}]
set_output_delay -clock word_clk -max [expr {0.20 * $word_clk_nominal}] $ctl_out
set_output_delay -clock word_clk -min 0.0 $ctl_out

# The eye monitor's ports (rtl/eye_monitor.sv): mon_din[1:0] from the monitor's demux12, clocked
# like phase A's data demux12s, with din's budget; mon_code[7:0] to the monitor's threshold DAC,
# with the plant controls' budget. Only where the ports exist.
if {[llength [get_ports -quiet {mon_din[*]}]]} {
  set_input_delay -clock clk_2g -max [expr {0.30 * $clk_2g_nominal}] [get_ports {mon_din[*]}]
  set_input_delay -clock clk_2g -min $din_min_ps [get_ports {mon_din[*]}]
  set_output_delay -clock word_clk -max [expr {0.20 * $word_clk_nominal}] [get_ports {mon_code[*]}]
  set_output_delay -clock word_clk -min 0.0 [get_ports {mon_code[*]}]
}

# lol (loss of lock), read by the integrator on the reference: 20 % of the reference period outside
# the block. The port is lol_q, a ref_clk register, ORed with ref_lost_q, a word_clk register (the
# lost reference, ref_monitor.sv): the latter's path to the port is a crossing from the ring's
# clocks to ref_clk, held by the maximum delay above less this output delay. Only where the port
# exists, so that these constraints serve an RTL without it too.
if {[llength [get_ports -quiet lol]]} {
  set_output_delay -clock ref_clk -max [expr {0.20 * $ref_clk_period}] [get_ports lol]
  set_output_delay -clock ref_clk -min 0.0 [get_ports lol]
}

# rst_n asserts asynchronously everywhere; its release is re-timed by a two-flop synchroniser in
# each clock domain (rx_logic's resets), so the port itself has no timed path.
set_false_path -from [get_ports rst_n]

# Loads and drives at the ports: a 4x buffer of the kit drives every input, and each output
# carries 5 fF of wire and receiver.
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [all_inputs]
set_load 5.0 [all_outputs]
