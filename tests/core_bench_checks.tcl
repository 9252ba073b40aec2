#!/usr/bin/env tclsh
# Known-answer checks of the whole core's bench, run on the core bench with a stand-in core

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests core]
file mkdir $work
set failures 0
set sequence [file join $root tests cases core_sequence.txt]
set bench [file join $root benches core.sp]

source [file join $root tests bench_checks.tcl]

# Our own reading of the operation list: the preset words, the hit pattern and cycle of every
# search, and the words at the end
proc expected {path} {
    set presets [lrepeat 16 {}]
    set words [lrepeat 16 0]
    set searches {}
    set cycle 0
    foreach line [split [slurp $path] "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            preset {
                lassign $fields op row data
                lset presets $row [expr {$data}]
                lset words $row [expr {$data}]
            }
            write {
                lassign $fields op row data select
                set old [lindex $words $row]
                lset words $row [expr {($old & ~$select) | ($data & $select)}]
                incr cycle
            }
            search {
                set hits [lmap word $words {expr {$word == [lindex $fields 1]}}]
                lappend searches [list $cycle $hits]
                incr cycle
            }
        }
    }
    return [list $presets $searches $words]
}

lassign [expected $sequence] presets searches words

# A stand-in core whose MATCH pins and stored nodes are sources (the nodes behind a resistor, so
# that the bench's initial conditions can reach them). A search in cycle c is captured at the
# rising edge that ends it; MATCH is high in precharge and falls 2 ns into a miss.
# wrong_search {search row} turns one decision over; wrong_node {row bit copy} stores that copy's bit
# wrong; missing leaves one node out.
proc standin {wrong_search wrong_node {missing ""}} {
    global searches words
    set ports {PRE_N}
    foreach prefix {WL_IN SL_IN SLB_IN WD CSEL MATCH} {
        for {set index 0} {$index < 16} {incr index} { lappend ports $prefix$index }
    }
    set lines [list ".subckt cam_core $ports VDDA VDDD VSS"]
    set index -1
    set plan [lmap search $searches {list [incr index] {*}$search}]
    for {set row 0} {$row < 16} {incr row} {
        lappend lines [standin_match $row $plan $wrong_search]
    }
    lappend lines {*}[standin_nodes $words 16 $missing $wrong_node]
    # pin loads of known size, one a kind, each different
    foreach {pin farads} {PRE_N 40f WL_IN0 6f SL_IN0 3f SLB_IN0 5f WD0 12f CSEL0 30f} {
        lappend lines "Cload_$pin $pin VSS $farads"
    }
    lappend lines ".ends cam_core" {.subckt bench_inv INB OUT VDD VSS} {R1 INB OUT 1k} {.ends bench_inv}
    lappend lines {.subckt bench_load IN VDD VSS} {.ends bench_load}
    return [join $lines "\n"]
}

proc run_case {name wrong_search wrong_node {missing ""}} {
    global bench work
    return [run_standin $name $bench [join [list ".param vdd=1.8" [standin $wrong_search $wrong_node $missing]] "\n"] $work]
}

# the same with output stages that turn the bench's sources over, as the real ones do
proc run_inverted {name {missing ""}} {
    global bench work
    set inserted [regsub {R1 INB OUT 1k} [standin {} {} $missing] {B1 OUT VSS v = vdd - v(INB)}]
    return [run_standin $name $bench [join [list ".param vdd=1.8" $inserted] "\n"] $work]
}

# The sequence itself: two hits in each of the first two searches, none in the four others
set hit_counts [lmap search $searches {tcl::mathop::+ {*}[lindex $search 1]}]
if {$hit_counts ne {2 2 0 0 0 0}} {
    puts "FAIL core_sequence: hits per search $hit_counts"
    incr failures
} else {
    puts "ok   core_sequence: 6 searches, two hits in each of the first two"
}

# Initial states: the bench's .ic sets all four nodes of every bit to its row's preset word.
set ic [dict create]
foreach line [split [slurp $bench] "\n"] {
    if {![string match ".ic *" $line]} continue
    foreach {- node level} [regexp -all -inline {v\(xcam\.(\w+)\)=(\S+)} $line] {
        dict set ic $node [expr {$level eq "{vdd}" ? 1 : ($level eq "0" ? 0 : "bad")}]
    }
}
set wrong 0
for {set row 0} {$row < 16} {incr row} {
    for {set bit 0} {$bit < 16} {incr bit} {
        set value [expr {([lindex $presets $row] >> $bit) & 1}]
        foreach node [list q${row}_$bit qb${row}_$bit q2_${row}_$bit q2b${row}_$bit] true {1 0 1 0} {
            set want [expr {$true ? $value : 1 - $value}]
            if {![dict exists $ic $node] || [dict get $ic $node] ne $want} { incr wrong }
        }
    }
}
if {$wrong || [dict size $ic] != 1024} {
    puts "FAIL core_ic: $wrong of 1024 nodes start wrong, [dict size $ic] set"
    incr failures
} else {
    puts "ok   core_ic: 1024 nodes start at their row's preset"
}

# every decision right, one decision wrong each way, in a written and an unwritten row
set figures [run_case core_right {} {}]
expect_near core_right $figures decisions 96 0
expect_near core_right $figures errors 0 0
expect_near core_right $figures copy_errors 0 0
set figures [run_case core_false_hit {5 1} {}]
expect_near core_false_hit $figures errors 1 0
set figures [run_case core_false_miss {1 15} {}]
expect_near core_false_miss $figures errors 1 0
set figures [run_case core_false_hit_unwritten {5 7} {}]
expect_near core_false_hit_unwritten $figures errors 1 0

# a copy wrong at the end, in copy B of a written row and copy A of an unwritten one
set figures [run_case core_copy_b {} {15 15 b}]
expect_near core_copy_b $figures copy_errors 1 0
expect_near core_copy_b $figures errors 1 0
set figures [run_case core_copy_a {} {9 0 a}]
expect_near core_copy_a $figures copy_errors 1 0
expect_near core_copy_a $figures errors 1 0

# pin loads: each pin's own capacitor
set figures [run_inverted core_loads]
foreach {figure farads} {pre_n_ff 40 wl_in_ff 6 sl_in_ff 3 slb_in_ff 5 wd_ff 12 csel_ff 30} {
    expect_near core_loads $figures $figure $farads [expr {0.03 * $farads}]
}
# with stages that do not turn the sources over, every pin falls where it should rise: no load
set figures [run_case core_load_falling {} {}]
foreach figure {pre_n_ff wl_in_ff sl_in_ff slb_in_ff wd_ff csel_ff} {
    expect_none core_load_falling $figures $figure
}

# a stored node that is not there must not pass as a right copy
set figures [run_case core_missing_node {} {} q2_14_15]
expect_not_clean core_missing_node $figures

# return order at the pins in every search
expect_bench_order core_order $bench [standin {} {}] $work 16 6 165

# a garbled or unsafe operation list must stop the generator
set good [slurp $sequence]
foreach {case text} [list \
    core_no_preset [regsub {preset 7 0xf0f0\n} $good {}] \
    core_preset_hit [regsub {preset 7 0xf0f0} $good {preset 7 0x2aaa}] \
    core_preset_twice "$good\npreset 3 0x0001" \
    core_preset_bad_row [regsub {preset 7 0xf0f0} $good {preset 16 0xf0f0}] \
    core_preset_short [regsub {preset 7 0xf0f0} $good {preset 7}] \
] {
    expect_refused $case core $text $work $root
}

# the cam bench's rows come from the controller's sweep, never from a preset
expect_refused cam_preset cam "preset 3 0x0001\nsearch 0x0001" $work $root

if {$failures} {
    puts "$failures core bench check(s) failed"
    exit 1
}
puts "core bench checks passed"
