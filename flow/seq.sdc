# Hinrex sequencer constraints
# Read by the flow (SDC_FILE, and again after the clock tree from POST_CTS_TCL) and by flow/sta.tcl.
current_design seq

set clk_period 25.0                               ;# CLK40, 40 MHz (specification)
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]  ;# CLK40's jitter from the microcontroller's PLL
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Inputs: en (the microcontroller's enable: asynchronous clear, released through two flops) and
# bias_ok, cm_ok, lo_ok (comparator outputs into two-flop synchronisers) have no timing relation
# to CLK40 that the RTL relies on. They are held to 5 ns after the clock (20 % of the period: a
# driver and about 1 mm of wire across the macro), so that each path to its first flop, and en's
# recovery and removal, stay bounded within the cycle. Earliest arrival 0.
set inputs [get_ports {en bias_ok cm_ok lo_ok}]
set_input_delay -max 5.0 -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs   ;# a 4x buffer at the macro's edge

# Outputs: bias_en, lo_en, pre and dac_en drive the analog blocks' level shifters and switch
# drivers, which settle within 5 ns (20 % of the period) before the next state may use them;
# ready goes back to the microcontroller, which needs it 5 ns before its next edge. Hold: 0.
set outputs [all_outputs]
set_output_delay -max 5.0 -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs
set_load 0.02 $outputs                          ;# 20 fF: a level shifter's gate and 100 um of wire

# Sign-off's derates: 5 % on cells and nets, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# After the clock tree (POST_CTS_TCL sets ::clock_tree_built), time the built tree.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
