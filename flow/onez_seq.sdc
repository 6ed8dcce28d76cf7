current_design onez_seq

set clk_period 100
create_clock -name clk -period $clk_period -waveform {0 50} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate: late paths slower, early paths faster
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pins driven and loaded by kit gates of the analog core
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# sub-ADC decisions: A decides after the falling edge and B after the rising edge,
# each within 10 ns, and each is taken at the opposite edge
set_input_delay -clock clk -clock_fall -max 10 [get_ports {hia loa}]
set_input_delay -clock clk -clock_fall -min 1 [get_ports {hia loa}]
set_input_delay -clock clk -max 10 [get_ports {hib lob}]
set_input_delay -clock clk -min 1 [get_ports {hib lob}]
set_input_delay -clock clk -max 10 [get_ports rst_n]
set_input_delay -clock clk -min 1 [get_ports rst_n]

set_output_delay -clock clk -max 10 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
