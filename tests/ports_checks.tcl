#!/usr/bin/env tclsh
# Known-answer checks of the port-capacitance bench, run on stand-in tiles of plain capacitors

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests ports]
file mkdir $work
set failures 0

source [file join $root tests bench_checks.tcl]

# A stand-in tile: 5 fF on WL, 2 fF on each bitline, 3 fF on each search line, 6 fF on ML and
# 1 fF more on ML in the ignore stacks. One stored value adds 1 fF to BL and the other 2 fF to SL,
# through switches on Q; order b swaps which value adds which.
proc standin {order} {
    set bl_gate [expr {$order eq "a" ? "Q" : "QB"}]
    set sl_gate [expr {$order eq "a" ? "QB" : "Q"}]
    return [join [list \
        ".param vdd=1.8" \
        ".model closed sw vt=0.9 ron=1 roff=1e12" \
        ".subckt dck_cell WL BL BLB SL SLB ML Q QB Q2 Q2B VDD VSS" \
        "Cwl WL VSS 5f" "Cbl BL VSS 2f" "Cblb BLB VSS 2f" "Csl SL VSS 3f" "Cslb SLB VSS 3f" "Cml ML VSS 6f" \
        "Sbl BL bl_extra $bl_gate VSS closed" "Cbl_extra bl_extra VSS 1f" \
        "Ssl SL sl_extra $sl_gate VSS closed" "Csl_extra sl_extra VSS 2f" \
        "Cq Q VSS 1p" "Rq Q VSS 1g" "Cqb QB VSS 1p" "Rqb QB VSS 1g" \
        "Cq2 Q2 VSS 1p" "Rq2 Q2 VSS 1g" "Cq2b Q2B VSS 1p" "Rq2b Q2B VSS 1g" \
        ".ends dck_cell" \
        ".subckt ignore_pd ML Q QB Q2 Q2B VSS" "Cml ML VSS 1f" ".ends ignore_pd"] "\n"]
}

foreach order {a b} {
    set figures [run_standin ports_$order [file join $root benches ports.sp] [standin $order] $work]
    expect_near ports_$order $figures wl_ff 5 0.05
    expect_near ports_$order $figures bl_ff 3 0.05
    expect_near ports_$order $figures sl_ff 5 0.05
    expect_near ports_$order $figures sl_mean_ff 4 0.05
    expect_near ports_$order $figures ml_ff 7 0.05
}

# a tile with a port missing must print nothing
set broken [regsub {\.subckt dck_cell WL BL BLB} [standin a] {.subckt dck_cell WL BL}]
set figures [run_standin ports_missing [file join $root benches ports.sp] $broken $work]
foreach figure {wl_ff bl_ff sl_ff sl_mean_ff ml_ff} {
    expect_none ports_missing $figures $figure
}

if {$failures} {
    puts "$failures port bench check(s) failed"
    exit 1
}
puts "port bench checks passed"
