source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
set bespice_listen_port {}
set top_is_subckt 1
set undo_type memory
