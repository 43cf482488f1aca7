# ---------------------------------------------------------------------------
# cal_logic.sdc    Timing constraints of the calibration logic
# ---------------------------------------------------------------------------

current_design cal_logic

# The platform reads the period from this line for synthesis, so it stays
# a literal.
create_clock -name clk -period 10.0 [get_ports clk]

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
# The comparator evaluates on the falling edge and its latch holds the
# answer to the next rising edge. It is allowed 4 ns to decide, which leaves
# the logic 1 ns. RST_N is released on a falling edge.

set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {cmp rst_n}]

set_input_delay -clock clk -clock_fall -max 4.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.2 [get_ports cmp]
set_input_delay -clock clk -clock_fall      0.0 [get_ports rst_n]

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------
# A trim step must settle before the comparator evaluates on the falling
# edge. The sense path takes up to 4.05 ns of that half period (slow corner
# at 85 C), so every output must be valid 0.9 ns after the rising edge.

set_output_delay -clock clk -max 9.1 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# trim drivers in the macro (buf_16 to buf_1), the DONE port and the
# auto-zero inverter, each with 10 fF of wire
set_load 0.026 [get_ports {trim[4]}]
set_load 0.018 [get_ports {trim[3]}]
set_load 0.014 [get_ports {trim[2]}]
set_load 0.013 [get_ports {trim[1]}]
set_load 0.012 [get_ports {trim[0]}]
set_load 0.015 [get_ports done]
set_load 0.013 [get_ports az_n]

# ---------------------------------------------------------------------------
# Derate
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
