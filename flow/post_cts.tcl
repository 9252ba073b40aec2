# Clock-tree additions and the timing repair against the port budgets, run after the stock CTS step

# The two gates that set the evaluate and drive latches take the clock straight from the clk pin. CTS treats
# them as clock gates and puts them behind buffers balanced to the register tree, which would put a whole
# tree latency back into the rise of pre_n and the search lines. Here they are moved to the pin's own net.
set block [ord::get_db_block]
set clock_pin_net [[$block findBTerm clk] getNet]
foreach net_name {latch_set_n_a latch_set_n_b} {
    set gate [[[$block findNet $net_name] getFirstOutput] getInst]
    foreach iterm [$gate getITerms] {
        if {[$iterm isInputSignal] && [[$iterm getNet] getSigType] eq "CLOCK"} {
            set pin [get_pins [$gate getName]/[[$iterm getMTerm] getName]]
            disconnect_pin [get_full_name [get_nets -of_objects $pin]] $pin
            connect_pin [$clock_pin_net getName] $pin
        }
    }
}
estimate_parasitics -placement

# The match capture flip-flops each take their clock through a clock delay buffer. The array's match
# settles only 0.25 ns before the mean clock at the registers, which is less than the flip-flops' own setup
# at the slow corner, so the capture is moved later (about 0.3 ns slow, 0.11 ns fast). The hold check on
# match, which counts the macro's least delay from pre_n to match, keeps the fast corner's share in bounds.

# insert_buffer crashes when it has to name the buffer itself.
set count 0
foreach pin [get_pins {match_a*/CLK match_b*/CLK match_c*/CLK}] {
    insert_buffer -buffer_cell sky130_fd_sc_hd__clkdlybuf4s18_1 -load_pins [get_full_name $pin] \
        -buffer_name capture_clock_$count
    incr count
}

# The wordline and column-select gates take the low clock as data, from the short tree that CTS builds
# for sinks that are not registers, so they would drop a wordline about 0.25 ns before the registers see
# the rising edge. Each gate takes its clock through a clock delay buffer (about 0.75 ns slow, 0.3 ns fast),
# which the wordline's rise can afford: its budget is 2.0 ns.
set count 0
foreach port [get_ports {wl_en[*] csel[*]}] {
    set gate [[[$block findBTerm [get_full_name $port]] getNet] getFirstOutput]
    if {$gate eq "NULL"} {
        error "[get_full_name $port] has no driver"
    }
    set gate [$gate getInst]
    set clock_pins {}
    foreach iterm [$gate getITerms] {
        if {[$iterm isInputSignal] && [$iterm getNet] ne "NULL" && [[$iterm getNet] getSigType] eq "CLOCK"} {
            lappend clock_pins [$gate getName]/[[$iterm getMTerm] getName]
        }
    }
    if {[llength $clock_pins] != 1} {
        error "the gate that drives [get_full_name $port] has [llength $clock_pins] clock inputs"
    }
    insert_buffer -buffer_cell sky130_fd_sc_hd__clkdlybuf4s50_1 -load_pins [lindex $clock_pins 0] \
        -buffer_name write_clock_$count
    incr count
}

# The port budgets follow the clock tree, so the SDC is read again once the tree is built and timing is
# repaired against it here instead of in the stock CTS step.
set ::clock_tree_built 1
source $::env(CAM_CTRL_SDC)
repair_timing_helper
detailed_placement
