# CLOCK
create_clock -name clk -period 62.5 [get_ports clk]

# comp_clk (comp_window & ~clk) leaves the block as the comparator's clock, so
# the comparator's decision and the DAC's settling are timed against its edges.
create_generated_clock -name comp_clk -source [get_ports clk] -divide_by 1 -invert [get_ports comp_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Each port meets a kit cell of the converter about 30 um of met2 away. The load
# is the largest receiving input (inv_2 on lsb_rst, 4.5 fF) plus 3 fF of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports comp]
set_load 0.008 [all_outputs]

# COMPARATOR
# The decision arrives within the comparator's 8 ns limit after comp_clk rises,
# plus 0.5 ns for the clkbuf_4 ahead of the latch and the buf_2 behind it. The
# hold bound counts from the fall of comp_clk with those two buffers alone,
# although the SR latch keeps the decision until the next one.
set_input_delay -clock comp_clk -max 8.5 [get_ports comp]
set_input_delay -clock comp_clk -clock_fall -min 0.3 -add_delay [get_ports comp]

# DAC CONTROL
# The bottom plates need the DAC's 15 ns settling limit, plus 0.5 ns for the
# buf_2, before comp_clk rises. They may move once the rising edge of clk has
# put the comparator in reset.
set_output_delay -clock comp_clk -max 15.5 [get_ports {ctl_p[*] ctl_n[*]}]
set_output_delay -clock clk -min 0.0 -add_delay [get_ports {ctl_p[*] ctl_n[*]}]

# OTHER OUTPUTS
# track and lsb_rst drive the sampling and reset switches through a buf_4 and
# an inv_2, and data and valid reach a register of the chip through a buf_2 on
# the next rising edge. 2 ns covers the buffer and the wire at the slow corner
# with margin.
set_output_delay -clock clk -max 2.0 [get_ports {track lsb_rst data[*] valid}]
set_output_delay -clock clk -min 0.0 [get_ports {track lsb_rst data[*] valid}]

# RESET
# rst_n is asynchronous. Its assertion must reach both synchroniser flops within
# 5 ns, and its release is taken up by the synchroniser, so it has no hold or
# removal check.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
