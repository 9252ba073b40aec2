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
