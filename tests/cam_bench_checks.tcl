#!/usr/bin/env tclsh
# Known-answer checks of the whole-CAM bench's controller checks, run on the cam bench with a stand-in
# array and stand-in host pins in place of the co-simulated controller

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests cam]
file mkdir $work
set failures 0

source [file join $root tests bench_checks.tcl]

# The first operation is registered at 190 ns: reset ends at 3 ns, two edges synchronise it and the sweep
# writes one row a cycle from 30 ns. Rows 0 to 14 hold bit 0 only.
set first_operation 190.0
set period 10.0

proc held {row} { expr {$row == 15 ? 0xffff : 0x1} }

# Our own reading of the operation list: per operation its hit and address, and the words at the end
proc expected {path} {
    set words {}
    set valid {}
    for {set row 0} {$row < 16} {incr row} {
        lappend words [held $row]
        lappend valid 0
    }
    set results {}
    foreach line [split [slurp $path] "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            write {
                lassign $fields op row data select
                set kept [expr {$select & [held $row]}]
                lset words $row [expr {([lindex $words $row] & ~$kept) | ($data & $kept)}]
                lset valid $row 1
                lappend results [list write 0 0 {}]
            }
            search {
                set key [lindex $fields 1]
                set matches {}
                set first -1
                for {set row 0} {$row < 16} {incr row} {
                    set match [expr {(([lindex $words $row] ^ $key) & [held $row]) == 0}]
                    lappend matches $match
                    if {$match && [lindex $valid $row] && $first < 0} { set first $row }
                }
                lappend results [list search [expr {$first >= 0}] [expr {max($first, 0)}] $matches]
            }
        }
    }
    return [list $results $words]
}

# A piecewise-constant source: the default level, and the level of each window
proc windows {default spans} {
    set points [list 0 $default]
    foreach span $spans {
        lassign $span from to level
        lappend points ${from}n $default [expr {$from + 0.01}]n $level ${to}n $level [expr {$to + 0.01}]n $default
    }
    return "pwl([join $points])"
}

# A case is a dict of plants: hit_addr OP (bit 0 of the address turned over), hit_after_write OP,
# ready_early (ready high from the edge at 100 ns), late (every host pin one cycle late),
# sweep_node {ROW BIT} (copy B of that bit low in the sweep), missing NODE (a host pin not driven).
proc standin {plants} {
    global root first_operation period
    lassign [expected [file join $root tests cases cam_sequence.txt]] results words
    set shift [expr {[dict exists $plants late] ? $period : 0.0}]

    # host pins
    set spans [dict create hit {} hit_addr0 {} hit_addr1 {} hit_addr2 {} hit_addr3 {}]
    set searches {}
    set cycle 0
    foreach result $results {
        lassign $result kind hit address matches
        set from [expr {$first_operation + ($cycle + 1) * $period + 0.5 + $shift}]
        set to [expr {$from + $period - 0.5}]
        if {[dict exists $plants hit_after_write] && [dict get $plants hit_after_write] == $cycle} {
            set hit 1
        }
        if {[dict exists $plants hit_addr] && [dict get $plants hit_addr] == $cycle} {
            set address [expr {$address ^ 1}]
        }
        if {$hit} { dict lappend spans hit [list $from $to 1.8] }
        for {set bit 0} {$bit < 4} {incr bit} {
            if {($address >> $bit) & 1} { dict lappend spans hit_addr$bit [list $from $to 1.8] }
        }
        if {$kind eq "search"} { lappend searches $cycle $matches }
        incr cycle
    }
    set ready_rise [expr {[dict exists $plants ready_early] ? 100.5 : $first_operation - $period + 1.0}]
    set lines [list "Vready ready 0 pwl(0 0 ${ready_rise}n 0 [expr {$ready_rise + 0.01}]n 1.8)"]
    dict for {pin pin_spans} $spans {
        if {[dict exists $plants missing] && [dict get $plants missing] eq $pin} continue
        lappend lines "V$pin $pin 0 [windows 0 $pin_spans]"
    }

    # array: matchlines held for each search's capture, stored nodes all ones after the sweep and the
    # words at the end
    set ports {PRE_N}
    foreach prefix {WL_IN SL_IN SLB_IN WD CSEL MATCH} {
        for {set index 0} {$index < 16} {incr index} { lappend ports $prefix$index }
    }
    lappend lines ".subckt crit_array $ports VDDA VDDD VSS"
    for {set row 0} {$row < 16} {incr row} {
        set row_spans {}
        foreach {cycle matches} $searches {
            set capture [expr {$first_operation + ($cycle + 1) * $period}]
            lappend row_spans [list [expr {$capture - 5.0}] [expr {$capture + 0.5}] \
                [expr {[lindex $matches $row] ? 1.8 : 0}]]
        }
        lappend lines "Vmatch$row MATCH$row VSS [windows 1.8 $row_spans]"
        lappend lines "Xrow$row VSS standin_row$row"
    }
    lappend lines ".ends crit_array"
    set settled [expr {$first_operation + 9.0}]
    for {set row 0} {$row < 16} {incr row} {
        lappend lines ".subckt standin_row$row VSS"
        for {set bit 0} {$bit < ($row == 15 ? 16 : 1)} {incr bit} {
            set value [expr {([lindex $words $row] >> $bit) & 1}]
            foreach node [list q$bit qb$bit q2_$bit q2b$bit] copy {a a b b} true {1 0 1 0} {
                set swept [expr {$true ? 1 : 0}]
                if {$copy eq "b" && [dict exists $plants sweep_node] && [dict get $plants sweep_node] eq [list $row $bit]} {
                    set swept [expr {1 - $swept}]
                }
                set final [expr {$true ? $value : 1 - $value}]
                lappend lines "V$node ${node}_source VSS pwl(0 [expr {1.8 * $swept}] ${settled}n\
                    [expr {1.8 * $swept}] [expr {$settled + 0.01}]n [expr {1.8 * $final}])" \
                    "R$node ${node}_source $node 1"
            }
        }
        lappend lines ".ends standin_row$row"
    }
    lappend lines {.subckt bench_load IN VDD VSS} {.ends bench_load}
    return [join $lines "\n"]
}

# The bench with its co-simulated controller, its bridges and its stage inverters taken out
proc without_controller {bench} {
    set kept {}
    set dropping 0
    foreach line [split [slurp $bench] "\n"] {
        if {[string match "+*" $line] && $dropping} continue
        set dropping [regexp {^(A\S+|Xdrv_\S+|Rhost_\S+|\.model (ctrl_rtl|to_stage|to_host|from_macro)) } $line]
        if {$dropping} continue
        lappend kept $line
    }
    set path [file join $::work cam_without_controller.sp]
    set channel [open $path w]
    puts $channel [join $kept "\n"]
    close $channel
    return $path
}

set bench [without_controller [file join $root benches cam.sp]]

proc run_case {name plants} {
    global bench work
    return [run_standin $name $bench [join [list ".param vdd=1.8" [standin $plants]] "\n"] $work]
}

# every check right
set figures [run_case cam_right {}]
expect_near cam_right $figures decisions 288 0
expect_near cam_right $figures errors 0 0
expect_near cam_right $figures host_errors 0 0
expect_near cam_right $figures sweep_errors 0 0

# one address bit wrong, a hit in a write's cycle, ready early, one copy not swept
set figures [run_case cam_hit_addr {hit_addr 16}]
expect_near cam_hit_addr $figures host_errors 1 0
expect_near cam_hit_addr $figures errors 1 0
set figures [run_case cam_hit_after_write {hit_after_write 25}]
expect_near cam_hit_after_write $figures host_errors 1 0
set figures [run_case cam_ready_early {ready_early 1}]
expect_near cam_ready_early $figures host_errors 8 0
set figures [run_case cam_sweep {sweep_node {3 0}}]
expect_near cam_sweep $figures sweep_errors 1 0
expect_near cam_sweep $figures errors 1 0

# host pins a cycle late must not pass
set figures [run_case cam_late {late 1}]
set late [figure_value cam_late $figures host_errors]
if {$late ne {} && $late < 10} {
    puts "FAIL cam_late: host_errors = $late with every host pin a cycle late"
    incr failures
} elseif {$late ne {}} {
    puts "ok   cam_late: host_errors = $late"
}

# a host pin that is not there must not pass
set figures [run_case cam_missing_hit {missing hit}]
if {[dict exists $figures errors] && [dict get $figures errors] == 0} {
    puts "FAIL cam_missing_hit: errors = 0 with the hit pin missing"
    incr failures
} else {
    puts "ok   cam_missing_hit: errors = [expr {[dict exists $figures errors] ? [dict get $figures errors] : {none}}]"
}

# Return order at the host's pins, in Icarus: in each of the 18 searches every search line falls 0.8 ns
# ahead of pre_n, and precharge lasts 4.4 ns between searches. A host that drops pre_n 0.5 ns after
# the edge must show the search lines only 0.2 ns ahead of it.
proc host_returns {name host} {
    global root work failures
    set image [file join $work $name.vvp]
    if {[catch {exec iverilog -g2012 -s cam_host_returns -o $image [file join $root rtl cam_ctrl.sv] $host \
            [file join $root tests cases cam_host_returns.sv] 2>@1} message]} {
        puts "FAIL $name: iverilog: $message"
        incr failures
        return {}
    }
    if {[catch {exec vvp -n $image 2>@1} log]} {
        puts "FAIL $name: vvp: $log"
        incr failures
        return {}
    }
    set figures [dict create]
    foreach line [split $log "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

set host [file join $root benches cam_cosim.sv]
set figures [host_returns cam_host_returns $host]
expect_near cam_host_returns $figures returns 18 0
expect_near cam_host_returns $figures lead_ns 0.8 0.005
expect_near cam_host_returns $figures precharge_ns 4.4 0.005

set early [regsub {assign #\(0\.20, 0\.80\) pre_n_pin} [slurp $host] {assign #(0.20, 0.20) pre_n_pin}]
set early_host [file join $work cam_cosim_early.sv]
set channel [open $early_host w]
puts $channel $early
close $channel
set figures [host_returns cam_host_early $early_host]
expect_near cam_host_early $figures returns 18 0
expect_near cam_host_early $figures lead_ns 0.2 0.005

if {$failures} {
    puts "$failures cam bench check(s) failed"
    exit 1
}
puts "cam bench checks passed"
