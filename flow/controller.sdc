# the platform reads the period for abc from this line, and only from a literal value
set clk_period 40.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# decision capture margins
# The wake-up bench at typical and slow_cold saw every decision settle at least 15.27 ns before
# its capture edge and hold at least 21.01 ns after it. Against the clk pin, that puts the last
# change 40 - 15.27 = 24.73 ns after the previous capture edge and the next change 21.01 ns after
# the capture edge. The tree's latency stays in the check, because the analog side times the
# decisions from the macro's clk pin.
set setup_margin 15.27
set hold_margin 21.01
set rising [get_ports {h1i l1i h3i l3i h2q l2q f0q f1q f2q}]
set falling [get_ports {h2i l2i f0i f1i f2i h1q l1q h3q l3q}]
set_input_delay -clock clk -max [expr {$clk_period - $setup_margin}] $rising
set_input_delay -clock clk -min $hold_margin $rising
set_input_delay -clock clk -clock_fall -max [expr {$clk_period - $setup_margin}] $falling
set_input_delay -clock clk -clock_fall -min $hold_margin $falling

# reset inputs
# pd and bias_ok change with no relation to clk. They clear the registers at once, and their
# release reaches the logic through the two-flop synchroniser, so only the clearing is bounded,
# to one period, and their hold and removal checks are dropped.
set resets [get_ports {pd bias_ok}]
set_input_delay -clock clk 0.0 $resets
set_max_delay $clk_period -ignore_clock_latency -from $resets
set_false_path -hold -from $resets

# half a period left to the register downstream
set_output_delay -clock clk -max [expr {$clk_period / 2}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
