current_design ratio_ctrl

# clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drive and load
# inputs come through kit buffers on dvdd, outputs drive the analog blocks' inverters and the pins of the macro
set data_inputs [get_ports {d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l f1 f2 f3}]
set control_inputs [get_ports {pd rst_n wake_cycles[*]}]
set macro_outputs [get_ports {code[*] valid zero_code[*]}]
set analog_outputs [get_ports {sleep init run zero zero_hold}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $data_inputs $control_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]
set_load 0.02 $macro_outputs
set_load 0.03 $analog_outputs

# raw bits
# each comparator group holds its bits in an SR latch from the fall of its early phase, 1 to 3 ns after the
# clock edge, and 10 ns are allowed here. Odd stages latch after the falling edge and are taken on the rising
# one, even stages and the flash the other way round, so each group has half a period.
set odd_bits [get_ports {d1h d1l d3h d3l d5h d5l}]
set even_bits [get_ports {d2h d2l d4h d4l f1 f2 f3}]
set_input_delay -clock clk -clock_fall -max 10 $odd_bits
set_input_delay -clock clk -clock_fall -min 1 $odd_bits
set_input_delay -clock clk -max 10 $even_bits
set_input_delay -clock clk -min 1 $even_bits

# asynchronous inputs
# pd sets the synchroniser and rst_n resets every register without regard to the clock, and wake_cycles is
# held while the macro is awake, so each keeps only an upper bound on its delay
set_max_delay 10 -ignore_clock_latency -from [get_ports pd]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_max_delay 50 -ignore_clock_latency -from [get_ports {wake_cycles[*]}]
set_false_path -hold -from $control_inputs

# macro outputs
# the host takes code, valid and zero_code on the next rising edge, and keeps 40 ns of the period
set_output_delay -clock clk -max 40 $macro_outputs
set_output_delay -clock clk -min 0 $macro_outputs

# analog controls
# the clock block's run gates latch on both edges, and zero and zero_hold must be in place for the phase that
# they open, so each control settles 10 ns ahead of the next falling edge. zero_hold also falls from a
# falling-edge register and is checked against the rising edge too.
set_output_delay -clock clk -clock_fall -max 10 $analog_outputs
set_output_delay -clock clk -max 10 -add_delay [get_ports zero_hold]
set_output_delay -clock clk -min 0 -add_delay $analog_outputs

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
