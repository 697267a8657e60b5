# Timing of klastep_ctrl on the macro: a 10 MHz clock, ports timed against the clock generator and
# the comparator (architecture, "Frame"), 5% derate early and late on cells and nets.
current_design klastep_ctrl

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# d settles a few ns after pc, which fires after p1 falls at mid-cycle: 60 ns after the rising edge
# leaves 40 ns; the pins (start, trim, rst_n) are given the same budget.
set_input_delay -max 60.0 -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
# The levels are captured by the clock generator at the falling edge: 45 ns leaves 5 ns before it.
# The word and the read-out are read on the next rising edge and get the same budget.
set_output_delay -max 45.0 -clock clk [all_outputs]
# The clock generator's level latches close 0.38 ns after the rising edge at the slow corners (its
# bench's lvl_close_ns); a level changing 0.2 ns after the edge there is taken a cycle early. Every
# output changes no earlier than 0.4 ns after the edge: a min output delay of -t is a hold
# requirement of t.
set_output_delay -min -0.4 -clock clk [all_outputs]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late  -net_delay 1.05
