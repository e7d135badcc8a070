# ------------------------------------------------------------------------------
# constraint.sdc   javel_dwa at 6.144 MHz
# ------------------------------------------------------------------------------
current_design javel_dwa

set period 162.760

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set inputs [get_ports {code[*] rst_n}]
set outputs [get_ports {sel[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# The modulator launches code and rst_n from its registers on the rising edge
# and keeps 40% of the period for its own logic and wires.
set_input_delay -clock clk -max [expr {0.4 * $period}] $inputs
set_input_delay -clock clk -min 0.2 $inputs

# The drivers take sel into their first flop on the falling edge, half a
# period after launch. The budget covers that flop's setup and the route.
set_output_delay -clock clk -clock_fall -max 2.0 $outputs
set_output_delay -clock clk -clock_fall -min 0.0 $outputs
set_load 0.025 $outputs
