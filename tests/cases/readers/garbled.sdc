set_input_transition 0.1 [get_ports in]
create_clock -period 10 [get_ports clk]
