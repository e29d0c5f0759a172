set_load 0.02 [get_ports {gamma delta*}]
set_load 2fF [get_ports omega]
