# CLOCK
# clk_int from the core's clock buffer, 16 MHz
set period 62.5
create_clock -name clk -period $period [get_ports {in_bus[3]}]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Each input is taken as driven by an inv_2. The core's clock buffer is stronger than that, and
# the comparator's latch output (a minimum NOR) is weaker, but its slower edge lies inside the
# 10 ns budget below. Each output sees one of the core's input buffers (up to 16 um of gate at
# bit 8) plus its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.04 [all_outputs]

# COMPARATOR INPUT
# comp comes from the comparator's SR latch, which evaluates while clk is low and holds while it is
# high. It settles within the comparator's 10 ns decision budget after the falling edge and never
# changes before that edge.
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports {in_bus[2]}]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports {in_bus[2]}]

# ASYNCHRONOUS PINS
# rst_n and dither_en are asynchronous and each meets a two-flop synchroniser, so only the
# wire from the pin is bounded and the hold check is dropped.
set asynchronous [get_ports {in_bus[1] in_bus[0]}]
set_input_delay -clock clk 0.0 $asynchronous
set_max_delay -ignore_clock_latency 10.0 -from $asynchronous
set_false_path -hold -from $asynchronous

# OUTPUTS
# The array settles in the high half of the clock, 20 ns of its 31 ns, and the core's buffers
# take part of the rest, so every output must be out 5 ns after the clock pin.
set_output_delay -clock clk -max [expr {$period - 5.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
