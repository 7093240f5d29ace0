# CLOCK
create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# en, start and osc go to two-flop synchronisers and rst_n is an asynchronous reset. They keep
# an input delay of a third of the period, so the first stages and the recovery of rst_n are
# still timed and get hold repair.
set inputs [get_ports {rst_n en start osc}]
set_input_delay -clock clk -max 20.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs

# OUTPUTS
# code drives the switches of the capacitor array next to the block.
set outputs [get_ports {code[*] done fail}]
set_output_delay -clock clk -max 20.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_load 0.02 $outputs
