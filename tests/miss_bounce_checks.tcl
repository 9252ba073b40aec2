#!/usr/bin/env tclsh
# Known-answer checks of the miss and bounce benches' measurements, run on stand-in rows

set root [file normalize [file join [file dirname [info script]] ..]]
set here [file join $root tests cases]
set work [file join $root build tests miss_bounce]
file mkdir $work
set failures 0

source [file join $root tests bench_checks.tcl]

proc run_bench {name bench standin case} {
    global root here work
    set inserted [join [list ".param vdd=1.8" [slurp [file join $here $case.sp]] [slurp [file join $here $standin]]] "\n"]
    return [run_standin $name [file join $root benches $bench.sp] $inserted $work]
}

# miss: worst polarity in either order, keeper at ML = VDD - 0.3 V, ratio at the 1.0 V trip
# The stand-in's search lines fall in 0.1 ns, so its compare node passes 25% 25 ps after the
# delayed line passes 50%.
foreach case {miss_order_a miss_order_b} {
    set figures [run_bench $case miss standin_miss.spice $case]
    expect_near $case $figures resolve_ns 1.4 0.01
    expect_near $case $figures keeper_ua 30 0.5
    expect_near $case $figures keeper_ratio 0.24 0.005
    expect_near $case $figures precharge_ns 0.9 0.01
    expect_near $case $figures pre_to_match_ns 0.45 0.01
    expect_near $case $figures off_lag_ns 0.525 0.01
}
set figures [run_bench miss_no_fall miss standin_miss.spice miss_no_fall]
expect_none miss_no_fall $figures resolve_ns
expect_near miss_no_fall $figures keeper_ua 60 1
expect_near miss_no_fall $figures keeper_ratio 0.48 0.01
expect_none miss_no_fall $figures pre_to_match_ns
expect_near miss_no_fall $figures precharge_ns 0.9 0.01

# a return edge missing in one polarity leaves its figure out, and only its figure
set figures [run_bench miss_no_precharge miss standin_miss.spice miss_no_precharge]
expect_none miss_no_precharge $figures precharge_ns
expect_near miss_no_precharge $figures pre_to_match_ns 0.45 0.01
expect_near miss_no_precharge $figures resolve_ns 1.4 0.01
set figures [run_bench miss_no_rematch miss standin_miss.spice miss_no_rematch]
expect_none miss_no_rematch $figures pre_to_match_ns
expect_near miss_no_rematch $figures precharge_ns 0.9 0.01
expect_near miss_no_rematch $figures off_lag_ns 0.525 0.01
set figures [run_bench miss_no_off miss standin_miss.spice miss_no_off]
expect_none miss_no_off $figures off_lag_ns
expect_near miss_no_off $figures precharge_ns 0.9 0.01
expect_near miss_no_off $figures resolve_ns 1.4 0.01

# bounce: least margin over both polarities, peak rail step, flipped storage nodes
set figures [run_bench bounce_order_a bounce standin_bounce.spice bounce_order_a]
expect_near bounce_order_a $figures margin_mv 250 2
expect_near bounce_order_a $figures die_step_mv 180 1
expect_near bounce_order_a $figures flips 3 0
set figures [run_bench bounce_order_b bounce standin_bounce.spice bounce_order_b]
expect_near bounce_order_b $figures margin_mv -50 2
expect_near bounce_order_b $figures die_step_mv 180 1
expect_near bounce_order_b $figures flips 3 0
set figures [run_bench bounce_ground_peak bounce standin_bounce.spice bounce_ground_peak]
expect_near bounce_ground_peak $figures die_step_mv 210 1
set figures [run_bench bounce_garbled bounce standin_bounce_garbled.spice bounce_order_a]
expect_none bounce_garbled $figures margin_mv
expect_none bounce_garbled $figures flips

if {$failures > 0} {
    puts "$failures failed"
    exit 1
}
puts "all passed"
