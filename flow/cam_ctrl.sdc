# cam_ctrl at 100 MHz, with the array's timing at the macro pins

source /opt/signoff/sdc.tcl

set period 10.0
set half [expr {$period / 2}]

create_clock -name clk -period $period [get_ports clk]

# pre_n and the search lines rise through the reset pin of the evaluate and drive latches, which OpenSTA
# leaves untimed unless preset and clear arcs are enabled. The flip-flops' own reset arcs are disabled
# again, so that reset stays timed to the reset pins only, as before.
set ::sta_preset_clear_arcs_enabled 1
foreach {cells from} {dfrtp RESET_B dfrtn RESET_B dfrbp RESET_B dfstp SET_B dfsbp SET_B} {
    foreach lib_cell [get_lib_cells */sky130_fd_sc_hd__${cells}_*] {
        foreach to {Q Q_N} {
            if {[llength [get_lib_pins -quiet [get_full_name $lib_cell]/$to]]} {
                set_disable_timing -from $from -to $to $lib_cell
            }
        }
    }
}

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Array figures, each the limit of a row that the miss bench checks at every corner
source [file join [file dirname $::env(CAM_CTRL_SDC)] .. scripts limits.tcl]
set rows [file join [file dirname $::env(CAM_CTRL_SDC)] .. signoff ocotillo.toml]
set miss         [row_limit $rows resolve max]        ;# slowest miss, also through the ignore stacks alone
set precharge    [row_limit $rows precharge max]      ;# pre_n falling to the matchline back at 95% of VDD
set pre_to_match [row_limit $rows pre_to_match min]   ;# pre_n falling to match rising, the macro's least delay

# controller budgets (ns)
set pre_n_late 0.45    ;# pre_n at the macro, after the falling edge
set capture    0.25    ;# match pin to the capture flip-flops, setup included
set sl_lag     0.2     ;# search lines after pre_n, as the miss bench drives them
set release    0.2     ;# pre_n and search lines held after the capture edge
set write_late 2.0     ;# wordline, data and column select, after the falling edge

# Least clock-low time, 3.7 ns: pre_n, the slowest miss and the capture. The macro works at any duty cycle
# that keeps the clock low at least this long.
set low_least [expr {$pre_n_late + $miss + $capture}]

# SoC budgets (ns), half the cycle for the SoC's own logic on either side
set soc_in_late  5.0
set soc_in_early 0.5   ;# at least a flip-flop's clock-to-output in the SoC
set soc_out_late 5.0

set soc_inputs   [get_ports {req op key[*] addr[*] mask[*]}]
set soc_outputs  [get_ports {ready hit hit_addr[*]}]
set search_lines [get_ports {sl_in[*] slb_in[*]}]
set write_pins   [get_ports {wl_en[*] csel[*] wd[*]}]

# drivers
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n req op key[*] addr[*] mask[*]}]
# ml_sense's output inverter is 1.0 um PMOS over 0.84 um NMOS, about an inv_1
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {match[*]}]

# Macro pin loads (fF), each the limit of a row that the core bench measures on the extracted core at its
# corners, with the core's own routes from the pin
set core_rows [file join [file dirname $::env(CAM_CTRL_SDC)] .. signoff cam_core.toml]
set_load [expr {[row_limit $core_rows core_pre_n_load max] / 1000.0}] [get_ports pre_n]
set_load [expr {[row_limit $core_rows core_sl_in_load max] / 1000.0}] [get_ports {sl_in[*]}]
set_load [expr {[row_limit $core_rows core_slb_in_load max] / 1000.0}] [get_ports {slb_in[*]}]
set_load [expr {[row_limit $core_rows core_wl_in_load max] / 1000.0}] [get_ports {wl_en[*]}]
set_load [expr {[row_limit $core_rows core_csel_load max] / 1000.0}] [get_ports {csel[*]}]
set_load [expr {[row_limit $core_rows core_wd_load max] / 1000.0}] [get_ports {wd[*]}]
set_load 0.010 $soc_outputs

set outside [at_mean_arrival clk]

# SoC side
set_input_delay {*}$outside -max $soc_in_late $soc_inputs
set_input_delay {*}$outside -min $soc_in_early $soc_inputs
set_output_delay {*}$outside -max $soc_out_late $soc_outputs
set_output_delay {*}$outside -min 0.0 $soc_outputs

# pre_n rises from the falling edge, captured against the next rising edge
set_output_delay {*}$outside -max [expr {$half - $pre_n_late}] [get_ports pre_n]

# every search line within sl_lag of pre_n
set_output_delay {*}$outside -max [expr {$half - $pre_n_late - $sl_lag}] $search_lines

# pre_n and the search lines return from the rising edge that captures match, and either can move match.
# The negative minimum delay keeps them at the macro until release after that edge, and the minimum input
# delay on match below holds the capture flip-flops' hold against it, with the macro's least delay from
# pre_n falling to match rising added.
set_output_delay {*}$outside -min [expr {-$release}] [list [get_ports pre_n] $search_lines]

# The returns are timed by the latches' own chain rather than by a register, so they get a budget of their
# own: pre_n and every search line fall at least the precharge time before the falling edge. The output
# delay is the budget itself, counted back from that edge.
set_output_delay {*}$outside -clock_fall -fall -max $precharge -add_delay \
    [list [get_ports pre_n] $search_lines]

# When only the drive latches' set moves the evaluate latches' D input (at the falling edge), the evaluate
# latches are held by their own set, which comes from the same gate, or pre_n is held by the other latch of
# the pair. That hold check is false.
set_false_path -hold -through [get_pins {drive_a/RESET_B drive_b/RESET_B}] \
    -to [get_pins {evaluate_a/D evaluate_b/D}]

# The search flags change at the rising edge, while the clock holds the set gates off, so they reach the
# latches' set only through the falling edge of clk. A path from a search flag through a set pin is false;
# the set gates' own clock-gating checks keep the flags stable before that edge.
set_false_path -from [get_cells {search_a* search_b*}] \
    -through [get_pins {evaluate_a/RESET_B evaluate_b/RESET_B drive_a/RESET_B drive_b/RESET_B}]

# match settles a miss after pre_n. It is timed as if the clock were low for only low_least, which leaves
# the capture budget between it and the rising edge.
set match_late [expr {$half - $low_least + $pre_n_late + $miss}]
set_input_delay {*}$outside -clock_fall -max $match_late [get_ports {match[*]}]
set_input_delay {*}$outside -min [expr {$release + $pre_to_match}] -add_delay [get_ports {match[*]}]

# The wordline falls from the rising edge, so it stays high for at least 3 ns of the 5 ns low phase, against
# the 1.7 ns that a write takes to settle. Data and column select come with it.
set_output_delay {*}$outside -max [expr {$half - $write_late}] $write_pins
set_output_delay {*}$outside -min 0.0 $write_pins

# rst_n is asynchronous and is synchronised inside; bound it without a hold check
set_max_delay -ignore_clock_latency $half -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
