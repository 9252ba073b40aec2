#!/usr/bin/env tclsh
# cam_ctrl through the stock OpenROAD flow on sky130hd, into build/flow

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow_reports.tcl]
source [file join $root scripts cone_bench.tcl]

proc fail {message {log {}}} {
    puts "flow: $message"
    if {$log ne "" && ![catch {open $log} channel]} {
        set shown 0
        while {[gets $channel line] >= 0 && $shown < 5} {
            if {[regexp {^(\[ERROR|ERROR:|Error)} $line]} {
                puts $line
                incr shown
            }
        }
        close $channel
    }
    exit 1
}

# Registers held in copies name_a, name_b (and name_c), with their widths and number of copies
set held {
    search 1 2  key 16 2  mask 16 2  evaluate 1 2  drive 1 2  key_hold 16 2  mask_hold 16 2
    rst_sync 2 3  sweeping 1 3  sweep_addr 4 3  write 1 3  sweep_write 1 3  write_addr 4 3
    write_data 16 3  write_cols 16 3  wd 16 3  row_hold 16 3  col_hold 16 3  match 16 3
    searched 1 3  select_moved 1 3  valid 16 3
}

foreach variable {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($variable)] || ![file isdirectory $::env($variable)]} {
        fail "$variable does not name a folder"
    }
}
foreach tool {make openroad yosys ngspice} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the path"
    }
}

# Four cores by default, because the flow and its return cone must finish inside a run's 10 minutes while
# the other benches share the machine; NUM_CORES overrides it
set cores [expr {[info exists ::env(NUM_CORES)] ? $::env(NUM_CORES) : 4}]
set work [file join $root build flow]
file delete -force $work
file mkdir $work

# Yosys writes its temporary files under TMPDIR, which must be a local folder
set ::env(TMPDIR) /tmp
set make [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work]

# Stock flow, synthesis to the routed layout on every core, then fill and the final report on one thread.
# With four threads the final report's timing update crashed in OpenSTA's search (signal 11 in tnsDecr) or
# hung, from one run to the next.
set start [clock seconds]
if {[catch {exec {*}$make NUM_CORES=$cores route >& [file join $work flow.log]}]
        || [catch {exec {*}$make NUM_CORES=1 >>& [file join $work flow.log]}]} {
    fail "the stock flow stopped; see build/flow/flow.log" [file join $work flow.log]
}

# own timing on the extracted layout, and the flip-flop list
if {[catch {exec {*}$make NUM_CORES=$cores run RUN_SCRIPT=[file join $root scripts flow_final.tcl] \
        RUN_LOG_NAME_STEM=7_final_check >& [file join $work final.log]}]} {
    fail "the final timing session stopped; see build/flow/final.log" [file join $work final.log]
}
set seconds [expr {[clock seconds] - $start}]

set reports [file join $work reports sky130hd cam_ctrl base]
set logs [file join $work logs sky130hd cam_ctrl base]

if {[catch {
    foreach check {setup hold} {
        set paths {}
        foreach corner {slow fast} {
            set path [file join $reports final_${check}_$corner.rpt]
            dict set slack $check $corner [flow_worst_slack [list $path]]
            lappend paths $path
        }
        dict set slack $check worst [flow_worst_slack $paths]
    }
    foreach corner {slow fast} {
        dict set required $corner [flow_required_time [file join $reports final_precharge_$corner.rpt]]
    }
    set route [flow_route_violations [file join $logs 5_2_route.json]]
    set flops [flow_read_flops [file join $reports final_flops.rpt]]
} message]} {
    fail $message
}

# the hand-placed delay of the return must survive the flow's buffer removal
if {[catch {flow_read [file join $work results sky130hd cam_ctrl base 6_final.v]} final]
        || ![regexp {clkdlybuf4s25_1\s+return_delay\s} $final]} {
    fail "the final netlist has no return_delay buffer"
}

set problems [flow_check_copies $flops $held]
foreach problem $problems {
    puts "flow: $problem"
}
if {[llength $problems]} {
    fail "a held register has lost a copy in the final netlist"
}

# Return order at transistor level, both corners side by side on one core each
set start [clock seconds]
if {[catch {cone::flow_bench $root $make} cone_figures]} {
    fail "the return cone failed: $cone_figures"
}
set cone_seconds [expr {[clock seconds] - $start}]

set pair_count 0
set triple_count 0
foreach {name width copies} $held {
    if {$copies == 2} { incr pair_count $width } else { incr triple_count $width }
}
puts "flow: $pair_count pairs and $triple_count triples whole in the final netlist, [dict size $flops] flip-flops and latches in all"
puts "flow: finished in $seconds s on $cores cores, and the return cone in $cone_seconds s"
foreach check {setup hold} {
    foreach corner {slow fast} {
        puts "${check}_slack_${corner}_ns = [dict get $slack $check $corner]"
    }
    puts "${check}_slack_ns = [dict get $slack $check worst]"
}
# The precharge check's required time, from the clock source, so that a change of budget shows
foreach corner {slow fast} {
    puts "precharge_required_${corner}_ns = [dict get $required $corner]"
}
puts "route_drc_violations = [dict get $route drc]"
puts "route_antenna_violations = [dict get $route antenna]"
puts "route_violations = [dict get $route total]"
puts "register_pairs = $pair_count"
puts "register_triples = $triple_count"
cone::report $cone_figures
