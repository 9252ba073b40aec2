#!/usr/bin/env tclsh
# Known-answer checks of the write and power benches' measurements, run on stand-in rows of sources

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests write_power]
file mkdir $work
set vdd 1.8
set failures 0

source [file join $root tests bench_checks.tcl]

# The stand-in bench_drv is a plain resistor, so WL_IN crosses 50% in the middle of its 100 ps source edge.
set fixture {
.subckt bench_drv IN OUT VDD VSS
R1 IN OUT 100
.ends bench_drv
}

proc row_ports {} {
    set ports {PRE_N WL_IN}
    foreach prefix {SL_IN SLB_IN WD CSEL} {
        for {set bit 0} {$bit < 16} {incr bit} {
            lappend ports $prefix$bit
        }
    }
    return [concat $ports {MATCH VDDA VDDD VSS}]
}

proc run_bench {name bench standin} {
    global root work fixture vdd
    return [run_standin $name [file join $root $bench] [join [list ".param vdd=$vdd" $fixture $standin] "\n"] $work]
}

# write bench stand-in

set write_deck [slurp [file join $root benches write.sp]]
regexp {compose word values ([01 ]+)} $write_deck -> word
regexp {compose second values ([01 ]+)} $write_deck -> second
regexp {compose selected values ([01 ]+)} $write_deck -> selected

# Every written node moves 0.5 ns after WL_IN at 50%, unless a case delays it.
# A delay is {bit node pass ns}; ns "never" leaves the node where it started, "flip" flips an unselected bit.
# Bitlines sit at VDD, but for a dip to 90% of VDD on BLB of column 7 in the first write when asked.
proc write_row {delays {missing ""} {dip 0}} {
    global word second selected
    set edges {5.05 15.05}
    set lines [list ".subckt row15 [row_ports]" "Rwl WL_IN wl 100" "Cwl wl VSS 10f" "Xrow VSS standin_row"]
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend lines "Vbl$bit bl$bit VSS {vdd}"
        if {$dip && $bit == 7} {
            lappend lines "Vblb$bit blb$bit VSS pwl(0 {vdd} 6n {vdd} 7n {0.9*vdd} 8n {vdd})"
        } else {
            lappend lines "Vblb$bit blb$bit VSS {vdd}"
        }
    }
    lappend lines ".ends row15" ".subckt standin_row VSS"
    for {set bit 0} {$bit < 16} {incr bit} {
        foreach node [list q$bit qb$bit q2_$bit q2b$bit] positive {1 0 1 0} copy {1 1 2 2} {
            if {$node eq $missing} {
                continue
            }
            set written [lindex [expr {$copy == 1 ? $word : $second}] $bit]
            set first [expr {$positive ? $written : 1 - $written}]
            set levels [list [expr {1 - $first}] $first [expr {1 - $first}]]
            if {![lindex $selected $bit]} {
                set levels [list $first $first $first]
            }
            set points [list 0 [lindex $levels 0]]
            foreach pass {1 2} edge $edges {
                set delay 0.5
                foreach entry $delays {
                    lassign $entry which kind when time
                    if {$node eq "$kind$which" && $when == $pass} {
                        set delay $time
                    }
                }
                set before [lindex $points end]
                if {$delay eq "never"} {
                    set after $before
                    set delay 0.5
                } elseif {$delay eq "flip"} {
                    set after [expr {1 - $before}]
                    set delay 0.5
                } else {
                    set after [lindex $levels $pass]
                }
                set start [expr {$edge + $delay}]
                lappend points "${start}n" $before "[expr {$start + 0.01}]n" $after
            }
            set volts ""
            foreach {time level} $points {
                append volts " $time " [expr {$level ? "\{vdd\}" : "0"}]
            }
            lappend lines "V$node $node VSS pwl([string trim $volts])"
        }
    }
    lappend lines ".ends standin_row"
    return [join $lines "\n"]
}

# A delay names its node as the row does: q, qb, q2_ or q2b followed by the bit.
set cases {
    write_known        {{3 q2b 1 1.7} {12 q 2 1.2}}
    write_other_order  {{3 q2b 1 1.2} {12 q 2 1.7}}
    write_high_bit     {{15 qb 2 1.7} {0 q2_ 1 1.2}}
}
foreach {name delays} $cases {
    set figures [run_bench $name benches/write.sp [write_row $delays]]
    expect_within $name $figures settle_ns 1.69 1.72
    expect_within $name $figures disturbed 0 0
}

set figures [run_bench write_short benches/write.sp [write_row {}]]
expect_within write_short $figures settle_ns 0.48 0.51
expect_within write_short $figures droop_pct 0 0

set figures [run_bench write_unflipped benches/write.sp [write_row {{5 q2_ 2 never}}]]
expect_none write_unflipped $figures settle_ns

set figures [run_bench write_late benches/write.sp [write_row {{9 q2b 2 9.95}}]]
expect_none write_late $figures settle_ns

set figures [run_bench write_disturbed benches/write.sp [write_row {{7 q 1 flip}}]]
expect_within write_disturbed $figures disturbed 1 1
expect_within write_disturbed $figures settle_ns 0.48 0.51

set figures [run_bench write_two_disturbed benches/write.sp [write_row {{7 q 1 flip} {13 q2_ 2 flip}}]]
expect_within write_two_disturbed $figures disturbed 2 2

set figures [run_bench write_stays_disturbed benches/write.sp [write_row {{2 q2b 1 flip} {2 q2b 2 never}}]]
expect_within write_stays_disturbed $figures disturbed 1 1

set figures [run_bench write_missing_node benches/write.sp [write_row {} q2b9]]
expect_none write_missing_node $figures settle_ns

set figures [run_bench write_droop benches/write.sp [write_row {} "" 1]]
expect_within write_droop $figures droop_pct 9.9 10.1

# power bench stand-in: constant supply currents and a MATCH that reads a miss or a hit

proc power_row {row_ua driver_ua match} {
    set lines [list ".subckt row15 [row_ports] sl_cell_ff=0" "Irow VDDA VSS ${row_ua}u" "Idriver VDDD VSS ${driver_ua}u"]
    lappend lines "Vmatch MATCH VSS $match" "Xrow VSS standin_row" ".ends row15" ".subckt standin_row VSS"
    for {set bit 0} {$bit < 16} {incr bit} {
        foreach node [list q$bit qb$bit q2_$bit q2b$bit] {
            lappend lines "R$node $node VSS 1meg"
        }
    }
    lappend lines ".ends standin_row"
    return [join $lines "\n"]
}

# Row current counts 16 times and driver current once: 16 x 1.8 V x 100 uA + 1.8 V x 50 uA.
set figures [run_bench power_known benches/power.sp [power_row 100 50 0]]
expect_within power_known $figures row_mw 2.87 2.89
expect_within power_known $figures sl_mw 0.089 0.091
expect_within power_known $figures avg_mw 2.96 2.98

set figures [run_bench power_swapped benches/power.sp [power_row 50 100 0]]
expect_within power_swapped $figures avg_mw 1.61 1.63

set figures [run_bench power_stuck_match benches/power.sp [power_row 100 50 {{vdd}}]]
expect_none power_stuck_match $figures avg_mw

# power bench return order at the pins: every search line falls 0.8 ns ahead of PRE_N, and precharge
# lasts 3.9 ns before the next evaluate. The same deck with PRE_N falling 0.8 ns earlier must show the
# search lines falling with it.
set search_pins {}
for {set bit 0} {$bit < 16} {incr bit} {
    lappend search_pins sl_in$bit slb_in$bit
}
set power_deck [file join $root benches power.sp]
set inserted [join [list ".param vdd=$vdd" $fixture [power_row 100 50 0]] "\n"]
set crossings [pin_crossings power_order $power_deck $inserted $work [concat pre_n $search_pins] 40 $vdd]
expect_order power_order [return_order $crossings pre_n $search_pins] 3 0.8 3.9

set early [regsub {(Vpre pre_src 0 pulse\(0 \{vdd\} 5\.00n 100p 100p )6\.00n} [slurp $power_deck] {\15.20n}]
set early_deck [file join $work power_early.sp]
set channel [open $early_deck w]
puts $channel $early
close $channel
set crossings [pin_crossings power_early $early_deck $inserted $work [concat pre_n $search_pins] 40 $vdd]
expect_order power_early [return_order $crossings pre_n $search_pins] 3 0.0 4.7

if {$failures} {
    puts "$failures bench check(s) failed"
    exit 1
}
puts "every bench check passed"
