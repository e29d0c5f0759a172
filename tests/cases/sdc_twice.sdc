set_load 0.02 [get_ports {gamma delta*}]
set_load 0.03 [get_ports delta0]
