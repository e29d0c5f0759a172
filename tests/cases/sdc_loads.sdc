set half 7.8
set outputs [get_ports {alpha beta*}]
set_load 0.02 [get_ports {gamma delta*}]
set_load 0.05 $outputs
set_load 0.01 [get_ports omega]
