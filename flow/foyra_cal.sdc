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
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports cmp]
set_load 0.010 [all_outputs]

# comparator
# cmp_clk leaves the logic at most 1.0 ns after the falling clk edge (its output delays
# below). The macro's path from its cclk pin through its clock buffer and the latch to the
# input of its cmp buffer is held within 0.2 to 0.65 ns by the strongarm bench's row
# comparator_path, and the driving cell adds the cmp buffer itself.
set_input_delay -max 1.65 -clock clk -clock_fall [get_ports cmp]
set_input_delay -min 0.2 -clock clk -clock_fall [get_ports cmp]

# trim code, zero and the comparator clock
# Each trial code must leave the logic within 1.0 ns of the rising edge at the clk
# port, clock tree and uncertainty included. cmp_clk toggles on both edges; its two
# output delays hold each of its edges to the same 1.0 ns after the clk edge that
# launches it, so that the comparator samples about one half period after the code
# has changed.
set_output_delay -max 2.8 -clock clk [get_ports {code[*] trial done zero}]
set_output_delay -min 0.0 -clock clk [get_ports {code[*] trial done zero}]
set_output_delay -max 0.8 -clock clk [get_ports cmp_clk]
set_output_delay -max 0.8 -clock clk -clock_fall -add_delay [get_ports cmp_clk]
set_output_delay -min 0.0 -clock clk [get_ports cmp_clk]
set_output_delay -min 0.0 -clock clk -clock_fall -add_delay [get_ports cmp_clk]

# asynchronous enable
# en has no phase relation to clk. It only clears the synchroniser, whose two
# stages absorb a release near a clock edge, so its path is bounded without
# clock latency and the removal (hold) check is dropped.
set_input_delay 0.0 -clock clk [get_ports en]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]
