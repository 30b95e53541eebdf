# input edges and loads
set_input_transition 0.1 [get_ports in]
set_input_transition -rise 0.25 [get_ports {in other}]
set_load 0.01 [get_ports out]
set_load 0.002 [get_nets {mid}] ; # a net load
