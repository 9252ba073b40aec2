#!/usr/bin/env tclsh
# Known-answer checks of the return cone: selection, loads, deck, stimulus, models and measurement

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set work [file join $root build tests cone]
file delete -force $work
file mkdir $work
source [file join $root scripts cone_bench.tcl]
source [file join $root tests known_answers.tcl]

set passed 0
set failed 0

proc expect_error {name script words} {
    if {[catch {uplevel 1 $script} message]} {
        if {[string first $words $message] >= 0} {
            puts "ok   $name: $message"
            incr ::passed
        } else {
            puts "FAIL $name: refused for another reason: $message"
            incr ::failed
        }
    } else {
        puts "FAIL $name: read '$message' where it must fail"
        incr ::failed
    }
}

proc picoseconds {seconds} {
    return [format %.0f [expr {$seconds * 1e12}]]
}

set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set slow_lib $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
set fast_lib $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
set kit_spice $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set model_library $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
set liberty [cone::read_liberty $slow_lib]
set kit [cone::read_kit $kit_spice]

# Liberty: what the cone follows through each kind of cell
expect follow_flop {cone::followed_inputs $liberty sky130_fd_sc_hd__dfrtp_1} {CLK RESET_B}
expect follow_set_flop {cone::followed_inputs $liberty sky130_fd_sc_hd__dfstp_1} {CLK SET_B}
expect follow_falling_flop {cone::followed_inputs $liberty sky130_fd_sc_hd__dfrtn_1} {CLK_N RESET_B}
expect follow_latch {cone::followed_inputs $liberty sky130_fd_sc_hd__dlrtp_4} {D GATE RESET_B}
expect follow_gate {cone::followed_inputs $liberty sky130_fd_sc_hd__a21oi_1} {A1 A2 B1}
expect pin_capacitance {dict get $liberty sky130_fd_sc_hd__dfrtp_1 pins CLK capacitance} 0.0016930000
expect slow_conditions {cone::liberty_conditions $slow_lib} {name ss_100C_1v60 vdd 1.6 temp 100.0 process ss}
expect fast_conditions {cone::liberty_conditions $fast_lib} {name ff_n40C_1v95 vdd 1.95 temp -40.0 process ff}

# Verilog, SPEF and SDC reading
set netlist [cone::read_verilog [case cone_select.v]]
expect verilog_ports {dict get $netlist ports} {clk input rst_n input d input e input y output z output}
expect verilog_escaped {dict get $netlist instances flag\$_DFF_PN0_} \
    {cell sky130_fd_sc_hd__dfrtp_1 pins {CLK clock D {data[1]} RESET_B rst_n Q q}}
expect verilog_bus {dict get [cone::read_verilog [case cone_deck.v]] ports} {clk input {d[0]} input y output}
expect_error verilog_missing {cone::read_verilog [case cone_absent.v]} "no file"
set spef [cone::read_spef [case cone_select.spef]]
expect spef_femtofarads {format %.6g [dict get $spef clock]} 0.004
expect spef_escaped {format %.6g [dict get $spef data\[1\]]} 0.0005
expect_error spef_garbled {cone::read_spef [case cone_select.v]} "no D_NET"
set port_loads [cone::read_sdc_loads [case cone_select.sdc] [dict get $netlist ports]]
expect sdc_last_load_wins {dict get $port_loads y} 0.035
expect sdc_variable_ports {dict get $port_loads z} 0.020
expect_error sdc_unmatched {cone::read_sdc_loads [case cone_unmatched.sdc] [dict get $netlist ports]} \
    "names no port"
set row_loads [cone::read_sdc_loads [case cone_rows.sdc] [dict get $netlist ports]]
expect sdc_row_load {dict get $row_loads y} 0.015
expect sdc_row_other {dict get $row_loads z} 0.020

# Selection: back from y through the inverter, the latch, the flip-flop's clock and reset, to the pins
set cone [cone::select $netlist $liberty y]
expect cone_instances {dict get $cone instances} [lsort {flag$_DFF_PN0_ hold out tree}]
expect cone_inputs {dict get $cone inputs} [list clk {} {data[1]} [list [list {flag$_DFF_PN0_} D]] rst_n {}]
expect cone_outputs {dict get $cone outputs} y
expect cone_of_z {dict get [cone::select $netlist $liberty z] instances} [lsort {zbuf other tree}]
expect_error cone_no_port {cone::select $netlist $liberty w} "no output port"
expect_error cone_input_port {cone::select $netlist $liberty d} "not an output"

# Loads: the wire, the pins of cells off the cone (the other flip-flop's clock and reset), the port
set loads [cone::net_loads $netlist $liberty $cone $spef $port_loads]
proc load_of {loads net} {
    set load [dict get $loads $net]
    return [format "%.6g %.6g %.6g" [dict get $load wire] [dict get $load pins] [dict get $load port]]
}
expect load_clock {load_of $loads clock} "0.004 0.001693 0"
expect load_reset {load_of $loads rst_n} "0.003 0.003247 0"
expect load_output {load_of $loads y} "0.002 0 0.035"
expect load_data {load_of $loads data\[1\]} "0.0005 0 0"
expect load_nets {lsort [dict keys $loads]} [lsort {clk clock q held y rst_n data[1]}]
expect_error load_no_wire {cone::net_loads $netlist $liberty $cone [dict remove $spef held] $port_loads} \
    "held has no wire"

# The cone written as Verilog reads back alike
cone::write_verilog [file join $work select_cone.v] $netlist $cone small_cone
set again [cone::read_verilog [file join $work select_cone.v]]
expect cone_verilog_ports {dict get $again ports} {clk input {data[1]} input rst_n input y output}
expect cone_verilog_cells {dict size [dict get $again instances]} 4
cone::write_loads [file join $work select_loads.txt] $loads
expect loads_round_trip {format %.6g [dict get [cone::read_loads [file join $work select_loads.txt]] clock]} \
    0.005693

# Deck: kit port order, supplies, loads and bench sources
set sources {clk {0 0 5 0 5.1 1.6} d[0] {0 0 2 0 2.1 1.6}}
set settings [dict create title "small cone" models /nokit/models.spice temp 100.0 vdd 1.6 \
    driver sky130_fd_sc_hd__buf_2 sources $sources probes {clk y} stop 10.0 step 0.02 waves small.txt]
set deck_loads [cone::read_loads [case cone_deck_loads.txt]]
set deck_path [file join $work deck.sp]
set written [cone::write_deck $deck_path [case cone_deck.v] $kit $deck_loads $settings]
set deck [split [cone::slurp $deck_path] \n]
proc deck_line {deck pattern} {
    return [lsearch -all -inline -regexp $deck $pattern]
}
expect deck_title {lindex $deck 0} "* small cone"
expect deck_flop {deck_line $deck {^Xkey_a}} \
    {{Xkey_a_0___DFF_PN0_ clk d_0_ tie 0 0 vpwr vpwr q sky130_fd_sc_hd__dfrtp_1}}
expect deck_gate {deck_line $deck {^Xgate }} {{Xgate q clk 0 0 vpwr vpwr y sky130_fd_sc_hd__nand2_1}}
expect deck_tie {deck_line $deck {^Xtie_cell }} \
    {{Xtie_cell 0 0 vpwr vpwr tie tie_cell_open_LO sky130_fd_sc_hd__conb_1}}
expect deck_loads {lsort [lmap line [deck_line $deck {^Cload}] {lrange $line 1 end}]} \
    [lsort {{clk 0 3f} {d_0_ 0 1f} {q 0 2f} {tie 0 0.5f} {y 0 6f}}]
expect deck_drivers {deck_line $deck {^Xdriver}} \
    {{Xdriver1 source1 0 0 vpwr vpwr clk sky130_fd_sc_hd__buf_2} {Xdriver2 source2 0 0 vpwr vpwr d_0_ sky130_fd_sc_hd__buf_2}}
expect deck_source {deck_line $deck {^Vsource1 }} {{Vsource1 source1 0 PWL(0n 0 5n 0 5.1n 1.6)}}
expect deck_supply {deck_line $deck {^Vsupply }} {{Vsupply vpwr 0 1.6}}
expect deck_subcircuits {lmap line [deck_line $deck {^\.subckt}] {lindex $line 1}} \
    [lsort {sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__conb_1 sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__nand2_1}]
expect deck_models {deck_line $deck {^\.include}} {{.include "/nokit/models.spice"}}
expect deck_threads {deck_line $deck {^set num_threads}} {{set num_threads=1}}
expect deck_probes {deck_line $deck {^wrdata}} {{wrdata small.txt v(clk) v(y)}}
expect deck_transistors {dict get $written transistors} 28
expect_error deck_no_cell {cone::write_deck $deck_path [case cone_nocell.v] $kit $deck_loads $settings} \
    "sky130_fd_sc_hd__nocell_1 (instance gate) has no .subckt"
expect_error deck_bad_pin {cone::write_deck $deck_path [case cone_badpin.v] $kit $deck_loads $settings} \
    "pin Z of instance gate is not a port"
expect_error deck_no_load {cone::write_deck $deck_path [case cone_deck.v] $kit [dict remove $deck_loads q] \
    $settings} "net q has no load"
expect_error deck_no_source {cone::write_deck $deck_path [case cone_deck.v] $kit $deck_loads \
    [dict set settings sources [dict remove $sources d\[0\]]]} "input d\[0\] has no bench source"
expect_error deck_extra_source {cone::write_deck $deck_path [case cone_deck.v] $kit $deck_loads \
    [dict set settings sources [dict merge $sources {q {0 0}}]]} "not an input"

# Stimulus: the flag flip-flop takes each cycle's search flag, changed 1 ns after the edge before
set timing {period 10.0 first 5.0 edge 0.1 data 1.0 release 2.0 stop 30.0}
set plan {{search 1 key 0 mask 0} {search 1 key 0 mask 0} {search 0 key 0 mask 0}}
set stimulus [cone::stimulus $netlist $liberty $cone $plan $timing {{^flag$} search} clk rst_n 1.6]
expect stimulus_data {dict get $stimulus data\[1\]} {0 0 6.0 0.0 6.1 1.6 26.0 1.6 26.1 0.0}
expect stimulus_reset {dict get $stimulus rst_n} {0 0 2.0 0 2.1 1.6}
expect stimulus_clock {lrange [dict get $stimulus clk] 0 9} {0 0 4.95 0 5.05 1.6 9.95 1.6 10.05 0}
expect stimulus_one {dict get [cone::stimulus $netlist $liberty $cone $plan $timing {{^flag$} one} clk rst_n \
    1.6] data\[1\]} {0 1.6}
expect stimulus_key_bit {dict get [cone::stimulus $netlist $liberty $cone \
    {{search 1 key 0x1 mask 0} {search 1 key 0x2 mask 0} {search 0 key 0x3 mask 0}} $timing \
    {{PN([0-9])_$} key} clk rst_n 1.6] data\[1\]} {0 0 6.0 0.0 6.1 1.6 16.0 1.6 16.1 0.0 26.0 0.0 26.1 1.6}
expect_error stimulus_no_bit {cone::stimulus $netlist $liberty $cone $plan $timing {{^fl(a)g$} key} clk rst_n 1.6} \
    "captures no bit"
expect_error stimulus_no_role {cone::stimulus $netlist $liberty $cone $plan $timing {{^key} key} clk rst_n 1.6} \
    "has no bench role"
expect expected_high {dict get [lindex [cone::expected_high {{search 1 key 0x000D mask 0xFFF4}}] 0] high} \
    {{sl_in[0]} {slb_in[1]} {sl_in[3]}}

# Measurement on waveforms of known edges (ns): margins 0.8 and 0.3, pre_n 2.0 and 2.5 after its edge
set lines {sl_in[0] v(sl_in_0_) slb_in[0] v(slb_in_0_)}
set known_plan {{search 1 high {sl_in[0]}} {search 1 high {slb_in[0]}}}
proc measured {file lines plan} {
    set result [cone::measure [cone::read_waves [case $file]] 1.0 v(clk) v(pre_n) $lines $plan]
    return [format "%.3f %s %.3f {%s}" [dict get $result margin] [dict get $result worst] \
        [dict get $result pre_fall] [dict get $result glitches]]
}
expect measure_known {measured cone_waves_known.txt $lines $known_plan} {0.300 {slb_in[0]} 2 2.500 {}}
expect measure_worst_first {measured cone_waves_swapped.txt $lines $known_plan} {0.300 {sl_in[0]} 1 2.500 {}}
expect measure_glitches {measured cone_waves_glitch.txt \
    [dict merge $lines {sl_in[1] v(sl_in_1_) slb_in[1] v(slb_in_1_)}] $known_plan} \
    {0.300 {slb_in[0]} 2 2.500 {{sl_in[1]} {slb_in[1]}}}
expect measure_wrong_window {measured cone_waves_known.txt $lines {{search 1 high {sl_in[0]}} {search 0 high {}}}} \
    {0.800 {sl_in[0]} 1 2.000 {{slb_in[0]}}}
expect_error measure_line_never_falls {measured cone_waves_no_line_fall.txt $lines $known_plan} \
    "slb_in\[0\] did not fall"
expect_error measure_pre_never_falls {measured cone_waves_no_pre_fall.txt $lines $known_plan} \
    "pre_n did not fall"
expect_error measure_line_never_rises {measured cone_waves_known.txt $lines \
    {{search 1 high {sl_in[0] slb_in[0]}} {search 1 high {slb_in[0]}}}} "slb_in\[0\] did not rise"
expect_error measure_too_few_edges {measured cone_waves_known.txt $lines [concat $known_plan $known_plan]} \
    "the clock rises"
expect_error measure_no_vector {measured cone_waves_known.txt {sl_in[1] v(sl_in_1_)} $known_plan} \
    "no vector v(sl_in_1_)"
expect_error waves_garbled {cone::read_waves [case cone_waves_garbled.txt]} "unreadable value"
expect_error waves_short_row {cone::read_waves [case cone_waves_short_row.txt]} "values, not 5"
expect_error waves_missing {cone::read_waves [case cone_waves_absent.txt]} "no file"

# Models: the trimmed copy keeps only the bins of the sizes given, and a kit inverter gives the same delay
# from it as from the whole library, near the Liberty's 70 to 90 ps at the slow corner
set inverter_sizes [cone::device_sizes $kit sky130_fd_sc_hd__inv_1]
expect inverter_sizes {set inverter_sizes} {sky130_fd_pr__nfet_01v8 {{6.5e-7 1.5e-7}} sky130_fd_pr__pfet_01v8_hvt {{1e-6 1.5e-7}}}
cone::write_models $model_library ss $inverter_sizes [file join $work models_ss.spice]
expect trimmed_bins {regexp -all -line {^\.model} [cone::slurp [file join $work models_ss_fet.spice]]} 3
expect_error models_no_bin {cone::trim_fet_models \
    $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_fet.spice \
    {sky130_fd_pr__nfet_01v8 {{1e-9 1e-9}}}} "no bin of sky130_fd_pr__nfet_01v8"
expect_error models_no_section {cone::write_models $model_library nokit $inverter_sizes \
    [file join $work models_nokit.spice]} "no section nokit"
expect_error device_unread {cone::device_sizes [dict create odd [dict create text \
    "X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2"]] odd} "nf in odd is not read"

proc inverter_deck {path models} {
    set lines [list "* kit inverter" $models ".temp 100" ".options klu" \
        [dict get $::kit sky130_fd_sc_hd__inv_1 text] \
        "Vsupply vpwr 0 1.6" "Vin in 0 PWL(0 0 1n 0 1.05n 1.6 3n 1.6 3.05n 0)" \
        "X1 in 0 0 vpwr vpwr out sky130_fd_sc_hd__inv_1" "C1 out 0 5f" ".tran 1p 5n" \
        ".control" "set num_threads=1" "run" \
        "meas tran fall trig v(in) val=0.8 rise=1 targ v(out) val=0.8 fall=1" \
        "meas tran rise trig v(in) val=0.8 fall=1 targ v(out) val=0.8 rise=1" \
        "quit" ".endc" ".end"]
    cone::spill $path [join $lines \n]\n
}
proc inverter_delays {deck} {
    set here [pwd]
    cd [file dirname $deck]
    catch {exec ngspice -b [file tail $deck] 2>@1} output
    cd $here
    if {![regexp {fall\s*=\s*(\S+)} $output -> fall] || ![regexp {rise\s*=\s*(\S+)} $output -> rise]} {
        error "no inverter delay from [file tail $deck]"
    }
    return [list [picoseconds $fall] [picoseconds $rise]]
}
if {[auto_execok ngspice] eq ""} {
    puts "FAIL inverter: ngspice is not on the path"
    incr failed
} else {
    inverter_deck [file join $work inverter_full.sp] ".lib \"$model_library\" ss"
    inverter_deck [file join $work inverter_trimmed.sp] ".include \"[file join $work models_ss.spice]\""
    set full [inverter_delays [file join $work inverter_full.sp]]
    expect inverter_trimmed_alike {inverter_delays [file join $work inverter_trimmed.sp]} $full
    expect inverter_sensible {lmap delay $full {expr {$delay > 30 && $delay < 150}}} {1 1}
    puts "     inverter fall and rise: $full ps"

    # a deck that ngspice refuses fails the run
    cone::spill [file join $work broken.sp] "* broken\nV1 a 0 1\nX1 a b nosuch\n.tran 1p 1n\n.end\n"
    set here [pwd]
    cd $work
    expect_error run_refused {cone::run_decks [list [file join $work broken.sp]]} "broken.sp"
    cd $here
}

puts "cone: $passed passed, $failed failed"
exit [expr {$failed > 0}]
