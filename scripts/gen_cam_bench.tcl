#!/usr/bin/env tclsh
# Writes a write-then-search bench from an operation list: benches/cam.sp for the critical
# array, or benches/unit.sp for the drawn 4x4 unit

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice_text.tcl]

set target [expr {$argc >= 1 ? [lindex $argv 0] : "cam"}]
switch -- $target {
    cam {
        set bits 16
        set rows 16
        set title "ocotillo-match whole CAM: write a pattern, then search it"
        set includes {netlist/cam_row.spice netlist/crit_bitrow.spice netlist/crit_array.spice}
        set array crit_array
    }
    unit {
        set bits 4
        set rows 4
        set title "ocotillo-match drawn unit array: write four words through the drivers, then search them"
        set includes {cells/wl_driver.spice cells/sl_driver.spice cells/write_driver.spice netlist/unit_array.spice}
        set array unit_array
    }
    default { error "unknown bench '$target': cam or unit" }
}
set sequence_file [file join $root tests cases ${target}_sequence.txt]
set bench_file [file join $root benches $target.sp]
if {$argc >= 2} { set sequence_file [lindex $argv 1] }
if {$argc >= 3} { set bench_file [lindex $argv 2] }
set all_bits [expr {(1 << $bits) - 1}]

set period 10.0
set half 5.0
set edge 0.1
# sl_in follows pre_n by 0.2 ns; the capture flip-flop samples 0.1 ns before the rising edge
set sl_gap 0.2
set setup 0.1

# The critical array holds bit 0 alone in rows 0 to 14; the unit holds every cell.
proc present {row bit} {
    global target rows
    return [expr {$target eq "unit" || $row == $rows - 1 || $bit == 0}]
}

# storage node q, qb, q2 or q2b of a cell, as the netlists name it
proc stored_node {row bit node} {
    global target
    set prefix [dict get {q q qb qb q2 q2_ q2b q2b} $node]
    if {$target eq "unit"} {
        return "xcam.xunit.$prefix${row}_$bit"
    }
    return "xcam.xrow$row.$prefix$bit"
}

# operations
proc read_sequence {path} {
    global rows all_bits
    set channel [open $path r]
    set operations {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            write {
                if {[llength $words] != 4} { error "$path:$number: write takes ROW DATA CSEL" }
                lassign $words op row data csel
                if {![string is integer -strict $row] || $row < 0 || $row >= $rows} {
                    error "$path:$number: bad row $row"
                }
                lappend operations [list write $row [expr {$data & $all_bits}] [expr {$csel & $all_bits}]]
            }
            search {
                if {[llength $words] != 2} { error "$path:$number: search takes KEY" }
                lappend operations [list search [expr {[lindex $words 1] & $all_bits}]]
            }
            default { error "$path:$number: unknown operation '[lindex $words 0]'" }
        }
    }
    close $channel
    if {[llength $operations] == 0} { error "$path: no operations" }
    return $operations
}

# level changes of one input as a PWL with real edges
proc pwl {changes} {
    global edge
    set points [list 0 0]
    set level 0
    foreach {time value} $changes {
        if {$value == $level} continue
        lappend points [format %.3fn $time] $level [format %.3fn [expr {$time + $edge}]] $value
        set level $value
    }
    return $points
}

set operations [read_sequence $sequence_file]

# stored words, as far as cells hold them
for {set r 0} {$r < $rows} {incr r} { set stored($r) 0 }
proc held_bits {row} {
    global bits
    set held 0
    for {set b 0} {$b < $bits} {incr b} {
        if {[present $row $b]} { set held [expr {$held | (1 << $b)}] }
    }
    return $held
}

set inputs [list pre_n]
for {set r 0} {$r < $rows} {incr r} { lappend inputs wl_in$r }
for {set b 0} {$b < $bits} {incr b} { lappend inputs sl_in$b slb_in$b wd$b csel$b }
foreach input $inputs { set changes($input) {} }

set checks {}
set cycle 0
foreach operation $operations {
    set start [expr {$cycle * $period}]
    set low [expr {$start + $half}]
    set next [expr {$start + $period}]
    switch -- [lindex $operation 0] {
        write {
            lassign $operation op row data csel
            lappend changes(wl_in$row) $low 1 $next 0
            for {set b 0} {$b < $bits} {incr b} {
                if {($csel >> $b) & 1} {
                    lappend changes(wd$b) $low [expr {($data >> $b) & 1}]
                    lappend changes(csel$b) $low 1 $next 0
                }
            }
            set mask [expr {$csel & [held_bits $row]}]
            set stored($row) [expr {($stored($row) & ~$mask) | ($data & $mask)}]
        }
        search {
            set key [lindex $operation 1]
            lappend changes(pre_n) $low 1 $next 0
            for {set b 0} {$b < $bits} {incr b} {
                set bit [expr {($key >> $b) & 1}]
                set line [expr {$bit ? "sl_in$b" : "slb_in$b"}]
                lappend changes($line) [expr {$low + $sl_gap}] 1 $next 0
            }
            for {set r 0} {$r < $rows} {incr r} {
                set compared [held_bits $r]
                set hit [expr {(($stored($r) ^ $key) & $compared) == 0}]
                lappend checks [list [expr {$next - $setup}] $r $hit $key]
            }
        }
    }
    incr cycle
}
set stop [expr {$cycle * $period + 2.0}]

# bench text
set out {}
lappend out $title
lappend out "* Generated by scripts/gen_cam_bench.tcl $target from tests/cases/${target}_sequence.txt; do not edit by hand."
foreach include [concat $includes benches/fixtures.spice] {
    lappend out ".include \$ROOT/$include"
}
lappend out ""
lappend out "* supplies"
lappend out "VDDA vdda 0 {vdd}"
lappend out "VDDD vddd 0 {vdd}"
lappend out ""
set ports [list pre_n]
for {set r 0} {$r < $rows} {incr r} { lappend ports wl_in$r }
for {set b 0} {$b < $bits} {incr b} { lappend ports sl_in$b }
for {set b 0} {$b < $bits} {incr b} { lappend ports slb_in$b }
for {set b 0} {$b < $bits} {incr b} { lappend ports wd$b }
for {set b 0} {$b < $bits} {incr b} { lappend ports csel$b }
for {set r 0} {$r < $rows} {incr r} { lappend ports match$r }
lappend out "* array"
lappend out "Xcam [join $ports] vdda vddd 0 $array"
lappend out ""
# The output stages are single inverters, so each source plays the complement.
lappend out "* controller outputs"
foreach input $inputs {
    set points {}
    foreach {time level} [pwl $changes($input)] {
        lappend points $time [expr {$level ? "0" : "{vdd}"}]
    }
    lappend out "V$input ${input}_b 0 PWL([join $points])"
    lappend out "Xdrv_$input ${input}_b $input vddd 0 bench_inv"
}
lappend out ""
lappend out "* capture flip-flops"
for {set r 0} {$r < $rows} {incr r} {
    lappend out "Xcap$r match$r vddd 0 bench_load"
}
lappend out ""

# start every cell with both copies agreeing on 0
set ic {}
for {set r 0} {$r < $rows} {incr r} {
    for {set b 0} {$b < $bits} {incr b} {
        if {![present $r $b]} continue
        lappend ic "v([stored_node $r $b q])=0" "v([stored_node $r $b qb])={vdd}" \
            "v([stored_node $r $b q2])=0" "v([stored_node $r $b q2b])={vdd}"
    }
}
lappend out "* initial states"
for {set i 0} {$i < [llength $ic]} {incr i 4} {
    lappend out ".ic [join [lrange $ic $i [expr {$i + 3}]]]"
}
lappend out ""
lappend out ".tran 200p [format %.1fn $stop]"
set netlist [wrap [join $out \n]]
set out {}
lappend out ".control"
lappend out "set num_threads=1"
lappend out "save v(vdda)"
for {set r 0} {$r < $rows} {incr r} {
    set saved [list v(match$r)]
    for {set b 0} {$b < $bits} {incr b} {
        if {![present $r $b]} continue
        lappend saved v([stored_node $r $b q]) v([stored_node $r $b q2])
    }
    lappend out "save [join $saved]"
}
lappend out "run"
lappend out "let half = v(vdda)\[0\] / 2"
lappend out "let errors = 0"
lappend out "let decisions = 0"
lappend out "let copy_errors = 0"
lappend out ""
# A sample that can't be measured leaves its error counted and its decision uncounted.
lappend out "* one decision for each matchline at each capture edge"
set index 0
foreach check $checks {
    lassign $check time row hit key
    lappend out "meas tran m$index find v(match$row) at=[format %.3fn $time]"
    lappend out "let errors = errors + 1"
    lappend out "let errors = errors - 1 + abs((m$index gt half) - $hit)"
    lappend out "let decisions = decisions + 1 + 0 * m$index"
    incr index
}
lappend out ""
lappend out "* both copies of every written bit at the end"
set end [format %.3fn [expr {$stop - 0.5}]]
for {set r 0} {$r < $rows} {incr r} {
    for {set b 0} {$b < $bits} {incr b} {
        if {![present $r $b]} continue
        set want [expr {($stored($r) >> $b) & 1}]
        foreach node [list [stored_node $r $b q] [stored_node $r $b q2]] {
            lappend out "meas tran s$index find v($node) at=$end"
            lappend out "let copy_errors = copy_errors + 1"
            lappend out "let copy_errors = copy_errors - 1 + abs((s$index gt half) - $want)"
            incr index
        }
    }
}
lappend out "let errors = errors + copy_errors"
lappend out "echo \"decisions = \$&decisions\""
lappend out "echo \"copy_errors = \$&copy_errors\""
lappend out "echo \"errors = \$&errors\""
lappend out ".endc"
lappend out ".end"

set channel [open $bench_file w]
puts $channel $netlist
puts $channel [join $out \n]
close $channel
