# Loads on the small netlist's outputs; the later set_load on y wins
create_clock -name clk -period 10.0 [get_ports clk]
set outputs [get_ports {y z}]
set_load 0.020 $outputs
set_load 0.035 [get_ports y]
set_output_delay -clock clk -max 2.0 $outputs
