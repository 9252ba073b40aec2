# Transistor-level simulation of the routed controller's return cone: netlist reading, cone selection,
# routed loads, the ngspice deck and the measurement of its waveforms

namespace eval cone {}
source [file join [file dirname [info script]] limits.tcl]

proc cone::slurp {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc cone::spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Liberty

# Cells of a Liberty file, each with its kind (logic, flop, latch or state) and its signal pins' direction,
# capacitance (pF) and clock flag. A flop also keeps the expressions of its ff group, which say which of its
# inputs are clock and asynchronous pins and which are data.
proc cone::read_liberty {path} {
    set cells [dict create]
    set depth 0
    set cell {}
    set cell_depth 0
    set pin {}
    set group {}
    foreach line [split [slurp $path] \n] {
        set opens [expr {[string first "\{" $line] >= 0}]
        set closes [expr {[string first "\}" $line] >= 0}]
        if {!$opens && !$closes && ($cell eq {} || [string first ":" $line] < 0)} {
            continue
        }
        if {$cell ne {}} {
            if {$depth == $cell_depth + 1 && $opens} {
                if {[regexp {^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> pin]} {
                    dict set cells $cell pins $pin {}
                } elseif {[regexp {^\s*(ff|latch|statetable)\s*\(} $line -> group]} {
                    dict set cells $cell kind [dict get {ff flop latch latch statetable state} $group]
                }
            } elseif {$depth == $cell_depth + 2} {
                if {$pin ne {} && [regexp {^\s*(direction|capacitance|clock)\s*:\s*"?([^";]*?)"?\s*;} $line -> key value]} {
                    dict set cells $cell pins $pin $key $value
                } elseif {$group in {ff latch}
                        && [regexp {^\s*(next_state|clocked_on|clear|preset|data_in|enable)\s*:\s*"([^"]*)"} $line -> key value]} {
                    dict set cells $cell $group $key $value
                }
            }
        } elseif {[regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{} $line -> name]} {
            set cell $name
            set cell_depth $depth
            dict set cells $cell [dict create kind logic pins {}]
        }
        if {$opens || $closes} {
            incr depth [expr {[regexp -all "\{" $line] - [regexp -all "\}" $line]}]
        }
        if {$cell ne {}} {
            if {$depth <= $cell_depth + 1} {
                set pin {}
                set group {}
            }
            if {$depth <= $cell_depth} {
                set cell {}
            }
        }
    }
    if {![dict size $cells]} {
        error "no cell in Liberty file $path"
    }
    return $cells
}

# Inputs of a cell that the cone follows back. A flop's are its clock and asynchronous set and clear pins,
# so the cone stops at its data side; every input of a latch or a gate is followed.
proc cone::followed_inputs {liberty cell} {
    set entry [dict get $liberty $cell]
    set inputs {}
    dict for {pin attributes} [dict get $entry pins] {
        if {[dict exists $attributes direction] && [dict get $attributes direction] eq "input"} {
            lappend inputs $pin
        }
    }
    switch [dict get $entry kind] {
        logic - latch {
            return $inputs
        }
        flop {
            set control {}
            foreach key {clocked_on clear preset} {
                if {[dict exists $entry ff $key]} {
                    append control " " [dict get $entry ff $key]
                }
            }
            set followed {}
            foreach pin $inputs {
                if {[regexp "(^|\[^A-Za-z0-9_\])[string map {\[ \\\[ \] \\\]} $pin](\$|\[^A-Za-z0-9_\])" $control]} {
                    lappend followed $pin
                }
            }
            if {![llength $followed]} {
                error "flip-flop cell $cell has no clock pin in its Liberty"
            }
            return $followed
        }
        default {
            error "cell $cell is neither logic, flip-flop nor latch in its Liberty"
        }
    }
}

# Structural Verilog

# Net names are kept without the escape of an escaped identifier, so \key_a[3] and the bus bit key_a[3] read
# alike, as they do in SPEF and in OpenROAD's reports.
proc cone::read_verilog {path} {
    set text [slurp $path]
    regsub -all {//[^\n]*} $text {} text
    regsub -all {/\*([^*]|\*+[^*/])*\*+/} $text {} text
    set tokens [regexp -all -inline \
        {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|[0-9]+|[][(){}:;,.=#]|\S} $text]
    set count [llength $tokens]
    set at 0
    set module {}
    set header {}
    set directions [dict create]
    set ports {}
    set instances [dict create]
    set aliases [dict create]

    while {$at < $count} {
        set word [lindex $tokens $at]
        switch -- $word {
            module {
                if {$module ne {}} {
                    error "more than one module in $path"
                }
                set module [string trimleft [lindex $tokens [incr at]] \\]
                incr at
                if {[lindex $tokens $at] eq "("} {
                    incr at
                    while {[lindex $tokens $at] ne ")"} {
                        set token [lindex $tokens $at]
                        if {$token in {input output inout wire}} {
                            error "ANSI port declarations are not read, in $path"
                        }
                        if {$token ne ","} {
                            lappend header [string trimleft $token \\]
                        }
                        if {[incr at] >= $count} {
                            error "unfinished port list in $path"
                        }
                    }
                    incr at
                }
                expect_token $tokens $at ";" $path
                incr at
            }
            input - output - inout - wire {
                incr at
                set range {}
                if {[lindex $tokens $at] eq "\["} {
                    lassign [lrange $tokens $at [expr {$at + 4}]] open msb colon lsb close
                    if {$colon ne ":" || $close ne "\]" || ![string is integer -strict $msb]
                            || ![string is integer -strict $lsb]} {
                        error "unreadable range in a $word declaration in $path"
                    }
                    set range [list $msb $lsb]
                    incr at 5
                }
                while {[lindex $tokens $at] ne ";"} {
                    set name [string trimleft [lindex $tokens $at] \\]
                    if {$name ne "," && $word ne "wire"} {
                        dict set directions $name [list $word $range]
                    }
                    if {[incr at] >= $count} {
                        error "unfinished $word declaration in $path"
                    }
                }
                incr at
            }
            assign {
                lassign [cone::net_reference $tokens [incr at] $path] left at
                expect_token $tokens $at "=" $path
                lassign [cone::net_reference $tokens [incr at] $path] right at
                expect_token $tokens $at ";" $path
                incr at
                if {$left eq {} || $right eq {}} {
                    error "unreadable assign in $path"
                }
                dict set aliases $left $right
            }
            endmodule {
                incr at
            }
            default {
                if {$module eq {}} {
                    error "'$word' before any module in $path"
                }
                if {![regexp {^\\?[A-Za-z_]} $word]} {
                    error "unexpected '$word' in $path"
                }
                set cell [string trimleft $word \\]
                set instance [string trimleft [lindex $tokens [incr at]] \\]
                if {$instance eq "#"} {
                    error "parameters on cell $cell are not read, in $path"
                }
                expect_token $tokens [incr at] "(" $path
                incr at
                set pins {}
                while {[lindex $tokens $at] ne ")"} {
                    if {[lindex $tokens $at] eq ","} {
                        incr at
                        continue
                    }
                    if {[lindex $tokens $at] ne "."} {
                        error "instance $instance of $cell is not connected by name, in $path"
                    }
                    set pin [string trimleft [lindex $tokens [incr at]] \\]
                    expect_token $tokens [incr at] "(" $path
                    lassign [cone::net_reference $tokens [incr at] $path] net at
                    expect_token $tokens $at ")" $path
                    incr at
                    if {$net ne {}} {
                        dict set pins $pin $net
                    }
                    if {$at >= $count} {
                        error "unfinished instance $instance in $path"
                    }
                }
                expect_token $tokens [incr at] ";" $path
                incr at
                if {[dict exists $instances $instance]} {
                    error "instance $instance appears twice in $path"
                }
                dict set instances $instance [dict create cell $cell pins $pins]
            }
        }
    }
    if {$module eq {}} {
        error "no module in $path"
    }

    # ports bit by bit, in the header's order
    foreach name $header {
        if {![dict exists $directions $name]} {
            error "port $name has no direction in $path"
        }
        lassign [dict get $directions $name] direction range
        if {$range eq {}} {
            lappend ports $name $direction
            continue
        }
        lassign $range msb lsb
        set step [expr {$msb >= $lsb ? -1 : 1}]
        for {set bit $msb} {$bit != $lsb + $step} {incr bit $step} {
            lappend ports "$name\[$bit\]" $direction
        }
    }

    # Assigned nets become one, named after a port where there is one
    if {[dict size $aliases]} {
        set instances [cone::merge_aliases $instances $aliases $ports]
    }
    return [dict create module $module ports $ports instances $instances]
}

# One net reference at a token: a name, a bit of one, a constant, or nothing (an open pin)
proc cone::net_reference {tokens at path} {
    set token [lindex $tokens $at]
    if {$token in {")" "," ";" "="}} {
        return [list {} $at]
    }
    if {$token eq "\{"} {
        error "concatenations are not read, in $path"
    }
    if {[regexp {^[0-9]+'[sS]?[bB]([01])$} $token -> value]} {
        return [list "1'b$value" [incr at]]
    }
    if {![regexp {^\\?[A-Za-z_]} $token]} {
        error "unreadable net '$token' in $path"
    }
    set name [string trimleft $token \\]
    incr at
    if {[lindex $tokens $at] eq "\["} {
        set bit [lindex $tokens [incr at]]
        if {![string is integer -strict $bit] || [lindex $tokens [incr at]] ne "\]"} {
            error "unreadable bit select of $name in $path"
        }
        append name "\[$bit\]"
        incr at
    }
    return [list $name $at]
}

proc cone::expect_token {tokens at want path} {
    if {[lindex $tokens $at] ne $want} {
        error "expected '$want' but found '[lindex $tokens $at]' in $path"
    }
}

proc cone::find {representative net} {
    while {[dict exists $representative $net]} {
        set net [dict get $representative $net]
    }
    return $net
}

proc cone::merge_aliases {instances aliases ports} {
    set representative [dict create]
    dict for {left right} $aliases {
        set a [find $representative $left]
        set b [find $representative $right]
        if {$a eq $b} continue
        if {[dict exists $ports $a] || [string match "1'b?" $a]} {
            dict set representative $b $a
        } else {
            dict set representative $a $b
        }
    }
    dict for {instance entry} $instances {
        set pins {}
        dict for {pin net} [dict get $entry pins] {
            dict set pins $pin [find $representative $net]
        }
        dict set instances $instance pins $pins
    }
    return $instances
}

# SPEF and SDC

# Wire capacitance of every net (pF), the total of its D_NET line
proc cone::read_spef {path} {
    set scale {}
    set names [dict create]
    set wires [dict create]
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\*C_UNIT\s+(\S+)\s+(\S+)} $line -> number unit]} {
            set unit_scale [dict create PF 1.0 FF 1e-3 NF 1e3]
            if {![string is double -strict $number] || ![dict exists $unit_scale [string toupper $unit]]} {
                error "unreadable capacitance unit '$number $unit' in $path"
            }
            set scale [expr {$number * [dict get $unit_scale [string toupper $unit]]}]
        } elseif {[regexp {^(\*[0-9]+)\s+(\S+)\s*$} $line -> key name]} {
            dict set names $key [string map {\\ {}} $name]
        } elseif {[regexp {^\*D_NET\s+(\S+)\s+(\S+)} $line -> key total]} {
            if {$scale eq {}} {
                error "D_NET before *C_UNIT in $path"
            }
            if {![string is double -strict $total]} {
                error "unreadable capacitance '$total' of net $key in $path"
            }
            set net [expr {[dict exists $names $key] ? [dict get $names $key] : [string map {\\ {}} $key]}]
            dict set wires $net [expr {$total * $scale}]
        }
    }
    if {![dict size $wires]} {
        error "no D_NET in $path"
    }
    return $wires
}

# the path commands that the constraints use, and no others
proc cone::sdc_file {command args} {
    if {$command ni {join dirname normalize}} {
        error "file $command is not allowed in the constraints"
    }
    return [file $command {*}$args]
}

# Pin loads (pF) that the constraints put on ports, by evaluating the SDC with every command but set_load
# and get_ports made empty
proc cone::read_sdc_loads {path ports} {
    set text [slurp $path]
    set sdc [interp create -safe]
    $sdc eval {
        set ::cone_loads {}
        proc unknown {args} { return {} }
        proc source {args} { return {} }
        proc get_ports {args} {
            set patterns {}
            foreach word $args {
                if {[string index $word 0] ne "-"} {
                    lappend patterns {*}$word
                }
            }
            return $patterns
        }
        proc set_load {args} {
            lappend ::cone_loads [lindex $args end-1] [lindex $args end]
        }
    }
    # The constraints find the project's files from their own path, and take limits from its rows
    $sdc eval [list set ::env(CAM_CTRL_SDC) [file normalize $path]]
    $sdc alias file cone::sdc_file
    $sdc alias row_limit row_limit
    if {[catch {$sdc eval $text} message]} {
        interp delete $sdc
        error "the constraints in $path can't be read: $message"
    }
    set settings [$sdc eval {set ::cone_loads}]
    interp delete $sdc
    set loads [dict create]
    foreach {value patterns} $settings {
        if {![string is double -strict $value]} {
            error "unreadable set_load value '$value' in $path"
        }
        foreach pattern $patterns {
            set glob [string map {\[ \\\[ \] \\\]} $pattern]
            set glob [string map {\\\[*\\\] {\[*\]}} $glob]
            set matched 0
            foreach {port direction} $ports {
                if {[string match $glob $port]} {
                    dict set loads $port $value
                    set matched 1
                }
            }
            if {!$matched} {
                error "set_load names no port by '$pattern' in $path"
            }
        }
    }
    return $loads
}

# Cone selection

# Instances that set the given output ports, followed back through every gate and latch and through the
# clock and asynchronous pins of flip-flops. The result holds the instances, every net on their pins, the
# inputs (nets no cone instance drives, which a bench source must drive), the outputs, and for every input
# the flip-flop data pins it feeds.
proc cone::select {netlist liberty outputs} {
    set instances [dict get $netlist instances]
    set ports [dict get $netlist ports]

    # drivers and loads of every net
    set drivers [dict create]
    set loads [dict create]
    dict for {instance entry} $instances {
        set cell [dict get $entry cell]
        set pins [dict get $entry pins]
        if {![dict size $pins]} continue
        if {![dict exists $liberty $cell]} {
            error "instance $instance is a $cell, which the Liberty lacks"
        }
        dict for {pin net} $pins {
            if {![dict exists $liberty $cell pins $pin direction]} {
                error "pin $pin of instance $instance is not a pin of $cell in the Liberty"
            }
            switch [dict get $liberty $cell pins $pin direction] {
                output { dict lappend drivers $net [list $instance $pin] }
                input { dict lappend loads $net [list $instance $pin] }
                default { error "pin $pin of $cell is neither input nor output" }
            }
        }
    }

    set starts {}
    foreach pattern $outputs {
        set glob [string map {\[ \\\[ \] \\\]} $pattern]
        set glob [string map {\\\[*\\\] {\[*\]}} $glob]
        set matched 0
        foreach {port direction} $ports {
            if {[string match $glob $port]} {
                if {$direction ne "output"} {
                    error "port $port is not an output"
                }
                lappend starts $port
                set matched 1
            }
        }
        if {!$matched} {
            error "no output port matches $pattern"
        }
    }

    # back through the netlist
    set queue $starts
    set seen [dict create]
    set chosen [dict create]
    set followed [dict create]
    while {[llength $queue]} {
        set queue [lassign $queue net]
        if {[dict exists $seen $net]} continue
        dict set seen $net 1
        if {![dict exists $drivers $net]} continue
        set driving [dict get $drivers $net]
        if {[llength $driving] > 1} {
            error "net $net has [llength $driving] drivers"
        }
        set instance [lindex $driving 0 0]
        if {[dict exists $chosen $instance]} continue
        dict set chosen $instance 1
        set cell [dict get $instances $instance cell]
        if {![dict exists $followed $cell]} {
            dict set followed $cell [followed_inputs $liberty $cell]
        }
        foreach pin [dict get $followed $cell] {
            if {[dict exists $instances $instance pins $pin]} {
                lappend queue [dict get $instances $instance pins $pin]
            }
        }
    }

    # every input of a cone cell must be connected
    set nets [dict create]
    dict for {instance flag} $chosen {
        set cell [dict get $instances $instance cell]
        dict for {pin attributes} [dict get $liberty $cell pins] {
            if {[dict exists $attributes direction] && [dict get $attributes direction] eq "input"
                    && ![dict exists $instances $instance pins $pin]} {
                error "input $pin of instance $instance ($cell) is not connected"
            }
        }
        dict for {pin net} [dict get $instances $instance pins] {
            dict set nets $net 1
        }
    }

    # inputs, and the flip-flop data pins each feeds
    set inputs [dict create]
    foreach net [lsort [dict keys $nets]] {
        if {[string match "1'b?" $net]} continue
        set driven 0
        if {[dict exists $drivers $net]} {
            set driven [dict exists $chosen [lindex [dict get $drivers $net] 0 0]]
        }
        if {$driven} continue
        set feeds {}
        foreach load [dict get $loads $net] {
            lassign $load instance pin
            if {![dict exists $chosen $instance]} continue
            set cell [dict get $instances $instance cell]
            if {$pin ni [dict get $followed $cell]} {
                lappend feeds [list $instance $pin]
            }
        }
        dict set inputs $net $feeds
    }

    set cone_instances [lsort [dict keys $chosen]]
    return [dict create instances $cone_instances nets [lsort [dict keys $nets]] inputs $inputs \
        outputs $starts drivers $drivers loads $loads]
}

# Names a flip-flop goes by: synthesis's register name (the instance name before its '$'), the instance
# name, and the nets on its outputs
proc cone::register_names {netlist liberty instance} {
    set names [list [lindex [split $instance \$] 0] $instance]
    set entry [dict get $netlist instances $instance]
    dict for {pin net} [dict get $entry pins] {
        if {[dict get $liberty [dict get $entry cell] pins $pin direction] eq "output"} {
            lappend names $net
        }
    }
    return [lsort -unique $names]
}

# Load of every cone net (pF): its wire, the inputs of cells outside the cone, and a port's own load
proc cone::net_loads {netlist liberty cone wires port_loads} {
    set chosen [dict create]
    foreach instance [dict get $cone instances] {
        dict set chosen $instance 1
    }
    set result [dict create]
    foreach net [dict get $cone nets] {
        if {[string match "1'b?" $net]} continue
        if {![dict exists $wires $net]} {
            error "net $net has no wire capacitance in the SPEF"
        }
        set pins 0.0
        if {[dict exists $cone loads $net]} {
            foreach load [dict get $cone loads $net] {
                lassign $load instance pin
                if {[dict exists $chosen $instance]} continue
                set cell [dict get $netlist instances $instance cell]
                if {![dict exists $liberty $cell pins $pin capacitance]} {
                    error "pin $pin of $cell has no capacitance in the Liberty"
                }
                set pins [expr {$pins + [dict get $liberty $cell pins $pin capacitance]}]
            }
        }
        set port [expr {[dict exists $port_loads $net] ? [dict get $port_loads $net] : 0.0}]
        dict set result $net [dict create wire [dict get $wires $net] pins $pins port $port]
    }
    return $result
}

# The cone as structural Verilog; every name is written escaped, so that bus bits stay single nets
proc cone::write_verilog {path netlist cone name} {
    set escape {apply {{net} {
        if {[string match "1'b?" $net]} { return $net }
        return "\\$net "
    }}}
    set inputs [dict keys [dict get $cone inputs]]
    set outputs [dict get $cone outputs]
    set lines [list "module $name ("]
    set names {}
    foreach net [concat $inputs $outputs] {
        lappend names "    [{*}$escape $net]"
    }
    lappend lines [join $names ",\n"] ");"
    foreach net $inputs {
        lappend lines "  input [{*}$escape $net];"
    }
    foreach net $outputs {
        lappend lines "  output [{*}$escape $net];"
    }
    foreach instance [dict get $cone instances] {
        set entry [dict get $netlist instances $instance]
        set pins {}
        dict for {pin net} [dict get $entry pins] {
            lappend pins ".$pin\([{*}$escape $net])"
        }
        lappend lines "  [dict get $entry cell] [{*}$escape $instance] ([join $pins {, }]);"
    }
    lappend lines "endmodule" ""
    spill $path [join $lines \n]
}

proc cone::write_loads {path loads} {
    set lines [list "# net wire_pf pins_pf port_pf"]
    dict for {net load} $loads {
        lappend lines [format "%s %.6g %.6g %.6g" $net [dict get $load wire] [dict get $load pins] \
            [dict get $load port]]
    }
    spill $path [join $lines \n]\n
}

# Total load of every net (pF) from a loads file
proc cone::read_loads {path} {
    set loads [dict create]
    foreach line [split [slurp $path] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 4} {
            error "unreadable load line in $path: $line"
        }
        set total 0.0
        foreach value [lrange $line 1 end] {
            if {![string is double -strict $value] || $value < 0} {
                error "unreadable load line in $path: $line"
            }
            set total [expr {$total + $value}]
        }
        dict set loads [lindex $line 0] $total
    }
    if {![dict size $loads]} {
        error "no load in $path"
    }
    return $loads
}

# The ngspice deck

# Subcircuits of the kit's standard-cell SPICE, each with its ports in the kit's order and its text
proc cone::read_kit {path} {
    set cells [dict create]
    set name {}
    set ports {}
    set body {}
    foreach line [split [slurp $path] \n] {
        if {$name eq {}} {
            if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
                set ports $rest
                set body [list $line]
            }
            continue
        }
        if {[string index $line 0] eq "+" && [llength $body] == 1} {
            append ports " " [string range $line 1 end]
        }
        lappend body $line
        if {[regexp -nocase {^\.ends} $line]} {
            set parameters [lsearch -all -inline -glob $ports *=*]
            set ports [lsearch -all -inline -not -glob $ports *=*]
            dict set cells $name [dict create ports $ports text [join $body \n] \
                devices [llength [lsearch -all -regexp $body {^[XxMm]\S*\s.*sky130_fd_pr__[np]fet}]]]
            set name {}
        }
    }
    if {![dict size $cells]} {
        error "no .subckt in $path"
    }
    return $cells
}

# A SPICE node for every net: letters, digits and underscores, distinct, readable
proc cone::node_names {nets} {
    set nodes [dict create]
    set taken [dict create 0 1 vpwr 1]
    foreach net $nets {
        if {$net eq "1'b0"} {
            dict set nodes $net 0
            continue
        }
        if {$net eq "1'b1"} {
            dict set nodes $net vpwr
            continue
        }
        regsub -all {[^A-Za-z0-9_]} $net _ node
        if {![regexp {^[A-Za-z]} $node]} {
            set node n$node
        }
        set base $node
        set count 1
        while {[dict exists $taken [string tolower $node]]} {
            set node ${base}_[incr count]
        }
        dict set taken [string tolower $node] 1
        dict set nodes $net $node
    }
    return $nodes
}

# One kit cell instance, its ports in the kit's order: VPWR and VPB on the supply, VGND and VNB on ground.
# A port left open gets a node of its own.
proc cone::instance_line {kit name cell pins nodes} {
    if {![dict exists $kit $cell]} {
        error "cell $cell (instance $name) has no .subckt in the kit's SPICE"
    }
    set ports [dict get $kit $cell ports]
    foreach pin [dict keys $pins] {
        if {$pin ni $ports} {
            error "pin $pin of instance $name is not a port of $cell in the kit's SPICE"
        }
    }
    set line "X$name"
    foreach port $ports {
        switch -- $port {
            VPWR - VPB { append line " vpwr" }
            VGND - VNB { append line " 0" }
            default {
                if {[dict exists $pins $port]} {
                    append line " [dict get $nodes [dict get $pins $port]]"
                } else {
                    append line " ${name}_open_$port"
                }
            }
        }
    }
    return "$line $cell"
}

# Writes the deck. The settings are a dict: title, models (the model file to include), temp, vdd, driver (the kit cell that drives every bench source onto its net), sources (a PWL point list
# of every cone input, in ns and V), probes (nets saved), stop (ns), step (the largest time step, ns) and
# waves (the wrdata file). Returns the nodes, the probes' vector names and the transistor counts.
proc cone::write_deck {path cone_verilog kit loads settings} {
    set netlist [read_verilog $cone_verilog]
    set instances [dict get $netlist instances]
    set ports [dict get $netlist ports]
    set sources [dict get $settings sources]
    set driver [dict get $settings driver]
    set vdd [dict get $settings vdd]

    # every net once, ports first
    set nets {}
    foreach {port direction} $ports {
        lappend nets $port
    }
    dict for {instance entry} $instances {
        dict for {pin net} [dict get $entry pins] {
            lappend nets $net
        }
    }
    set nets [lsort -unique $nets]
    set nodes [node_names $nets]

    foreach {port direction} $ports {
        if {$direction eq "input" && ![dict exists $sources $port]} {
            error "input $port has no bench source"
        }
    }
    dict for {net points} $sources {
        if {![dict exists $ports $net] || [dict get $ports $net] ne "input"} {
            error "bench source on $net, which is not an input of the cone"
        }
    }

    set lines [list "* [dict get $settings title]" ""]
    lappend lines ".include \"[dict get $settings models]\""
    lappend lines ".temp [dict get $settings temp]" ".options klu noinit" ""
    lappend lines "Vsupply vpwr 0 $vdd" ""

    # kit cells
    set used [lsort -unique [concat $driver [lmap entry [dict values $instances] {dict get $entry cell}]]]
    foreach cell $used {
        if {![dict exists $kit $cell]} {
            set user [lindex [dict keys [dict filter $instances script {name entry} {
                expr {[dict get $entry cell] eq $cell}}]] 0]
            error "cell $cell (instance $user) has no .subckt in the kit's SPICE"
        }
        lappend lines [dict get $kit $cell text] ""
    }

    # cone
    set transistors 0
    lappend lines "* cone"
    foreach instance [lsort [dict keys $instances]] {
        set entry [dict get $instances $instance]
        regsub -all {[^A-Za-z0-9_]} $instance _ name
        lappend lines [instance_line $kit $name [dict get $entry cell] [dict get $entry pins] $nodes]
        incr transistors [dict get $kit [dict get $entry cell] devices]
    }
    set name_count [llength [lsort -unique [lmap instance [dict keys $instances] {
        regsub -all {[^A-Za-z0-9_]} $instance _ name; string tolower $name}]]]
    if {$name_count != [dict size $instances]} {
        error "two instances of $cone_verilog give one SPICE name"
    }

    # routed loads
    lappend lines "" "* routed loads"
    set count 0
    foreach net $nets {
        if {[string match "1'b?" $net]} continue
        if {![dict exists $loads $net]} {
            error "net $net has no load"
        }
        set femtofarads [expr {[dict get $loads $net] * 1e3}]
        if {$femtofarads > 0} {
            lappend lines [format "Cload%d %s 0 %.4gf" [incr count] [dict get $nodes $net] $femtofarads]
        }
    }

    # bench sources, each through a kit buffer
    lappend lines "" "* bench sources"
    set drivers 0
    set count 0
    foreach {port direction} $ports {
        if {$direction ne "input"} continue
        incr count
        set points {}
        foreach {time volts} [dict get $sources $port] {
            lappend points "${time}n" $volts
        }
        lappend lines "Vsource$count source$count 0 PWL([join $points { }])"
        lappend lines [instance_line $kit driver$count $driver \
            [dict create [lindex [dict get $kit $driver ports] 0] source$count \
                [lindex [dict get $kit $driver ports] end] $port] \
            [dict merge $nodes [dict create source$count source$count]]]
        incr drivers [dict get $kit $driver devices]
    }

    set vectors {}
    foreach net [dict get $settings probes] {
        if {![dict exists $nodes $net]} {
            error "probe $net is not a net of the cone"
        }
        lappend vectors "v([dict get $nodes $net])"
    }
    lappend lines "" ".tran 1p [dict get $settings stop]n 0 [dict get $settings step]n" ""
    lappend lines ".control" "set num_threads=1" "run" "set wr_singlescale" "set wr_vecnames" \
        "wrdata [dict get $settings waves] [join $vectors { }]" "quit" ".endc" ".end" ""
    spill $path [join $lines \n]
    return [dict create nodes $nodes vectors $vectors transistors $transistors driver_transistors $drivers]
}

# Stimulus

# Rising clock edges come at first + k period; edge 0 releases reset and edge k (k from 1) takes cycle k of the
# plan. A cycle is a dict of the register values it loads (search, key, mask). Each data input of the cone is
# driven with the value that its flip-flops take at the edge, changed a data delay after the edge before.
# Roles name registers by pattern: {pattern role ...}, where a role is search, key, mask or one, and a key or
# mask pattern captures the bit. A register of role one sees 1 from the start (the reset synchronizer's last
# stage, whose own reset holds it until edge 0).
proc cone::stimulus {netlist liberty cone plan timing roles clock reset vdd} {
    set period [dict get $timing period]
    set first [dict get $timing first]
    set edge [dict get $timing edge]
    set data [dict get $timing data]
    set stop [dict get $timing stop]
    set ports [dict get $netlist ports]
    set sources [dict create]

    dict for {net feeds} [dict get $cone inputs] {
        if {$net eq $clock} {
            set points [list 0 0]
            for {set rise $first} {$rise < $stop} {set rise [expr {$rise + $period}]} {
                set fall [expr {$rise + $period / 2.0}]
                lappend points [expr {$rise - $edge / 2.0}] 0 [expr {$rise + $edge / 2.0}] $vdd
                if {$fall < $stop} {
                    lappend points [expr {$fall - $edge / 2.0}] $vdd [expr {$fall + $edge / 2.0}] 0
                }
            }
            dict set sources $net $points
            continue
        }
        if {$net eq $reset} {
            set release [dict get $timing release]
            dict set sources $net [list 0 0 $release 0 [expr {$release + $edge}] $vdd]
            continue
        }
        if {[dict exists $ports $net] || ![llength $feeds]} {
            error "cone input $net is neither the clock, the reset nor a flip-flop's data"
        }

        # the one role of every flip-flop fed
        set found {}
        foreach feed $feeds {
            lassign $feed instance pin
            set role {}
            foreach name [register_names $netlist $liberty $instance] {
                foreach {pattern kind} $roles {
                    if {[regexp $pattern $name -> bit]} {
                        set role [list $kind [expr {$kind in {key mask} ? $bit : {}}]]
                        break
                    }
                }
                if {$role ne {}} break
            }
            if {$role eq {}} {
                error "flip-flop $instance ($pin on $net) has no bench role"
            }
            if {[lindex $role 0] in {key mask} && ![string is integer -strict [lindex $role 1]]} {
                error "the pattern of role [lindex $role 0] captures no bit of flip-flop $instance"
            }
            lappend found $role
        }
        set found [lsort -unique $found]
        if {[llength $found] != 1} {
            error "net $net feeds flip-flops of different roles: $found"
        }
        lassign [lindex $found 0] kind bit

        if {$kind eq "one"} {
            dict set sources $net [list 0 $vdd]
            continue
        }
        set value 0
        set points [list 0 0]
        set cycle 0
        foreach entry $plan {
            incr cycle
            if {$kind eq "search"} {
                set next [expr {[dict get $entry search] ? 1 : 0}]
            } else {
                set next [expr {([dict get $entry $kind] >> $bit) & 1}]
            }
            if {$next != $value} {
                set change [expr {$first + ($cycle - 1) * $period + $data}]
                lappend points $change [expr {$value * $vdd}] [expr {$change + $edge}] [expr {$next * $vdd}]
                set value $next
            }
        }
        dict set sources $net $points
    }
    return $sources
}

# Measurement

# Waveforms written by ngspice's wrdata with wr_singlescale and wr_vecnames: a dict of columns by name, time
# first
proc cone::read_waves {path} {
    set lines [split [string trim [slurp $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "no vector names in $path"
    }
    set width [llength $names]
    set columns [lrepeat $width {}]
    set row 0
    set last {}
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "row $row of $path has [llength $values] values, not $width"
        }
        for {set index 0} {$index < $width} {incr index} {
            set value [lindex $values $index]
            if {![string is double -strict $value]} {
                error "unreadable value '$value' in row $row of $path"
            }
            lset columns $index end+1 $value
        }
        set time [lindex $values 0]
        if {$last ne {} && $time < $last} {
            error "time runs back at row $row of $path"
        }
        set last $time
    }
    if {$row < 2} {
        error "fewer than two rows in $path"
    }
    set waves [dict create]
    foreach name $names column $columns {
        dict set waves $name $column
    }
    return $waves
}

# Times (s) where a waveform passes a level in one direction, rise or fall, interpolated
proc cone::crossings {times values level direction} {
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise" ? ($previous < $level && $value >= $level)
                                 : ($previous > $level && $value <= $level)} {
            lappend found [expr {$previous_time
                + ($level - $previous) * ($time - $previous_time) / double($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

proc cone::first_between {times low high} {
    foreach time $times {
        if {$time > $low && $time <= $high} {
            return $time
        }
    }
    return {}
}

proc cone::last_between {times low high} {
    set found {}
    foreach time $times {
        if {$time >= $low && $time <= $high} {
            set found $time
        }
    }
    return $found
}

# Return order of every search in the run. The cycles are those of the plan, each a dict with search and high
# (the lines that must rise); lines maps each search line to its vector, and clock and pre name the vectors of
# the clock pin and pre_n. Returns, in ns: the least margin from a line's fall to pre_n's fall over every line
# that rose and every return, where it was met, the latest fall of pre_n after its rising clock edge, and the
# lines that rose through 10% of vdd outside a search's evaluate or in one where they must stay low.
proc cone::measure {waves vdd clock pre lines plan} {
    foreach vector [concat time $clock $pre [dict values $lines]] {
        if {![dict exists $waves $vector]} {
            error "no vector $vector in the waveforms"
        }
    }
    set times [dict get $waves time]
    set end [lindex $times end]
    set half [expr {$vdd / 2.0}]
    set rises [crossings $times [dict get $waves $clock] $half rise]
    set falls [crossings $times [dict get $waves $clock] $half fall]
    if {[llength $rises] < [llength $plan] + 1} {
        error "the clock rises [llength $rises] times, and the plan needs [expr {[llength $plan] + 1}]"
    }

    # evaluate windows of the searches
    set windows {}
    set cycle 0
    foreach entry $plan {
        incr cycle
        if {![dict get $entry search]} continue
        set start [first_between $falls [lindex $rises $cycle] $end]
        set capture [lindex $rises $cycle+1]
        if {$start eq {} || $start > $capture} {
            error "no falling clock edge in cycle $cycle"
        }
        set next [first_between $falls $capture $end]
        lappend windows [dict create cycle $cycle start $start capture $capture \
            next [expr {$next eq {} ? $end : $next}] high [dict get $entry high]]
    }
    if {![llength $windows]} {
        error "the plan holds no search"
    }

    # returns
    set pre_rises [crossings $times [dict get $waves $pre] $half rise]
    set pre_falls [crossings $times [dict get $waves $pre] $half fall]
    set margin {}
    set latest {}
    foreach window $windows {
        dict with window {}
        set pre_rise [last_between $pre_rises $start $capture]
        if {$pre_rise eq {}} {
            error "pre_n did not rise in the search of cycle $cycle"
        }
        set pre_fall [first_between $pre_falls $pre_rise $next]
        if {$pre_fall eq {}} {
            error "pre_n did not fall after the search of cycle $cycle"
        }
        set delay [expr {($pre_fall - $capture) * 1e9}]
        if {$latest eq {} || $delay > $latest} {
            set latest $delay
        }
        foreach line [lsort [dict keys $lines]] {
            set values [dict get $waves [dict get $lines $line]]
            set rise [last_between [crossings $times $values $half rise] $start $capture]
            if {$rise eq {}} {
                if {$line in $high} {
                    error "$line did not rise in the search of cycle $cycle"
                }
                continue
            }
            set fall [first_between [crossings $times $values $half fall] $rise $next]
            if {$fall eq {}} {
                error "$line did not fall after the search of cycle $cycle"
            }
            set lead [expr {($pre_fall - $fall) * 1e9}]
            if {$margin eq {} || $lead < $margin} {
                set margin $lead
                set worst [list $line $cycle]
            }
        }
    }
    if {$margin eq {}} {
        error "no search line rose in any search"
    }

    # rises outside evaluate
    set glitches {}
    set low [expr {0.1 * $vdd}]
    foreach line [lsort [dict keys $lines]] {
        set values [dict get $waves [dict get $lines $line]]
        set wrong [expr {[lindex $values 0] > $low}]
        foreach time [crossings $times $values $low rise] {
            set allowed 0
            foreach window $windows {
                if {$line in [dict get $window high] && $time >= [dict get $window start]
                        && $time <= [dict get $window capture]} {
                    set allowed 1
                }
            }
            if {!$allowed} {
                set wrong 1
            }
        }
        if {$wrong} {
            lappend glitches $line
        }
    }
    return [dict create margin $margin worst $worst pre_fall $latest glitches $glitches]
}

# Voltage (V), temperature (C) and process of a Liberty file's default operating conditions
proc cone::liberty_conditions {path} {
    set channel [open $path]
    set header {}
    for {set count 0} {$count < 400 && [gets $channel line] >= 0} {incr count} {
        append header $line \n
    }
    close $channel
    if {![regexp {default_operating_conditions\s*:\s*"([^"]+)"} $header -> name]
            || ![regexp "operating_conditions\\s*\\(\\s*\"?[string map {. \\.} $name]\"?\\s*\\)\\s*\\{(\[^\}\]*)\\}" \
                $header -> body]
            || ![regexp {voltage\s*:\s*([-0-9.eE+]+)} $body -> voltage]
            || ![regexp {temperature\s*:\s*([-0-9.eE+]+)} $body -> temperature]} {
        error "no default operating conditions in $path"
    }
    if {![regexp {^(tt|ss|ff|sf|fs)_} $name -> process]} {
        error "no process corner in the operating conditions $name of $path"
    }
    return [dict create name $name vdd [expr {double($voltage)}] temp [expr {double($temperature)}] \
        process $process]
}

# Models

# A SPICE number with its scale suffix
proc cone::spice_number {text} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> mantissa suffix]} {
        error "unreadable SPICE number '$text'"
    }
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    set scale [expr {$suffix eq {} ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    return [expr {$mantissa * $scale}]
}

# Drawn sizes (m) of the transistors of the given kit cells, by device model: {model {{w l} ...}}. The kit
# writes its sizes for the models' scale of 1u.
proc cone::device_sizes {kit cells} {
    set sizes [dict create]
    foreach cell $cells {
        foreach line [split [dict get $kit $cell text] \n] {
            if {![regexp {^[XxMm]\S*\s.*\s(sky130_fd_pr__[np]fet\S*)\s+(.*)$} $line -> model parameters]} continue
            set w {}
            set l {}
            foreach parameter $parameters {
                if {![regexp {^(\w+)=(\S+)$} $parameter -> key value]} {
                    error "unreadable parameter '$parameter' of a transistor in $cell"
                }
                switch -- [string tolower $key] {
                    w { set w [expr {[spice_number $value] * 1e-6}] }
                    l { set l [expr {[spice_number $value] * 1e-6}] }
                    default { error "transistor parameter $key in $cell is not read" }
                }
            }
            if {$w eq {} || $l eq {}} {
                error "a transistor of $cell has no w or l"
            }
            dict lappend sizes $model [list $w $l]
        }
    }
    dict for {model list} $sizes {
        dict set sizes $model [lsort -unique $list]
    }
    return $sizes
}

# The kit's model file with only the bins that the given sizes fall in, for every transistor model of the
# file that sizes names. ngspice copies every bin of a model subcircuit into every instance of it, and its
# set-up time grows faster than the number of transistors, so this cuts the set-up of a few thousand
# transistors from minutes to seconds. The bins kept are the kit's own cards, unchanged.
proc cone::trim_fet_models {path sizes} {
    set out {}
    set found [dict create]
    set present [dict create]
    set inside 0
    set card {}
    foreach line [concat [split [slurp $path] \n] {{}}] {
        if {[llength $card] && [string index $line 0] eq "+"} {
            lappend card $line
            continue
        }
        if {[llength $card]} {
            if {[bin_fits [join $card \n] $model [dict get $sizes $model]]} {
                lappend out {*}$card
                dict set found $model 1
            }
            set card {}
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> model]} {
            set inside [dict exists $sizes $model]
            if {$inside} {
                dict set present $model 1
            }
        }
        if {!$inside} continue
        if {[regexp -nocase {^\.model\s} $line]} {
            set card [list $line]
            continue
        }
        lappend out $line
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        }
    }
    foreach model [dict keys $present] {
        if {![dict exists $found $model]} {
            error "no bin of $model in $path fits its sizes"
        }
    }
    return [join $out \n]
}

# Whether any of the sizes falls in a model card's bin
proc cone::bin_fits {card model sizes} {
    set bounds {}
    foreach key {lmin lmax wmin wmax} {
        if {![regexp -nocase "(?:^|\\s)$key\\s*=\\s*(\\S+)" $card -> value]} {
            error "a model card of $model has no $key"
        }
        lappend bounds [spice_number $value]
    }
    lassign $bounds lmin lmax wmin wmax
    foreach size $sizes {
        lassign $size w l
        if {$l >= $lmin * (1 - 1e-9) && $l <= $lmax * (1 + 1e-9)
                && $w >= $wmin * (1 - 1e-9) && $w <= $wmax * (1 + 1e-9)} {
            return 1
        }
    }
    return 0
}

# One section of the kit's model library as a file of its own, with absolute paths, and with the file of
# binned transistor models replaced by its trimmed copy (bins for the given sizes only)
proc cone::write_models {library section sizes path} {
    set directory [file dirname [file normalize $library]]
    set body {}
    set inside 0
    foreach line [split [slurp $library] \n] {
        if {[regexp -nocase "^\\.lib\\s+$section\\s*\$" $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase "^\\.endl" $line]} {
            set inside 0
            break
        }
        if {$inside} {
            lappend body $line
        }
    }
    if {![llength $body]} {
        error "no section $section in $library"
    }
    set trimmed 0
    set lines [list "* $section section of [file tail $library], with the transistor bins of the cone only"]
    foreach line $body {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> file]} {
            set file [file join $directory $file]
            if {[file tail $file] eq "models_fet.spice"} {
                set text [trim_fet_models $file $sizes]
                set copy [file rootname $path]_fet.spice
                spill $copy $text\n
                set line ".include \"[file normalize $copy]\""
                set trimmed 1
            } else {
                set line ".include \"$file\""
            }
        }
        lappend lines $line
    }
    if {!$trimmed} {
        error "section $section of $library includes no models_fet.spice"
    }
    spill $path [join $lines \n]\n
}
