#!/usr/bin/env tclsh
# Controller bench and reset test in Icarus, around the array model with its parameters at tt

namespace eval ctrl {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# One count printed exactly once as "ctrl.NAME = N"
proc ctrl::figure {output name} {
    set found [regexp -all -line -inline "^ctrl\\.$name = (.*)\$" $output]
    if {[llength $found] == 0} {
        error "no ctrl.$name was printed"
    }
    if {[llength $found] > 2} {
        error "ctrl.$name was printed [expr {[llength $found] / 2}] times"
    }
    set value [string trim [lindex $found 1]]
    if {![string is digit -strict $value]} {
        error "ctrl.$name is not a count: '$value'"
    }
    return $value
}

# A tool's output, kept in a log; a tool that exits non-zero is an error
proc ctrl::run {log args} {
    set failed [catch {exec {*}$args 2>@1} output options]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$failed} {
        set tail [join [lrange [split $output \n] end-15 end] \n]
        error "[file tail [lindex $args 0]] failed ([dict get $options -errorcode]), see $log:\n$tail"
    }
    return $output
}

# Compiles and runs one top around the array model
proc ctrl::simulate {work top rtl params} {
    variable root
    set image [file join $work $top.vvp]
    file delete $image
    run [file join $work $top.compile.log] iverilog -g2012 -o $image -s $top \
        $rtl [file join $root model cam_model.sv] [file join $root tests ctrl $top.sv]
    return [run [file join $work $top.log] vvp -n $image +params=$params]
}

# The three figures, from a parameter file that is written first unless one is given
proc ctrl::bench {work rtl params} {
    variable root
    file mkdir $work
    if {$params eq ""} {
        set params [file join $work model_params.txt]
        file delete $params
        run [file join $work model_params.log] [info nameofexecutable] \
            [file join $root scripts model_params.tcl] $params
    }
    if {![file isfile $params]} {
        error "no model parameter file $params"
    }

    set output [simulate $work cam_ctrl_tb $rtl $params]
    set reset_output [simulate $work cam_ctrl_reset_tb $rtl $params]

    set report {}
    foreach line [split $output \n] {
        if {[regexp {^(FAIL|missed:|searches that hit)} $line]} {
            lappend report $line
        }
    }
    foreach name {failures checks} {
        dict set result $name [figure $output $name]
    }
    dict set result reset_unknowns [figure $reset_output reset_unknowns]
    dict set result report $report
    return $result
}

# tclsh scripts/ctrl_bench.tcl [--rtl FILE] [--params FILE] [--work DIR]
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set rtl [file join $ctrl::root rtl cam_ctrl.sv]
    set params ""
    if {[info exists env(SIGNOFF_DIR)]} {
        set work $env(SIGNOFF_DIR)
    } else {
        set work [file join $ctrl::root build ctrl]
    }
    foreach {option value} $argv {
        switch -- $option {
            --rtl    { set rtl [file normalize $value] }
            --params { set params [file normalize $value] }
            --work   { set work [file normalize $value] }
            default {
                puts stderr "usage: tclsh scripts/ctrl_bench.tcl \[--rtl FILE\] \[--params FILE\] \[--work DIR\]"
                exit 2
            }
        }
    }
    if {[llength $argv] % 2} {
        puts stderr "usage: tclsh scripts/ctrl_bench.tcl \[--rtl FILE\] \[--params FILE\] \[--work DIR\]"
        exit 2
    }

    if {[catch {ctrl::bench $work $rtl $params} result]} {
        puts stderr "ctrl_bench: $result"
        exit 1
    }
    foreach line [dict get $result report] {
        puts $line
    }
    # signoff reads each figure as NAME = N and files it under the bench, as ctrl.NAME
    foreach name {failures checks reset_unknowns} {
        puts "$name = [dict get $result $name]"
    }
}
