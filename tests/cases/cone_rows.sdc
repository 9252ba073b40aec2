# A load taken from a row of a configuration beside the constraints, in fF
create_clock -name clk -period 10.0 [get_ports clk]
set rows [file join [file dirname $::env(CAM_CTRL_SDC)] limits_loads.toml]
set_load 0.020 [get_ports z]
set_load [expr {[row_limit $rows pin_load max] / 1000.0}] [get_ports y]
