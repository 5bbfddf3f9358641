current_design foyra_cal

# clock
create_clock -name clk -period 4.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk en}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports cmp]
set_load 0.010 [all_outputs]

# comparator
# The StrongARM decides after the falling edge and holds until the next one,
# so cmp is given half the period. Hold is still checked from the rising edge.
set_input_delay -max 2.0 -clock clk [get_ports cmp]
set_input_delay -min 0.0 -clock clk [get_ports cmp]

# trim code to the DAC
# Each trial code must settle in the high phase before the comparison at the
# falling edge, so the outputs are held to 1.2 ns after the rising edge at the
# clk port, clock tree included.
set_output_delay -max 2.8 -clock clk [get_ports {code[*] trial done}]
set_output_delay -min 0.0 -clock clk [get_ports {code[*] trial done}]

# asynchronous enable
# en has no phase relation to clk. It only clears the synchroniser, whose two
# stages absorb a release near a clock edge, so its path is bounded without
# clock latency and the removal (hold) check is dropped.
set_input_delay 0.0 -clock clk [get_ports en]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]
