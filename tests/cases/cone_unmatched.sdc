set_load 0.010 [get_ports {w}]
