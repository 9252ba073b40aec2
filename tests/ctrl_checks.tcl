#!/usr/bin/env tclsh
# Checks of the controller bench's figure reading, the reset test and the upset campaign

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
rename ctrl::campaign ctrl::campaign_icarus
set upset_log "FALSE HIT in trial 7, upset of key_a\[3\] in the low half of a search cycle: hit 1\n"
append upset_log "upset coverage, trials on each element by kind of cycle, clock high/low:\n"
append upset_log "key_a                 1/    1     1/    1     1/    1     1/    1\n"
append upset_log "missed: upset of key_a in the low half of search cycles, 1 false hits\n"
append upset_log "upset searches shown: 90, right hits: 60\n"
append upset_log "ctrl.upset_trials = 10400\nctrl.upset_false_hits = 1\nctrl.upset_misses = 75\n"
set canned [dict create \
    cam_ctrl_tb "FAIL a case at 5.00 ns: hit 1\nmissed: a case\nctrl.failures = 1\nctrl.checks = 2400\n" \
    cam_ctrl_reset_tb "ctrl.reset_unknowns = 16\n" \
    cam_ctrl_upset_tb $upset_log]
proc ctrl::simulate {work top rtl params} {
    return [dict get $::canned $top]
}
proc ctrl::campaign {work rtl args} {
    return [dict get $::canned cam_ctrl_upset_tb]
}
set params [file join $root tests cases ctrl_model_params.txt]
set rtl [file join $root rtl cam_ctrl.sv]

set result [ctrl::bench $work $rtl $params]
expect_equal "bench failures" [dict get $result failures] 1
expect_equal "bench checks" [dict get $result checks] 2400
expect_equal "bench reset unknowns" [dict get $result reset_unknowns] 16
expect_equal "bench upset trials" [dict get $result upset_trials] 10400
expect_equal "bench upset false hits" [dict get $result upset_false_hits] 1
expect_equal "bench upset misses" [dict get $result upset_misses] 75
expect_equal "bench report" [dict get $result report] [list "FAIL a case at 5.00 ns: hit 1" "missed: a case" \
    "FALSE HIT in trial 7, upset of key_a\[3\] in the low half of a search cycle: hit 1" \
    "upset coverage, trials on each element by kind of cycle, clock high/low:" \
    "key_a                 1/    1     1/    1     1/    1     1/    1" \
    "missed: upset of key_a in the low half of search cycles, 1 false hits" \
    "upset searches shown: 90, right hits: 60"]

dict set canned cam_ctrl_tb "ctrl.failures = 0\nctrl.checks = 2400\nctrl.reset_unknowns = 0\n"
dict set canned cam_ctrl_reset_tb "the reset test stopped\n"
expect_error "bench with no reset figure" {ctrl::bench $work $rtl $params} "no ctrl.reset_unknowns"

dict set canned cam_ctrl_tb "ctrl.failures = 0\nctrl.checks = 2400\nctrl.checks = 2400\n"
dict set canned cam_ctrl_reset_tb "ctrl.reset_unknowns = 0\n"
expect_error "bench with checks printed twice" {ctrl::bench $work $rtl $params} "2 times"

# Each upset figure missing, repeated or garbled, and one printed by the wrong top
dict set canned cam_ctrl_tb "ctrl.failures = 0\nctrl.checks = 2400\nctrl.upset_misses = 3\n"
foreach {name log words} {
    "no upset false hits" "ctrl.upset_trials = 10400\nctrl.upset_misses = 3\n" "no ctrl.upset_false_hits"
    "no upset trials" "ctrl.upset_false_hits = 0\nctrl.upset_misses = 3\n" "no ctrl.upset_trials"
    "upset misses only from the functional bench" "ctrl.upset_trials = 10400\nctrl.upset_false_hits = 0\n"
        "no ctrl.upset_misses"
    "upset trials printed twice"
        "ctrl.upset_trials = 10400\nctrl.upset_trials = 10400\nctrl.upset_false_hits = 0\nctrl.upset_misses = 3\n"
        "2 times"
    "upset false hits garbled" "ctrl.upset_trials = 10400\nctrl.upset_false_hits = none\nctrl.upset_misses = 3\n"
        "not a count"
    "upset misses with a unit" "ctrl.upset_trials = 10400\nctrl.upset_false_hits = 0\nctrl.upset_misses = 3 misses\n"
        "not a count"
    "upset trials negative" "ctrl.upset_trials = -1\nctrl.upset_false_hits = 0\nctrl.upset_misses = 3\n"
        "not a count"
} {
    dict set canned cam_ctrl_upset_tb [subst -nocommands -novariables $log]
    expect_error "bench with $name" {ctrl::bench $work $rtl $params} $words
}

expect_error "bench with no parameter file" {
    ctrl::bench $work $rtl [file join $work no_such_params.txt]
} "no model parameter file"

rename ctrl::simulate {}
rename ctrl::simulate_icarus ctrl::simulate
rename ctrl::campaign {}
rename ctrl::campaign_icarus ctrl::campaign

# Reset test, clean and with known unknowns

set output [ctrl::simulate $work cam_ctrl_reset_tb $rtl $params]
expect_equal "reset test, clean" [ctrl::figure $output reset_unknowns] 0

# With an unknown reset value the write data's three copies stay unknown until the sweep's first write
# reaches them at the falling edge after the third rising edge: 16 bits in each of the first five samples.
set text [slurp $rtl]
set unreset [file join $work cam_ctrl_unreset.sv]
set count [regsub -all {(VOTED_COPY\(wd_[abc], negedge, rst_q_n, )16'h0000} $text {\116'hxxxx} changed]
expect_equal "reset value taken off the write data" $count 3
spill $unreset $changed
set output [ctrl::simulate $work cam_ctrl_reset_tb $unreset $params]
expect_equal "reset test, write data without reset" [ctrl::figure $output reset_unknowns] 80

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

# Flip list, from a canned RTLIL of a counter, a latch and a byte of which five bits are registered

set rtlil [slurp [file join $root tests cases ctrl_flip_list.il]]
expect_equal "flip list" [ctrl::registers $rtlil] \
    [list {count {0 1 2 3} 4} {flag 0 1} {high_byte {9 12 13 14 15} 8}]
set joined [string map [list "connect \\Q \\high_byte \[7:4\]" "connect \\Q { \\high_byte \[7:6\] \\high_byte \[5:4\] }"] $rtlil]
expect_equal "flip list, a Q joined from two parts" [ctrl::registers $joined] \
    [list {count {0 1 2 3} 4} {flag 0 1} {high_byte {9 12 13 14 15} 8}]
expect_equal "flip list of another module" [lindex [ctrl::registers \
    "[string map {"module \\cam_ctrl" "module \\other"} $rtlil]\nmodule \\cam_ctrl\n  wire \\bit\n  cell \$dff \$1\n    connect \\Q \\bit\n  end\nend\n"] 0] \
    {bit 0 1}
expect_error "flip list, Q on an unnamed wire" {
    ctrl::registers [string map {"connect \\Q \\flag" "connect \\Q \$flag\$5"} $rtlil]
} "not a named variable"
expect_error "flip list, Q on a constant" {
    ctrl::registers [string map {"connect \\Q \\flag" "connect \\Q 1'0"} $rtlil]
} "not a named variable"
expect_error "flip list, a memory" {
    ctrl::registers [string map {"cell \$buf \$10" "cell \$mem_v2 \$10"} $rtlil]
} "is a memory"
expect_error "flip list, a kit cell" {
    ctrl::registers [string map {"cell \$buf \$10" "cell \\sky130_fd_sc_hd__dlrtp_4 \\evaluate_a"} $rtlil]
} "instance of sky130_fd_sc_hd__dlrtp_4"
expect_error "flip list, a process left" {
    ctrl::registers [string map {"cell \$buf \$10" "process \$proc\$1\n  end\n  cell \$buf \$10"} $rtlil]
} "holds a process"
expect_error "flip list, no register" {
    ctrl::registers [string map {"module \\cam_ctrl" "module \\other"} $rtlil]
} "holds no flip-flop or latch"

set targets [file join $work upset_targets.svh]
ctrl::write_targets [ctrl::registers $rtlil] $targets
set text_targets [slurp $targets]
foreach {name pattern} {
    "targets count" {UPSET_ELEMENTS = 3;}
    "targets name" {2: return "high_byte";}
    "targets bits" {2: return 5;}
    "targets contiguous bits" {0: return 0 + k;}
    "targets scattered bits" {2: case (k) 0: return 9; 1: return 12; 2: return 13; 3: return 14; 4: return 15; default: return -1; endcase}
    "targets flip of a vector" {0: begin was = dut.count[index]; dut.count[index] = ~dut.count[index]; now = dut.count[index]; end}
    "targets flip of a scalar" {1: begin was = dut.flag; dut.flag = ~dut.flag; now = dut.flag; end}
} {
    if {[string first $pattern $text_targets] < 0} {
        fail $name "no '$pattern' in $targets"
    } else {
        pass $name "found"
    }
}

# The flip list of the RTL is read without the SYNTHESIS define, so the evaluate and drive latches are there,
# and a register added to a copy of the RTL is listed with it.
set registers [ctrl::flip_list $work $rtl]
set names [lmap register $registers {lindex $register 0}]
foreach name {evaluate_a drive_b key_hold_a mask_hold_b rst_sync_c valid_b write_addr_c} {
    expect_equal "RTL flip list holds $name" [expr {$name in $names}] 1
}
expect_equal "RTL flip list, key_hold_a bits" [lindex [lsearch -inline -index 0 $registers key_hold_a] 1] \
    {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set spare [file join $work cam_ctrl_spare.sv]
set count [regsub {\nendmodule} [slurp $rtl] "\n    logic \[2:0\] spare_q;\n    always_ff @(posedge clk) spare_q <= key\[2:0\];\nendmodule" changed]
expect_equal "spare register added" $count 1
spill $spare $changed
set spare_registers [ctrl::flip_list [file join $work spare] $spare]
expect_equal "flip list with a spare register" [lsearch -inline -index 0 $spare_registers spare_q] {spare_q {0 1 2} 3}
expect_equal "flip list with a spare register, count" [llength $spare_registers] [expr {[llength $registers] + 1}]

# A listed variable that the bench can't assign, or that does not exist, stops the campaign.
foreach {name register} {"a net" {pre_n 0 1} "no such variable" {no_such_q 0 1}} {
    set folder [file join $work targets_[lindex $register 0]]
    file mkdir $folder
    ctrl::write_targets [linsert $registers end $register] [file join $folder upset_targets.svh]
    expect_error "campaign with $name listed" {ctrl::upsets $folder $rtl +trials=8} "iverilog failed"
}

# The campaign's judging, on short runs with one seed, as a dict of its figures, the false hits by kind
# and the lines that list them by element
proc campaign_figures {folder rtl args} {
    set output [ctrl::campaign $folder $rtl +seed=7 {*}$args]
    if {![regexp -line {^upset searches shown: (\d+), right hits: (\d+)$} $output -> shown right]} {
        error "no count of right hits in the campaign's output"
    }
    set pattern {^upset false hits: (\d+) on a row that does not match, (\d+) off the lowest matching row,}
    append pattern { (\d+) in a cycle with no search, (\d+) valid rows the host did not write$}
    if {![regexp -line $pattern $output -> not_matching not_lowest not_search not_written]} {
        error "no false hits by kind in the campaign's output"
    }
    set figures [dict create right $right not_matching $not_matching not_lowest $not_lowest \
        not_search $not_search not_written $not_written \
        missed [regexp -all -line -inline {^missed: .*$} $output]]
    foreach name {trials false_hits misses} {
        dict set figures $name [ctrl::figure $output upset_$name]
    }
    if {$not_matching + $not_lowest + $not_search + $not_written != [dict get $figures false_hits]} {
        error "the false hits by kind do not add up to ctrl.upset_false_hits"
    }
    return $figures
}

proc expect_figures {name figures want} {
    set got {}
    foreach key [dict keys $want] {
        lappend got [dict get $figures $key]
    }
    expect_equal $name $got [dict values $want]
}

proc expect_some {name count} {
    if {$count > 0} {
        pass $name $count
    } else {
        fail $name "none"
    }
}

# A failing case of the RTL itself, kept and printed, but not counted as a failure
proc listed_miss {name detail} {
    puts "missed $name: $detail"
}

# With +no_flips the traffic is the same and nothing is upset, so the clean RTL must show no false hit
# and no miss, a copy that reports the row next to the lowest must turn every right hit into a false
# hit, and a copy whose hit is tied low must turn every one into a miss.
set text [slurp $rtl]
set quiet {+trials=150 +no_flips}
set figures [campaign_figures [file join $work quiet] $rtl {*}$quiet]
set right [dict get $figures right]
expect_figures "campaign without upsets" $figures {trials 0 false_hits 0 misses 0}
if {$right < 200} {
    fail "campaign without upsets, right hits" "$right, expected at least 200"
} else {
    pass "campaign without upsets, right hits" $right
}

set copy [file join $work cam_ctrl_next_row.sv]
set count [regsub {hit_addr = 4'\(i\);} $text {hit_addr = 4'(i) ^ 4'd1;} changed]
expect_equal "hit moved to the next row" $count 1
spill $copy $changed
expect_figures "campaign, hit on the next row" [campaign_figures [file join $work next_row] $copy {*}$quiet] \
    [list false_hits $right misses 0 right 0 not_search 0 not_written 0]

set copy [file join $work cam_ctrl_no_hit.sv]
set count [regsub {assign hit\s*= [^;]*;} $text {assign hit  = 1'b0;} changed]
expect_equal "hit tied low" $count 1
spill $copy $changed
expect_figures "campaign, hit tied low" [campaign_figures [file join $work no_hit] $copy {*}$quiet] \
    [list false_hits 0 misses $right right 0]

set copy [file join $work cam_ctrl_any_cycle.sv]
set count [regsub {assign hits = match_q & valid & \{16\{searched && !select_moved\}\};} $text {assign hits = match_q \& valid;} changed]
expect_equal "hits taken in every cycle" $count 1
spill $copy $changed
expect_some "campaign, hits in every cycle" [dict get [campaign_figures [file join $work any_cycle] $copy {*}$quiet] not_search]

# One round with upsets: every element in every kind of cycle and clock half once. Any false hit fails,
# except one off the lowest matching row from the held key and mask pairs, which is kept as a listed miss.
set round [expr {8 * [llength $registers]}]
set figures [campaign_figures [file join $work round] $rtl +trials=$round]
expect_figures "campaign round" $figures [list trials $round not_matching 0 not_search 0 not_written 0]
expect_some "campaign round, misses" [dict get $figures misses]
set others [lsearch -all -inline -not -regexp [dict get $figures missed] \
    {^missed: upset of (key_hold|mask|mask_hold)_[ab] in the (high|low) half of search cycles,}]
expect_equal "campaign round, false hits from other elements" $others {}
if {[dict get $figures not_lowest] > 0} {
    listed_miss "campaign round, false hits off the lowest matching row" \
        "[dict get $figures not_lowest] from the held key and mask pairs"
} else {
    pass "campaign round, false hits off the lowest matching row" 0
}
expect_error "campaign short of a round" {
    ctrl::campaign [file join $work short] $rtl +seed=7 +trials=[expr {$round - 1}]
} "never upset"

# The planted faults, each on its own copy of the RTL, by the kind of false hit and the elements that
# only they can give. A disagreeing key pair shows the second one only when the searched bit is 0 and a
# row stores a 1 there, about once in a thousand trials, so it gets eight rounds.
foreach {fault rounds kind elements} {
    write_addr_single 1 not_written {write_addr_a}
    slb_key_or 8 not_matching {key_a|key_b|key_hold_a|key_hold_b}
} {
    set folder [file join $work fault_$fault]
    file mkdir [file join $folder rtl]
    file copy -force $rtl [file join $folder rtl cam_ctrl.sv]
    if {[catch {exec patch -s -p1 -d $folder -i [file join $root tests faults $fault.patch]} message]} {
        fail "fault $fault" "the patch does not apply: $message"
        continue
    }
    set figures [campaign_figures $folder [file join $folder rtl cam_ctrl.sv] +trials=[expr {$rounds * $round}]]
    expect_some "fault $fault, false hits of its kind" [dict get $figures $kind]
    expect_some "fault $fault, false hits of $elements" \
        [llength [lsearch -all -regexp [dict get $figures missed] "^missed: upset of ($elements) "]]
}

if {$failures} {
    puts "$failures controller bench check(s) failed"
    exit 1
}
puts "controller bench checks passed"
