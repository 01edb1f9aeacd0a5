current_design haspr_seq

# CLOCK
create_clock -name CLK -period 20 [get_ports CLK]
set_clock_uncertainty -setup 0.1 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# DERATES
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# DRIVERS AND LOADS
# Every output drives one kit inverter and about 10 fF of wire in the macro.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.013 [all_outputs]

# PORT BUDGETS
# SLEEP and RST_N come from host registers on the same clock, so at least one
# flip-flop delay lies behind each of them.
set inputs [get_ports {SLEEP RST_N}]
set_input_delay -clock CLK -max 6.0 $inputs
set_input_delay -clock CLK -min 0.3 $inputs
set_output_delay -clock CLK -max 6.0 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
