#!/usr/bin/env tclsh
# Known-answer checks of the miss and bounce benches' measurements, run on stand-in rows

set root [file normalize [file join [file dirname [info script]] ..]]
set here [file join $root tests cases]
set work [file join $root build tests miss_bounce]
file mkdir $work
set failures 0

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Runs a bench with the kit, cells and row replaced by a stand-in and a case's parameters.
proc run_bench {name bench standin case} {
    global root here work
    set deck {}
    foreach line [split [slurp [file join $root benches $bench.sp]] "\n"] {
        if {[string match ".include*" $line]} {
            continue
        }
        lappend deck $line
        if {[llength $deck] == 1} {
            lappend deck ".param vdd=1.8" [slurp [file join $here $case.sp]] [slurp [file join $here $standin]]
        }
    }
    set path [file join $work $name.sp]
    set channel [open $path w]
    puts $channel [join $deck "\n"]
    close $channel
    catch {exec ngspice -b $path 2>@1} log
    set channel [open [file join $work $name.log] w]
    puts $channel $log
    close $channel
    set figures [dict create]
    foreach line [split $log "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

proc expect {case figures figure want tolerance} {
    global failures
    if {![dict exists $figures $figure] || ![string is double -strict [dict get $figures $figure]]} {
        puts "FAIL $case: $figure has no number"
        incr failures
        return
    }
    set got [dict get $figures $figure]
    if {abs($got - $want) > $tolerance} {
        puts "FAIL $case: $figure = $got, expected $want"
        incr failures
    } else {
        puts "ok   $case: $figure = $got"
    }
}

proc expect_none {case figures figure} {
    global failures
    if {[dict exists $figures $figure] && [string is double -strict [dict get $figures $figure]]} {
        puts "FAIL $case: $figure = [dict get $figures $figure], expected no number"
        incr failures
    } else {
        puts "ok   $case: $figure has no number"
    }
}

# miss: worst polarity in either order, keeper at ML = VDD - 0.3 V, ratio at the 1.0 V trip
foreach case {miss_order_a miss_order_b} {
    set figures [run_bench $case miss standin_miss.spice $case]
    expect $case $figures resolve_ns 1.4 0.01
    expect $case $figures keeper_ua 30 0.5
    expect $case $figures keeper_ratio 0.24 0.005
}
set figures [run_bench miss_no_fall miss standin_miss.spice miss_no_fall]
expect_none miss_no_fall $figures resolve_ns
expect miss_no_fall $figures keeper_ua 60 1
expect miss_no_fall $figures keeper_ratio 0.48 0.01

# bounce: least margin over both polarities, peak rail step, flipped storage nodes
set figures [run_bench bounce_order_a bounce standin_bounce.spice bounce_order_a]
expect bounce_order_a $figures margin_mv 250 2
expect bounce_order_a $figures die_step_mv 180 1
expect bounce_order_a $figures flips 3 0
set figures [run_bench bounce_order_b bounce standin_bounce.spice bounce_order_b]
expect bounce_order_b $figures margin_mv -50 2
expect bounce_order_b $figures die_step_mv 180 1
expect bounce_order_b $figures flips 3 0
set figures [run_bench bounce_ground_peak bounce standin_bounce.spice bounce_ground_peak]
expect bounce_ground_peak $figures die_step_mv 210 1
set figures [run_bench bounce_garbled bounce standin_bounce_garbled.spice bounce_order_a]
expect_none bounce_garbled $figures margin_mv
expect_none bounce_garbled $figures flips

if {$failures > 0} {
    puts "$failures failed"
    exit 1
}
puts "all passed"
