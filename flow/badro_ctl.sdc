current_design badro_ctl

# CLOCK
# 25 us: the oscillator runs at 40 kHz at most before it is trimmed.
set clk_period 25000
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# PORTS
# The latch's gates are weaker than the kit's smallest cells, so their edges are given as measured in the whole
# circuit at slow (10 to 90%, ctl_clk rising 1.02 ns, rst falling 2.30 ns). clk_ok drives the
# latch's clock gate and output inverter and 5 fF of wire.
set_input_transition 1.1 [get_ports clk]
set_input_transition 2.5 [get_ports rst]
set_load 0.01 [all_outputs]

# rst is released while clk is held low, and the first rising edge comes half a period later.
# clk_ok goes to no register outside, only to the clock gate and the output inverter, so a fifth
# of the period is a loose budget for it.
set_input_delay [expr {$clk_period / 2}] -clock clk [get_ports rst]
set_output_delay [expr {$clk_period / 5}] -clock clk [get_ports clk_ok]
