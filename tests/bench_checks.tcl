# Shared procedures of the bench measurement checks

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Runs a bench with its includes dropped and the stand-in text put after the title line,
# and returns the figures it printed as name = value.
proc run_standin {name bench inserted work} {
    set deck {}
    foreach line [split [slurp $bench] "\n"] {
        if {[string match ".include*" $line]} {
            continue
        }
        lappend deck $line
        if {[llength $deck] == 1} {
            lappend deck $inserted
        }
    }
    set path [file join $work $name.sp]
    set channel [open $path w]
    puts $channel [join $deck "\n"]
    close $channel
    # run in the work folder, where the benches' wrdata files land
    set caller [pwd]
    cd $work
    catch {exec ngspice -b $path 2>@1} log
    cd $caller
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

proc figure_value {case figures figure} {
    global failures
    if {![dict exists $figures $figure] || ![string is double -strict [dict get $figures $figure]]} {
        puts "FAIL $case: $figure has no number"
        incr failures
        return {}
    }
    return [dict get $figures $figure]
}

proc expect_near {case figures figure want tolerance} {
    global failures
    set got [figure_value $case $figures $figure]
    if {$got eq {}} return
    if {abs($got - $want) > $tolerance} {
        puts "FAIL $case: $figure = $got, expected $want"
        incr failures
    } else {
        puts "ok   $case: $figure = $got"
    }
}

proc expect_within {case figures figure low high} {
    global failures
    set got [figure_value $case $figures $figure]
    if {$got eq {}} return
    if {$got < $low || $got > $high} {
        puts "FAIL $case: $figure = $got, expected $low to $high"
        incr failures
    } else {
        puts "ok   $case: $figure = $got"
    }
}

# A figure that can't be measured must not be printed at all.
proc expect_none {case figures figure} {
    global failures
    if {[dict exists $figures $figure]} {
        puts "FAIL $case: $figure = [dict get $figures $figure] printed, expected none"
        incr failures
    } else {
        puts "ok   $case: no $figure"
    }
}

# Runs a bench's circuit with the stand-in text after its title line and our own transient in place of
# its control block, and returns the times at which each named pin crosses half of vdd, as a dict of
# pin to a list of {rise|fall time}, time in ns.
proc pin_crossings {name bench inserted work pins stop vdd} {
    set deck {}
    set control 0
    foreach line [split [slurp $bench] "\n"] {
        set word [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$word eq ".control"} {
            set control 1
        }
        if {$control} {
            if {$word eq ".endc"} {
                set control 0
            }
            continue
        }
        if {$word in {.include .tran .end}} {
            continue
        }
        lappend deck $line
        if {[llength $deck] == 1} {
            lappend deck $inserted
        }
    }
    set vectors [lmap pin $pins {string cat "v(" $pin ")"}]
    lappend deck ".control" "set num_threads=1" "tran 10p ${stop}n" "wrdata $name.txt $vectors" ".endc" ".end"
    set path [file join $work $name.sp]
    set channel [open $path w]
    puts $channel [join $deck "\n"]
    close $channel
    file delete [file join $work $name.txt]
    set caller [pwd]
    cd $work
    catch {exec ngspice -b $path 2>@1} log
    cd $caller
    set channel [open [file join $work $name.log] w]
    puts $channel $log
    close $channel

    set table [file join $work $name.txt]
    if {![file isfile $table]} {
        error "$name: ngspice wrote no pin table"
    }
    set half [expr {$vdd / 2.0}]
    set crossings [dict create]
    set previous {}
    foreach line [split [slurp $table] "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {$fields eq {}} {
            continue
        }
        if {[llength $fields] != 2 * [llength $pins]} {
            error "$name: a row of the pin table holds [llength $fields] fields"
        }
        set time [expr {1e9 * [lindex $fields 0]}]
        set values [lmap {scale value} $fields {set value}]
        if {$previous ne {}} {
            lassign $previous last_time last_values
            foreach pin $pins before $last_values after $values {
                if {($before - $half) * ($after - $half) < 0 || ($after == $half && $before != $half)} {
                    set when [expr {$last_time + ($time - $last_time) * ($half - $before) / ($after - $before)}]
                    dict lappend crossings $pin [list [expr {$after > $before ? "rise" : "fall"}] $when]
                }
            }
        }
        set previous [list $time $values]
    }
    foreach pin $pins {
        if {![dict exists $crossings $pin]} {
            dict set crossings $pin {}
        }
    }
    return $crossings
}

# The return order in pin crossings: for every fall of the precharge pin, the least time by which the
# search lines that fell since its rise fell ahead of it (negative when one fell after it), and the
# least time that precharge lasts before the next rise. Returns {returns lead precharge}, where
# returns counts the falls that had a search line fall before the next rise.
proc return_order {crossings pre lines} {
    set lead {}
    set precharge {}
    set returns 0
    set events [dict get $crossings $pre]
    for {set index 0} {$index < [llength $events]} {incr index} {
        lassign [lindex $events $index] kind fall
        if {$kind ne "fall" || $index == 0} {
            continue
        }
        set rise [lindex $events [expr {$index - 1}] 1]
        set next [lindex $events [expr {$index + 1}] 1]
        if {$next ne {}} {
            lappend precharge [expr {$next - $fall}]
        }
        set counted 0
        foreach line $lines {
            foreach event [dict get $crossings $line] {
                lassign $event line_kind time
                if {$line_kind eq "fall" && $time > $rise && ($next eq {} || $time < $next)} {
                    lappend lead [expr {$fall - $time}]
                    set counted 1
                }
            }
        }
        incr returns $counted
    }
    if {$lead eq {} || $precharge eq {}} {
        return [list $returns {} {}]
    }
    return [list $returns [tcl::mathfunc::min {*}$lead] [tcl::mathfunc::min {*}$precharge]]
}

proc expect_order {case order returns lead precharge} {
    global failures
    lassign $order got_returns got_lead got_precharge
    if {$got_returns != $returns || $got_lead eq {} || abs($got_lead - $lead) > 0.005 ||
        abs($got_precharge - $precharge) > 0.005} {
        puts "FAIL $case: $got_returns returns, search lines $got_lead ns ahead of PRE_N, precharge\
            $got_precharge ns; expected $returns, $lead and $precharge"
        incr failures
    } else {
        puts [format "ok   %s: %d returns, search lines %.3f ns ahead of PRE_N, precharge %.3f ns" \
            $case $got_returns $got_lead $got_precharge]
    }
}

# A bench run on a stand-in with a stored node left out must not report errors = 0
proc expect_not_clean {case figures} {
    global failures
    set errors [expr {[dict exists $figures errors] ? [dict get $figures errors] : "none"}]
    set clean [expr {$errors ne "none" && $errors == 0}]
    puts "[expr {$clean ? {FAIL} : {ok  }}] $case: errors = $errors[expr {$clean ? { with a stored node missing} : {}}]"
    incr failures $clean
}

# An operation list that the bench generator must refuse
proc expect_refused {case target text work root} {
    global failures
    set path [file join $work $case.txt]
    set channel [open $path w]
    puts $channel $text
    close $channel
    if {[catch {exec tclsh [file join $root scripts gen_cam_bench.tcl] $target $path [file join $work $case.sp]} message]} {
        puts "ok   $case: refused ([lindex [split $message \n] 0])"
    } else {
        puts "FAIL $case: the generator accepted it"
        incr failures
    }
}

# Return order at the pins of a write-then-search bench, through stand-in output stages that turn the
# bench's sources over: in each search every search line of the given columns falls 0.8 ns ahead of PRE_N,
# and precharge lasts at least 4.2 ns.
proc expect_bench_order {case bench standin work bits searches stop} {
    set search_pins {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend search_pins sl_in$bit slb_in$bit
    }
    set inserted [regsub {R1 INB OUT 1k} $standin {B1 OUT VSS v = vdd - v(INB)}]
    set crossings [pin_crossings $case $bench [join [list ".param vdd=1.8" $inserted] "\n"] $work \
        [concat pre_n $search_pins] $stop 1.8]
    expect_order $case [return_order $crossings pre_n $search_pins] $searches 0.8 4.2
}

# A stand-in's MATCH source for one row: high in precharge and for a hit, falling 2 ns into evaluate for a
# miss. searches holds {index cycle hits} for every search; wrong_search {index row} turns one decision over.
proc standin_match {row searches wrong_search} {
    set points {0 1.8}
    foreach search $searches {
        lassign $search index cycle hits
        set hit [lindex $hits $row]
        if {$wrong_search eq [list $index $row]} { set hit [expr {!$hit}] }
        if {!$hit} {
            set fall [expr {$cycle * 10 + 7}]
            lappend points ${fall}n 1.8 [expr {$fall + 0.1}]n 0 [expr {$fall + 3.2}]n 0 [expr {$fall + 3.3}]n 1.8
        }
    }
    return "Vmatch$row MATCH$row VSS pwl([join $points])"
}

# A stand-in's stored nodes, each a source behind 1 ohm so that the bench's initial conditions can
# reach it, holding the given words of a size by size array. wrong {row bit copy} stores that copy's bit
# wrong; the node named missing is left out.
proc standin_nodes {words size missing wrong} {
    set lines {}
    for {set row 0} {$row < $size} {incr row} {
        for {set bit 0} {$bit < $size} {incr bit} {
            set value [expr {([lindex $words $row] >> $bit) & 1}]
            foreach node [list q${row}_$bit qb${row}_$bit q2_${row}_$bit q2b${row}_$bit] copy {a a b b} true {1 0 1 0} {
                if {$node eq $missing} continue
                set level [expr {$true ? $value : 1 - $value}]
                if {$wrong eq [list $row $bit $copy]} { set level [expr {1 - $level}] }
                lappend lines "V$node ${node}_source VSS [expr {$level ? 1.8 : 0}]" "R$node ${node}_source $node 1"
            }
        }
    }
    return $lines
}
