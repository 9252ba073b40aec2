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

# Checks both flip-flops of every pair, given as {name width ...} for registers name_a and name_b.
# Returns the problems found, one a line; an empty list means every pair is whole.
proc flow_check_pairs {flops pairs} {
    set problems {}
    foreach {name width} $pairs {
        for {set bit 0} {$bit < $width} {incr bit} {
            set index [expr {$width > 1 ? "\[$bit\]" : ""}]
            set a [flow_bit_flops $flops ${name}_a$index]
            set b [flow_bit_flops $flops ${name}_b$index]
            if {![llength $a] || ![llength $b]} {
                lappend problems "${name}_a$index or ${name}_b$index has no flip-flop"
                continue
            }
            set nets_a {}
            set nets_b {}
            foreach instance $a { lappend nets_a {*}[dict get $flops $instance outputs] }
            foreach instance $b { lappend nets_b {*}[dict get $flops $instance outputs] }
            foreach instance $a {
                if {$instance in $b} {
                    lappend problems "${name}_a$index and ${name}_b$index share flip-flop $instance"
                }
            }
            foreach net [lsort -unique $nets_a] {
                if {$net in $nets_b} {
                    lappend problems "${name}_a$index and ${name}_b$index share output net $net"
                }
            }
        }
    }
    return $problems
}
