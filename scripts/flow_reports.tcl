# Reading the flow's reports into figures; every proc raises an error on a missing or unreadable report

proc flow_read {path} {
    if {![file readable $path]} {
        error "no report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Least slack of the path reports (OpenSTA's report_checks). Each report must hold at least one path, and
# every path that starts must end in its slack, so that a cut report is not read as a shorter one.
proc flow_worst_slack {paths} {
    if {![llength $paths]} {
        error "no timing report given"
    }
    set worst {}
    foreach path $paths {
        set starts 0
        set slacks 0
        foreach line [split [flow_read $path] "\n"] {
            if {[regexp {^Startpoint: } $line]} {
                incr starts
            }
            if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> slack]} continue
            if {![string is double -strict $slack]} {
                error "unreadable slack '$slack' in $path"
            }
            incr slacks
            if {$worst eq {} || $slack < $worst} {
                set worst $slack
            }
        }
        if {!$slacks} {
            error "no path slack in $path"
        }
        if {$starts != $slacks} {
            error "$starts paths but $slacks slacks in $path"
        }
    }
    return $worst
}

# Last value of a metric in an ORFS metrics file; the iterations of a metric have keys of their own
proc flow_metric {path key} {
    set values [regexp -all -inline "\"$key\":\\s*(\[^,\\s\}\]+)" [flow_read $path]]
    if {![llength $values]} {
        error "no $key in $path"
    }
    set value [lindex $values end]
    if {![string is integer -strict $value]} {
        error "unreadable $key '$value' in $path"
    }
    return $value
}

# Routing violations: detailed route DRC errors and nets that break the antenna rule
proc flow_route_violations {path} {
    set drc [flow_metric $path detailedroute__route__drc_errors]
    set antenna [flow_metric $path detailedroute__antenna__violating__nets]
    return [dict create drc $drc antenna $antenna total [expr {$drc + $antenna}]]
}

# Flip-flops of the final netlist, as written by flow_final.tcl: {instance {master M outputs {net ...}}}.
# The database escapes the brackets of bus bits (key_a\[3\]), which are read here without the backslash.
proc flow_read_flops {path} {
    set flops [dict create]
    foreach line [split [flow_read $path] "\n"] {
        if {[string trim $line] eq ""} continue
        set line [string map {"\\\[" "\[" "\\\]" "\]"} $line]
        set words [split [string trim $line] " "]
        if {[llength $words] < 3} {
            error "flip-flop line without an output net in $path: $line"
        }
        set outputs {}
        foreach pin [lrange $words 2 end] {
            if {![regexp {^\w+=(\S+)$} $pin -> net]} {
                error "unreadable output '$pin' in $path"
            }
            lappend outputs $net
        }
        dict set flops [lindex $words 0] [dict create master [lindex $words 1] outputs $outputs]
    }
    if {![dict size $flops]} {
        error "no flip-flop in $path"
    }
    return $flops
}

# Flip-flops that hold one register bit: named after it by synthesis, or driving a net of its name
proc flow_bit_flops {flops bit} {
    set found {}
    dict for {instance flop} $flops {
        if {$instance eq $bit || [string first "$bit\$" $instance] == 0 || $bit in [dict get $flop outputs]} {
            lappend found $instance
        }
    }
    return $found
}

# Checks every copy of every held register, given as {name width copies ...} for registers name_a, name_b
# and, for a triple, name_c. Returns the problems found, one a line; an empty list means every copy stands
# on its own flip-flop with its own output net.
proc flow_check_copies {flops registers} {
    set problems {}
    foreach {name width copies} $registers {
        set suffixes [lrange {a b c} 0 [expr {$copies - 1}]]
        for {set bit 0} {$bit < $width} {incr bit} {
            set index [expr {$width > 1 ? "\[$bit\]" : ""}]
            set missing {}
            set instances [dict create]
            set nets [dict create]
            foreach suffix $suffixes {
                set found [flow_bit_flops $flops ${name}_$suffix$index]
                if {![llength $found]} {
                    lappend missing ${name}_$suffix$index
                    continue
                }
                dict set instances $suffix $found
                set outputs {}
                foreach instance $found { lappend outputs {*}[dict get $flops $instance outputs] }
                dict set nets $suffix [lsort -unique $outputs]
            }
            if {[llength $missing]} {
                lappend problems "[join $missing { and }] [expr {[llength $missing] > 1 ? {have} : {has}}] no flip-flop"
                continue
            }
            foreach first $suffixes {
                foreach second [lrange $suffixes [expr {[lsearch $suffixes $first] + 1}] end] {
                    foreach instance [dict get $instances $first] {
                        if {$instance in [dict get $instances $second]} {
                            lappend problems "${name}_$first$index and ${name}_$second$index share flip-flop $instance"
                        }
                    }
                    foreach net [dict get $nets $first] {
                        if {$net in [dict get $nets $second]} {
                            lappend problems "${name}_$first$index and ${name}_$second$index share output net $net"
                        }
                    }
                }
            }
        }
    }
    return $problems
}

# Data required time of the first path in a path report, in ns
proc flow_required_time {path} {
    set text [flow_read $path]
    if {![regexp -line {^Startpoint: } $text]} {
        error "no path in $path"
    }
    if {![regexp -line {^\s*(\S+)\s+data required time\s*$} $text -> required]} {
        error "no required time in $path"
    }
    if {![string is double -strict $required]} {
        error "unreadable required time '$required' in $path"
    }
    return $required
}
