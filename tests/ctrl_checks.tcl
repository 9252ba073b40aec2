#!/usr/bin/env tclsh
# Checks of the controller bench's figure reading and of the reset test

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests ctrl]
file delete -force $work
file mkdir $work
set failures 0

source [file join $root scripts ctrl_bench.tcl]
source [file join $root tests verdicts.tcl]

proc expect_equal {name got want} {
    if {$got ne $want} {
        fail $name "$got, expected $want"
    } else {
        pass $name $got
    }
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Figure reading

set log "missed: a case\nctrl.failures = 3\nctrl.checks = 1200\n"
expect_equal "failures read" [ctrl::figure $log failures] 3
expect_equal "checks read" [ctrl::figure $log checks] 1200
expect_equal "figure among other lines" [ctrl::figure "ctrl.checks_made = 7\nctrl.checks = 12 \n" checks] 12
expect_error "figure missing" {ctrl::figure $log reset_unknowns} "no ctrl.reset_unknowns"
expect_error "figure only as a longer name" {ctrl::figure "ctrl.failures_total = 0\n" failures} "no ctrl.failures"
expect_error "figure garbled" {ctrl::figure "ctrl.failures = 3x\n" failures} "not a count"
expect_error "figure with a unit" {ctrl::figure "ctrl.checks = 1200 checks\n" checks} "not a count"
expect_error "figure negative" {ctrl::figure "ctrl.failures = -1\n" failures} "not a count"
expect_error "figure empty" {ctrl::figure "ctrl.failures = \n" failures} "not a count"
expect_error "figure printed twice" {ctrl::figure "ctrl.failures = 0\nctrl.failures = 0\n" failures} "2 times"

# The bench's figures, from canned simulator output: each figure must come from its own log.
rename ctrl::simulate ctrl::simulate_icarus
set canned [dict create \
    cam_ctrl_tb "FAIL a case at 5.00 ns: hit 1\nmissed: a case\nctrl.failures = 1\nctrl.checks = 2400\n" \
    cam_ctrl_reset_tb "ctrl.reset_unknowns = 16\n"]
proc ctrl::simulate {work top rtl params} {
    return [dict get $::canned $top]
}
set params [file join $root tests cases ctrl_model_params.txt]
set rtl [file join $root rtl cam_ctrl.sv]

set result [ctrl::bench $work $rtl $params]
expect_equal "bench failures" [dict get $result failures] 1
expect_equal "bench checks" [dict get $result checks] 2400
expect_equal "bench reset unknowns" [dict get $result reset_unknowns] 16
expect_equal "bench report" [dict get $result report] [list "FAIL a case at 5.00 ns: hit 1" "missed: a case"]

dict set canned cam_ctrl_tb "ctrl.failures = 0\nctrl.checks = 2400\nctrl.reset_unknowns = 0\n"
dict set canned cam_ctrl_reset_tb "the reset test stopped\n"
expect_error "bench with no reset figure" {ctrl::bench $work $rtl $params} "no ctrl.reset_unknowns"

dict set canned cam_ctrl_tb "ctrl.failures = 0\nctrl.checks = 2400\nctrl.checks = 2400\n"
dict set canned cam_ctrl_reset_tb "ctrl.reset_unknowns = 0\n"
expect_error "bench with checks printed twice" {ctrl::bench $work $rtl $params} "2 times"

expect_error "bench with no parameter file" {
    ctrl::bench $work $rtl [file join $work no_such_params.txt]
} "no model parameter file"

rename ctrl::simulate {}
rename ctrl::simulate_icarus ctrl::simulate

# Reset test, clean and with known unknowns

set output [ctrl::simulate $work cam_ctrl_reset_tb $rtl $params]
expect_equal "reset test, clean" [ctrl::figure $output reset_unknowns] 0

# Without its reset the row toggle stays unknown, so all 16 wordlines are unknown in each of the 96 samples.
set text [slurp $rtl]
set unreset [file join $work cam_ctrl_unreset.sv]
set count [regsub {\n\s*row_fall <= 16'h0000;} $text {} changed]
expect_equal "reset taken off the row toggle" $count 1
spill $unreset $changed
set output [ctrl::simulate $work cam_ctrl_reset_tb $unreset $params]
expect_equal "reset test, row toggle without reset" [ctrl::figure $output reset_unknowns] 1536

# An undriven hit is unknown in each of the 96 samples.
set undriven [file join $work cam_ctrl_undriven.sv]
set count [regsub {\n\s*assign hit\s*= [^;]*;} $text {} changed]
expect_equal "hit left undriven" $count 1
spill $undriven $changed
set output [ctrl::simulate $work cam_ctrl_reset_tb $undriven $params]
expect_equal "reset test, undriven hit" [ctrl::figure $output reset_unknowns] 96

# Missing and garbled inputs

expect_error "missing parameter file" {
    ctrl::simulate $work cam_ctrl_reset_tb $rtl [file join $work no_such_params.txt]
} "vvp failed"
set garbled [file join $work garbled_params.txt]
spill $garbled [string map {"trip_v 0.9" "trip_v 0.9 V"} [slurp $params]]
expect_error "garbled parameter file" {ctrl::simulate $work cam_ctrl_reset_tb $rtl $garbled} "vvp failed"
set broken [file join $work cam_ctrl_broken.sv]
spill $broken [string map {endmodule {}} $text]
expect_error "RTL that does not compile" {ctrl::simulate $work cam_ctrl_reset_tb $broken $params} "iverilog failed"

if {$failures} {
    puts "$failures controller bench check(s) failed"
    exit 1
}
puts "controller bench checks passed"
