current_design issel_ctrl

set clk_period 30517.578
set io_share 0.2
set io_delay [expr {$clk_period * $io_share}]

# system clock
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# the clock is ideal until the tree is built, then its real latency counts
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# pin environment
set_input_transition 1.0 [all_inputs]
set_load 0.05 [get_ports EN*]

# gain pins
# S1 and S2 change at any time and each passes through a two-flop
# synchroniser, so the paths into the first flop are not timed.
set_false_path -from [get_ports {S1 S2}]

# reset
# RST_N is released without a synchroniser. Every flop resets to zero and
# the gain pins are synchronised, so flops that leave reset one edge apart
# end in the same state. The release is timed a fixed share of the period
# after the edge, which makes recovery and removal bound the reset tree delay.
set_input_delay -clock clk $io_delay [get_ports RST_N]

# switch enables
# EN drives the filter switches, which sample nothing, so the hold side
# only asks for EN to change after the edge.
set_output_delay -clock clk -max $io_delay [get_ports EN*]
set_output_delay -clock clk -min 0 [get_ports EN*]
