# written by hopdelay cases from tests/cases/line100.toml
set_input_transition 0.1 [get_ports in_inv4_0p1]
set_input_transition 1 [get_ports in_inv4_1]
set_input_transition 0.1 [get_ports in_buf8_0p1]
set_input_transition 1 [get_ports in_buf8_1]
