#!/usr/bin/env tclsh
# Controller bench and reset test in Icarus around the array model at tt, and the upset campaign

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
    run [file join $work $top.compile.log] iverilog -g2012 -I [file join $root tests ctrl] -o $image -s $top \
        $rtl [file join $root model cam_model.sv] [file join $root tests ctrl $top.sv]
    return [run [file join $work $top.log] vvp -n $image +params=$params]
}

# Flip-flops and latches in Yosys's RTLIL after proc, as a sorted list of {variable bits}. Bits are the
# variable's own indices. Any state that can't be named as a variable's bits is an error, so that the
# campaign can never leave one out.
proc ctrl::registers {rtlil {top cam_ctrl}} {
    set wires [dict create]
    set found [dict create]
    set cell ""
    set in_cell 0
    set module ""
    foreach line [split $rtlil \n] {
        set line [string trim $line]
        if {[regexp {^module\s+\\(\S+)$} $line -> module]} {
            continue
        }
        if {$module ne $top} {
            continue
        }
        if {$line eq "end"} {
            if {$in_cell} {
                set in_cell 0
                set cell ""
            } else {
                set module ""
            }
        } elseif {[regexp {^(process|memory)\M} $line -> what]} {
            error "$top holds a $what, whose state the flip list can't name: $line"
        } elseif {[regexp {^wire\s+(.*?)\s*\\(\S+)$} $line -> options name]} {
            set width 1
            set offset 0
            regexp {width (\d+)} $options -> width
            regexp {offset (-?\d+)} $options -> offset
            if {[regexp {\mupto\M} $options]} {
                error "wire $name is declared upward, which the flip list does not handle"
            }
            dict set wires $name [list $width $offset]
        } elseif {[regexp {^cell\s+(\S+)\s+(\S+)$} $line -> type cell_name]} {
            if {[string match {$mem*} $type]} {
                error "cell $cell_name is a memory ($type), whose words can't be flipped as variables"
            }
            if {![string match {$*} $type]} {
                error "cell [string trimleft $cell_name \\] is an instance of [string trimleft $type \\],\
                    whose state can't be listed"
            }
            set in_cell 1
            set cell [expr {[regexp {^\$(dff|dffe|adff|adffe|aldff|aldffe|sdff|sdffe|sdffce|dffsr|dffsre|dlatch|adlatch|dlatchsr|sr|ff)$} $type] ? $cell_name : ""}]
        } elseif {$cell ne "" && [regexp {^connect \\Q (.+)$} $line -> signal]} {
            set signal [string trim [string map {"{" " " "}" " "} $signal]]
            set pattern {^\\(\S+)(?:\s+\[(\d+)(?::(\d+))?\])?\s*}
            while {$signal ne ""} {
                if {![regexp $pattern $signal chunk name high low]} {
                    error "the Q of cell $cell is not a named variable: $signal"
                }
                set signal [string range $signal [string length $chunk] end]
                if {![dict exists $wires $name]} {
                    error "the Q of cell $cell names $name, which has no wire"
                }
                lassign [dict get $wires $name] width offset
                if {$high eq ""} {
                    set low 0
                    set high [expr {$width - 1}]
                } elseif {$low eq ""} {
                    set low $high
                }
                for {set bit $low} {$bit <= $high} {incr bit} {
                    dict lappend found $name [expr {$bit + $offset}]
                }
            }
        }
    }
    if {[dict size $found] == 0} {
        error "$top holds no flip-flop or latch"
    }
    set registers {}
    foreach name [lsort [dict keys $found]] {
        lappend registers [list $name [lsort -integer -unique [dict get $found $name]] \
            [lindex [dict get $wires $name] 0]]
    }
    return $registers
}

# The campaign's include file: the element list and one flip statement for each
proc ctrl::write_targets {registers path} {
    set names {}
    set counts {}
    set picks {}
    set flips {}
    set element 0
    foreach register $registers {
        lassign $register name bits width
        lappend names "            $element: return \"$name\";"
        lappend counts "            $element: return [llength $bits];"
        set low [lindex $bits 0]
        if {[lindex $bits end] - $low + 1 == [llength $bits]} {
            lappend picks "            $element: return $low + k;"
        } else {
            set choices {}
            set k 0
            foreach bit $bits {
                lappend choices "$k: return $bit;"
                incr k
            }
            lappend picks "            $element: case (k) [join $choices { }] default: return -1; endcase"
        }
        set target [expr {$width == 1 ? "dut.$name" : "dut.$name\[index\]"}]
        lappend flips "            $element: begin was = $target; $target = ~$target; now = $target; end"
        incr element
    }

    set text [list \
        "    // Flip-flops and latches of cam_ctrl, as Yosys finds them after proc" \
        "    localparam integer UPSET_ELEMENTS = $element;" \
        "" \
        "    function automatic string element_name(input integer element);" \
        "        case (element)" {*}$names \
        "            default: return \"\";" \
        "        endcase" \
        "    endfunction" \
        "" \
        "    function automatic integer element_bits(input integer element);" \
        "        case (element)" {*}$counts \
        "            default: return 0;" \
        "        endcase" \
        "    endfunction" \
        "" \
        "    function automatic integer element_bit(input integer element, input integer k);" \
        "        case (element)" {*}$picks \
        "            default: return -1;" \
        "        endcase" \
        "    endfunction" \
        "" \
        "    task automatic flip_bit(input integer element, input integer index, output logic was, output logic now);" \
        "        case (element)" {*}$flips \
        "            default: \$fatal(1, \"no element %0d to flip\", element);" \
        "        endcase" \
        "    endtask"]
    set channel [open $path w]
    puts $channel [join $text \n]
    close $channel
}

# The flip list of an RTL file, from Yosys, written as upset_targets.svh into the run folder
proc ctrl::flip_list {work rtl} {
    file mkdir $work
    set rtlil [file join $work cam_ctrl.il]
    file delete $rtlil
    run [file join $work yosys.log] yosys -q -p \
        "read_slang --no-synthesis-define $rtl; hierarchy -top cam_ctrl; proc; flatten; write_rtlil $rtlil"
    set channel [open $rtlil]
    set text [read $channel]
    close $channel
    set registers [registers $text]
    write_targets $registers [file join $work upset_targets.svh]
    return $registers
}

# The upset campaign around the array's logic stand-in, with the flip list in the run folder
proc ctrl::upsets {work rtl args} {
    variable root
    set image [file join $work cam_ctrl_upset_tb.vvp]
    file delete $image
    run [file join $work cam_ctrl_upset_tb.compile.log] iverilog -g2012 -I $work -I [file join $root tests ctrl] \
        -o $image -s cam_ctrl_upset_tb \
        $rtl [file join $root tests ctrl cam_array_logic.sv] [file join $root tests ctrl cam_ctrl_upset_tb.sv]
    return [run [file join $work cam_ctrl_upset_tb.log] vvp -n $image {*}$args]
}

proc ctrl::campaign {work rtl args} {
    flip_list $work $rtl
    return [upsets $work $rtl {*}$args]
}

# The figures of the functional bench, the reset test and the upset campaign. The model's parameter file
# is written first unless one is given.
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
    set upset_output [campaign $work $rtl]

    set report {}
    foreach line [split $output \n] {
        if {[regexp {^(FAIL|missed:|searches that hit)} $line]} {
            lappend report $line
        }
    }
    set table 0
    foreach line [split $upset_output \n] {
        if {[string match "upset coverage*" $line]} {
            set table 1
        }
        if {$table || [regexp {^(FALSE HIT|missed:)} $line]} {
            lappend report $line
        }
        if {[string match "upset searches shown*" $line]} {
            set table 0
        }
    }
    foreach name {failures checks} {
        dict set result $name [figure $output $name]
    }
    dict set result reset_unknowns [figure $reset_output reset_unknowns]
    foreach name {upset_trials upset_false_hits upset_misses} {
        dict set result $name [figure $upset_output $name]
    }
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
    foreach name {failures checks reset_unknowns upset_trials upset_false_hits upset_misses} {
        puts "$name = [dict get $result $name]"
    }
}
