# falran_health at 2.5 MHz. Times in ns.
current_design falran_health

set clk_period 400.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [get_ports {rst_n raw rdy}]
set outputs [get_ports {bit valid alarm ready}]

# raw is the flop's capture on the falling clk edge (AND run_d): it settles half a period after the
# rising edge, plus the macro's clock tree, flop and gate; 240 ns leaves 40 ns for those. rdy and
# rst_n settle earlier. -min 0: nothing outside changes before the clock reaches the clk port.
set_input_delay -clock clk -max [expr 0.60 * $clk_period] $inputs
set_input_delay -clock clk -min 0.0 $inputs
# The outputs leave the macro for the host's registers: 40% of the period for its wiring and setup.
set_output_delay -clock clk -max [expr 0.40 * $clk_period] $outputs
set_output_delay -clock clk -min 0.0 $outputs

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 $outputs
