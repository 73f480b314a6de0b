# Wimsa self-test and collar, 50 MHz

set period 20.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

set host_inputs [get_ports {BIST_GO CEN WEN A[*] D[*]}]
set macro_inputs [get_ports {MACRO_CEN MACRO_WEN MACRO_A[*] MACRO_D[*]}]

# Set host inputs to launch at the falling edge, as the macro's own inputs do
set_input_delay -max 2.0 -clock clk -clock_fall $host_inputs
set_input_delay -min 0.5 -clock clk -clock_fall $host_inputs

# Set Q valid by the macro's clock to Q limit, and held past its fastest read
set_input_delay -max 8.0 -clock clk [get_ports {Q[*]}]
set_input_delay -min 1.0 -clock clk [get_ports {Q[*]}]

# Give the macro's input registers 2 ns of setup behind its clock buffer, and
# 1 ns of hold, since they sample up to 0.8 ns after CLK at the slow corner
set_output_delay -max 2.0 -clock clk $macro_inputs
set_output_delay -min -1.0 -clock clk $macro_inputs

set_output_delay -max 4.0 -clock clk [get_ports {BIST_DONE BIST_FAIL}]
set_output_delay -min 0.0 -clock clk [get_ports {BIST_DONE BIST_FAIL}]

set_input_transition 0.1 [all_inputs]
set_load 0.02 [all_outputs]
