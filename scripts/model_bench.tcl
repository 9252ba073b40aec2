#!/usr/bin/env tclsh
# Model bench: the model's one-bit miss against the transistors' at one corner

source [file join [file dirname [info script]] model_params.tcl]

# The model's one-bit miss in Icarus, both polarities; returns {stored 1, stored 0} in ps
proc model::model_miss {parameters_path offset_ps folder} {
    variable root
    set image [file join $folder word_miss.vvp]
    set sources [list [file join $root model cam_model.sv] [file join $root model word_miss_tb.sv]]
    if {[catch {exec iverilog -g2012 -s word_miss_tb -o $image {*}$sources 2>@1} output]} {
        error "iverilog: $output"
    }
    set status [catch {exec vvp -n $image +params=$parameters_path +offset_ps=$offset_ps 2>@1} output]
    spill [file join $folder word_miss.log] $output
    if {$status} {
        error "the model's miss failed: [lindex [split [string trim $output] \n] 0]"
    }
    set found [figures $output]
    return [list [figure $found resolve1_ps] [figure $found resolve0_ps]]
}

# The miss bench on the corner's transistors; returns its resolve in ns
proc model::transistor_miss {files folder} {
    set deck [file join $folder model_transistor_miss.sp]
    spill $deck [transistor_deck $files]
    return [figure [figures [ngspice $deck]] resolve_ns]
}

proc model::bench {} {
    set inputs [signoff_inputs]
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set folder [file normalize $::env(SIGNOFF_DIR)]
    set files [files [dict get $inputs header] [dict get $inputs netlist]]

    set parameters [measure $files [dict get $inputs vdd] $folder]
    set path [file join $folder model_params.txt]
    write_parameters $path $parameters [dict get $inputs corner]

    lassign [model_miss $path [dict get $parameters offset_ps] $folder] stored1 stored0
    set modeled [expr {[worst $stored1 $stored0] / 1000.0}]
    set transistor [transistor_miss $files $folder]
    return [list $modeled $transistor [error_pct $modeled $transistor]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::bench} figures]} {
        puts stderr "model bench: $figures"
        exit 1
    }
    lassign $figures modeled transistor error_pct
    puts [format "resolve_ns = %.4f" $modeled]
    puts [format "transistor_resolve_ns = %.4f" $transistor]
    puts [format "resolve_error_pct = %.2f" $error_pct]
}
