#!/usr/bin/env tclsh
# Known-answer checks of the flow's report reading, on small reports in tests/cases

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root scripts flow_reports.tcl]
source [file join $root scripts limits.tcl]
source [file join $root tests known_answers.tcl]

set passed 0
set failed 0

proc expect_error {name script} {
    if {[catch {uplevel 1 $script} message]} {
        puts "ok   $name: $message"
        incr ::passed
    } else {
        puts "FAIL $name: read '$message' where it must fail"
        incr ::failed
    }
}

# slack: the least of every path, in either order of paths and of reports
expect slack_met_first {flow_worst_slack [list [case flow_slack_a.rpt]]} -0.375
expect slack_violated_first {flow_worst_slack [list [case flow_slack_b.rpt]]} -0.375
expect slack_one_path {flow_worst_slack [list [case flow_slack_met.rpt]]} 0.125
expect slack_reports_forward {flow_worst_slack [list [case flow_slack_met.rpt] [case flow_slack_b.rpt]]} -0.375
expect slack_reports_backward {flow_worst_slack [list [case flow_slack_b.rpt] [case flow_slack_met.rpt]]} -0.375
expect_error slack_missing {flow_worst_slack [list [case flow_slack_met.rpt] [case flow_slack_absent.rpt]]}
expect_error slack_no_path {flow_worst_slack [list [case flow_slack_none.rpt]]}
expect_error slack_garbled {flow_worst_slack [list [case flow_slack_garbled.rpt]]}
expect_error slack_cut {flow_worst_slack [list [case flow_slack_cut.rpt]]}
expect_error slack_nothing_given {flow_worst_slack {}}

# limits of the rows that the constraints take, from a configuration and the file it includes
set limits [case limits_project.toml]
expect limit_own_row {row_limit $limits precharge max $root} 1.5
expect limit_min {row_limit $limits pre_to_match min $root} 0.35
expect limit_max_beside_min {row_limit $limits pre_to_match max $root} 4
expect limit_included_row {row_limit $limits resolve max $root} 3.0
expect_error limit_missing_row {row_limit $limits off_lag max $root}
expect_error limit_missing_key {row_limit $limits precharge min $root}
expect_error limit_twice {row_limit $limits twice max $root}
expect_error limit_garbled {row_limit $limits garbled max $root}
expect_error limit_missing_file {row_limit [case limits_absent.toml] precharge max $root}
expect limit_project_rows {list [row_limit [file join $root signoff ocotillo.toml] precharge max] \
    [row_limit [file join $root signoff ocotillo.toml] resolve max]} {1.5 3.0}

# required time of the precharge check: the first path's, which the arrival does not replace
expect required_time {flow_required_time [case flow_precharge.rpt]} 4.774
expect_error required_garbled {flow_required_time [case flow_precharge_garbled.rpt]}
expect_error required_missing_line {flow_required_time [case flow_precharge_no_required.rpt]}
expect_error required_no_path {flow_required_time [case flow_slack_none.rpt]}
expect_error required_missing {flow_required_time [case flow_precharge_absent.rpt]}

# routing: the final value of each metric, not an iteration's or an earlier check's
expect route_drc {dict get [flow_route_violations [case flow_route.json]] drc} 2
expect route_antenna {dict get [flow_route_violations [case flow_route.json]] antenna} 1
expect route_total {dict get [flow_route_violations [case flow_route.json]] total} 3
expect_error route_no_drc {flow_route_violations [case flow_route_no_drc.json]}
expect_error route_garbled {flow_route_violations [case flow_route_garbled.json]}
expect_error route_missing {flow_route_violations [case flow_route_absent.json]}

# held registers: pairs and triples
set pairs {search 1 2 key 2 2}
expect pairs_whole {flow_check_copies [flow_read_flops [case flow_flops_whole.rpt]] $pairs} {}
expect pairs_merged {flow_check_copies [flow_read_flops [case flow_flops_merged.rpt]] $pairs} \
    {{key_b[1] has no flip-flop}}
expect pairs_shared {flow_check_copies [flow_read_flops [case flow_flops_shared.rpt]] $pairs} \
    {{search_a and search_b share flip-flop search_b$_DFF_PN0_} {search_a and search_b share output net search_a}}
expect pairs_prefix {flow_bit_flops [flow_read_flops [case flow_flops_prefix.rpt]] {key_a[1]}} {}
expect pairs_net_name {flow_bit_flops [flow_read_flops [case flow_flops_whole.rpt]] {key_b[1]}} \
    {{key_b[1]$_DFFE_PN0P_}}
set triples {valid 2 3 sweeping 1 3}
expect triples_whole {flow_check_copies [flow_read_flops [case flow_flops_triple_whole.rpt]] $triples} {}
expect triples_third_merged {flow_check_copies [flow_read_flops [case flow_flops_triple_merged.rpt]] $triples} \
    {{valid_c[1] has no flip-flop} {sweeping_b and sweeping_c have no flip-flop}}
expect triples_third_shared {flow_check_copies [flow_read_flops [case flow_flops_triple_shared.rpt]] $triples} \
    {{valid_a[0] and valid_c[0] share flip-flop valid_c[0]$_DFF_PN0_} {valid_a[0] and valid_c[0] share output net valid_a[0]}}
expect_error pairs_garbled {flow_read_flops [case flow_flops_garbled.rpt]}
expect_error pairs_empty {flow_read_flops [case flow_flops_empty.rpt]}
expect_error pairs_missing {flow_read_flops [case flow_flops_absent.rpt]}

puts "flow: $passed passed, $failed failed"
exit [expr {$failed > 0}]
