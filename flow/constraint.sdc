current_design lufdex_seq

# CLOCK
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# Every input comes from a kit buffer beside the block. bin and len16 are static, and rst_n is
# taken to come from a register on the same clock, so 10 ns, a fifth of the piece, covers that
# register and the wire with room to spare.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock clk -max 10.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs

# Each output drives one kit inverter or buffer in the coefficient generator or the integrator
# (about 3 fF) at the end of a wire across the channel, so 20 fF is taken. Only valid is
# captured, by the next stage in the first half of P0, and 10 ns covers the wire and its input.
# chop leaves on the falling edge and is held to the same delay, so its path gets half a piece.
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
