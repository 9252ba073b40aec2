#!/usr/bin/env tclsh
# Known-answer checks of the write-then-search bench's decision count, run on the unit bench with a stand-in array

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests unit]
file mkdir $work
set failures 0

source [file join $root tests bench_checks.tcl]

# Our own reading of the operation list: the hit pattern of every search and the words at the end
proc expected {path} {
    set words {0 0 0 0}
    set searches {}
    foreach line [split [slurp $path] "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            write {
                lassign $fields op row data select
                set old [lindex $words $row]
                lset words $row [expr {($old & ~$select) | ($data & $select)}]
            }
            search {
                set hits {}
                foreach word $words {
                    lappend hits [expr {$word == ([lindex $fields 1] & 0xf)}]
                }
                lappend searches [list [llength $searches] $hits]
            }
        }
    }
    return [list $searches $words]
}

# A stand-in array whose MATCH pins and stored nodes are sources (the nodes behind a resistor,
# so that the bench's initial conditions can reach them). A search in cycle c is captured
# at the rising edge that ends it; MATCH is high in precharge and falls 2 ns into a miss.
# wrong_search {search row} turns one decision over; wrong_node {row bit} stores copy B's bit wrong.
proc standin {wrong_search wrong_node {missing ""}} {
    global root
    lassign [expected [file join $root tests cases unit_sequence.txt]] searches words
    set cycles {}
    set cycle 0
    foreach line [split [slurp [file join $root tests cases unit_sequence.txt]] "\n"] {
        set op [lindex [regexp -all -inline {\S+} $line] 0]
        if {$op eq "search"} { lappend cycles $cycle }
        if {$op in {write search}} { incr cycle }
    }
    set ports {PRE_N}
    foreach prefix {WL_IN SL_IN SLB_IN WD CSEL MATCH} {
        for {set index 0} {$index < 4} {incr index} { lappend ports $prefix$index }
    }
    set lines [list ".subckt unit_array $ports VDDA VDDD VSS" "Xunit VSS standin_unit"]
    set plan [lmap search $searches cycle $cycles {list [lindex $search 0] $cycle [lindex $search 1]}]
    for {set row 0} {$row < 4} {incr row} {
        lappend lines [standin_match $row $plan $wrong_search]
    }
    lappend lines ".ends unit_array" ".subckt standin_unit VSS"
    lappend lines {*}[standin_nodes $words 4 $missing [expr {$wrong_node eq {} ? {} : [list {*}$wrong_node b]}]]
    lappend lines ".ends standin_unit" {.subckt bench_inv INB OUT VDD VSS} {R1 INB OUT 1k} {.ends bench_inv}
    lappend lines {.subckt bench_load IN VDD VSS} {.ends bench_load}
    return [join $lines "\n"]
}

proc run_case {name wrong_search wrong_node {missing ""}} {
    global root work
    return [run_standin $name [file join $root benches unit.sp] \
        [join [list ".param vdd=1.8" [standin $wrong_search $wrong_node $missing]] "\n"] $work]
}

# every decision right, one decision wrong each way, one copy wrong at the end
set figures [run_case unit_right {} {}]
expect_near unit_right $figures decisions 40 0
expect_near unit_right $figures errors 0 0
set figures [run_case unit_false_hit {4 0} {}]
expect_near unit_false_hit $figures errors 1 0
set figures [run_case unit_false_miss {0 0} {}]
expect_near unit_false_miss $figures errors 1 0
set figures [run_case unit_copy {} {2 1}]
expect_near unit_copy $figures copy_errors 1 0
expect_near unit_copy $figures errors 1 0

# a stored node that is not there must not pass as a right copy
set figures [run_case unit_missing_node {} {} q2_3_3]
expect_not_clean unit_missing_node $figures

# return order at the pins in every search
expect_bench_order unit_order [file join $root benches unit.sp] [standin {} {}] $work 4 10 155

# a garbled operation list must stop the generator
foreach {case text} {
    unit_bad_row "write 4 0x1 0xf"
    unit_bad_op "read 0"
    unit_short_write "write 1 0x1"
} {
    expect_refused $case unit $text $work $root
}

if {$failures} {
    puts "$failures unit bench check(s) failed"
    exit 1
}
puts "unit bench checks passed"
