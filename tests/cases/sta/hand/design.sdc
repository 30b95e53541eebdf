set_input_transition 0.55 [get_ports in]
