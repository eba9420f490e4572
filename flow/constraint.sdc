# ----------------------------------------------------------------------------
# constraint.sdc : moiret_trim clock, ports and derates
# ----------------------------------------------------------------------------

current_design moiret_trim

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# test clock of the macro
set period 8.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Port drive and load
# ----------------------------------------------------------------------------

set chip_inputs [get_ports {rst_n test start code_load* load user_ce user_we user_a* user_d*}]
set macro_pins  [get_ports {mem_ce mem_we mem_a* mem_d* trim*}]
set chip_pins   [get_ports {code[*] done fail}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [concat $chip_inputs [get_ports mem_q*]]
set_load 0.010 [concat $macro_pins $chip_pins]

# ----------------------------------------------------------------------------
# Port delays
# ----------------------------------------------------------------------------

# Chip logic and the test controller launch on clk and may use 3 ns of the
# cycle, so CE, WE, A and D pass through the mux in the 3 ns left to the macro.
set_input_delay  -max 3.0 -clock clk $chip_inputs
set_input_delay  -min 0.5 -clock clk $chip_inputs

# The macro's input registers get 2 ns of setup, wire included, and need
# 0.3 ns of hold. TRIM is held through each pass but is timed like the rest.
set_output_delay -max  2.0 -clock clk $macro_pins
set_output_delay -min -0.3 -clock clk $macro_pins

# The slowest passing read (code 15, slow corners) settled Q 5.09 ns after
# the edge. Q is registered as it arrives and compared a cycle later, so it
# is given 7.0 ns. Q holds its old word until the sense amplifier fires, and
# the fastest read settled after 1.32 ns, so 1.0 ns is the earliest change.
set_input_delay  -max 7.0 -clock clk [get_ports mem_q*]
set_input_delay  -min 1.0 -clock clk [get_ports mem_q*]

set_output_delay -max  3.0 -clock clk $chip_pins
set_output_delay -min  0.0 -clock clk $chip_pins
