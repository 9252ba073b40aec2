#!/usr/bin/env tclsh
# Parameters of the real-number model, from block simulations at one corner

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # DC tables and the AC grid of the matchline capacitance, in volts
    variable table_step 0.01
    variable bias_step 0.05

    # The capacitance is read at 10 GHz, above the bandwidth of the sense's keeper loop. At low frequency
    # the keeper's lag behind the first inverter reads as a large capacitance near the trip, which a
    # matchline falling in a few hundred picoseconds never sees.
    variable probe_hz 1e10

    # end of the window in which the compare current must settle; the miss bench's search starts at 5 ns
    variable search_end_ns 15.0
}

# Files

proc model::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc model::spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# SPICE text

# Continuation lines joined onto the line they continue
proc model::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# One subcircuit of a netlist, renamed, with ports added after its own (before any parameters)
proc model::derive {text subckt name ports} {
    set out {}
    set inside 0
    set found 0
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [string equal -nocase [lindex $words 1] $subckt]} {
            incr found
            set inside 1
            set header [list .subckt $name]
            set added 0
            foreach word [lrange $words 2 end] {
                if {!$added && [string first = $word] >= 0} {
                    lappend header {*}$ports
                    set added 1
                }
                lappend header $word
            }
            if {!$added} {
                lappend header {*}$ports
            }
            lappend out [join $header " "]
            continue
        }
        if {$inside && [string equal -nocase [lindex $words 0] .ends]} {
            lappend out ".ends $name"
            set inside 0
            continue
        }
        if {$inside} {
            lappend out $line
        }
    }
    if {$found != 1 || $inside} {
        error "found $found complete subcircuits named $subckt"
    }
    return [join $out \n]
}

# The logical line of one instance, by name; it must appear exactly once
proc model::instance_index {lines instance} {
    set index -1
    set count 0
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {[string equal -nocase [lindex [regexp -all -inline {\S+} [lindex $lines $i]] 0] $instance]} {
            set index $i
            incr count
        }
    }
    if {$count != 1} {
        error "instance $instance appears $count times"
    }
    return $index
}

# One instance's connection to a net moved to another net
proc model::rewire {text instance old new} {
    set lines [logical_lines $text]
    set index [instance_index $lines $instance]
    set words [regexp -all -inline {\S+} [lindex $lines $index]]
    set positions [lsearch -all -nocase -exact $words $old]
    if {[llength $positions] != 1} {
        error "instance $instance connects to $old [llength $positions] times"
    }
    lset words [lindex $positions 0] $new
    lset lines $index [join $words " "]
    return [join $lines \n]
}

# One instance pointed at another subcircuit, with nets added in front of the subcircuit's name
proc model::retarget {text instance subckt nets} {
    set lines [logical_lines $text]
    set index [instance_index $lines $instance]
    set words [regexp -all -inline {\S+} [lindex $lines $index]]
    set last -1
    for {set i 1} {$i < [llength $words]} {incr i} {
        if {[string first = [lindex $words $i]] < 0} {
            set last $i
        }
    }
    if {$last < 2} {
        error "instance $instance has no subcircuit name"
    }
    set words [lreplace $words $last $last {*}$nets $subckt]
    lset lines $index [join $words " "]
    return [join $lines \n]
}

# The miss bench's circuit without its title, includes and control block
proc model::miss_circuit {text} {
    set out {}
    set lines [split $text \n]
    foreach line [lrange $lines 1 end] {
        if {[string match -nocase .control* $line]} {
            return [join $out \n]
        }
        if {[string match -nocase .include* $line]} {
            continue
        }
        lappend out $line
    }
    error "the miss bench has no control block"
}

# Every PWL source held at the level of its first edge. The miss bench returns its search lines and
# PRE_N after 10 ns, and a slow search line (a weak driver at ss_cold) has not settled by then.
proc model::first_edge_only {text} {
    set out {}
    foreach line [logical_lines $text] {
        set start [string first "pwl(" [string tolower $line]]
        if {$start < 0} {
            lappend out $line
            continue
        }
        set open [expr {$start + 3}]
        set depth 0
        set close -1
        for {set i $open} {$i < [string length $line]} {incr i} {
            switch -- [string index $line $i] {
                ( - \{ { incr depth }
                ) - \} {
                    incr depth -1
                    if {$depth == 0} {
                        set close $i
                        break
                    }
                }
            }
        }
        if {$close < 0} {
            error "unbalanced pwl: $line"
        }
        set points [regexp -all -inline {\S+} [string range $line [expr {$open + 1}] [expr {$close - 1}]]]
        if {[llength $points] % 2 || [llength $points] < 2} {
            error "pwl with an odd number of values: $line"
        }
        set kept [lrange $points 0 1]
        foreach {time value} [lrange $points 2 end] {
            lappend kept $time $value
            if {$value ne [lindex $kept end-2]} {
                break
            }
        }
        lappend out "[string range $line 0 $open][join $kept " "][string range $line $close end]"
    }
    return [join $out \n]
}

# ngspice

# Runs a deck in its own folder, writes its log beside it, and returns its output. Any error line fails
# the run, because ngspice in batch mode exits 0 after most of them.
proc model::ngspice {deck} {
    set here [pwd]
    cd [file dirname $deck]
    set status [catch {exec ngspice -b [file tail $deck] 2>@1} output options]
    cd $here
    spill [file rootname $deck].log $output
    if {$status && [lindex [dict get $options -errorcode] 0] ne "NONE"} {
        error "ngspice failed on [file tail $deck]: [lindex [split $output \n] end]"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error|aborted|singular matrix|timestep too small} $line]} {
            error "ngspice on [file tail $deck]: [string trim $line]"
        }
    }
    return $output
}

# Every "name = number" line of a run's output
proc model::figures {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc model::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "$name is not a number: $value"
    }
    return $value
}

# A wrdata file with vector names: a dict of columns by name, the first column being the scale
proc model::read_table {path} {
    set lines {}
    foreach line [split [slurp $path] \n] {
        if {[string trim $line] ne ""} {
            lappend lines [regexp -all -inline {\S+} $line]
        }
    }
    if {[llength $lines] < 3} {
        error "$path holds no table"
    }
    set names [lindex $lines 0]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 0
    foreach values [lrange $lines 1 end] {
        incr row
        if {[llength $values] != [llength $names]} {
            error "$path: row $row has [llength $values] values for [llength $names] names"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "$path: row $row holds $value"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# The "capacitance BIAS FARADS" lines of the AC sweep, sorted by bias
proc model::capacitance_curve {output} {
    set points {}
    foreach line [split $output \n] {
        if {[regexp {^capacitance (\S+) (\S+)\s*$} $line -> bias farads]} {
            if {![string is double -strict $bias] || ![string is double -strict $farads]} {
                error "garbled capacitance line: $line"
            }
            lappend points [list $bias $farads]
        }
    }
    if {[llength $points] < 2} {
        error "the AC sweep printed [llength $points] capacitances"
    }
    return [lsort -real -index 0 $points]
}

# Measurements

# Linear interpolation in a rising x
proc model::interpolate {xs ys x} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "interpolation needs two equal lists of at least two points"
    }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        if {[lindex $xs $i] <= [lindex $xs [expr {$i - 1}]]} {
            error "interpolation points do not rise at [lindex $xs $i]"
        }
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x lies outside [lindex $xs 0] to [lindex $xs end]"
    }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x0 [lindex $xs [expr {$i - 1}]]
        set x1 [lindex $xs $i]
        if {$x <= $x1} {
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

# Mean of a piecewise-linear curve between two abscissas: the charge over the swing for C(V)
proc model::mean_between {points low high} {
    if {$high <= $low} {
        error "mean over an empty range $low to $high"
    }
    set points [lsort -real -index 0 $points]
    set xs {}
    set ys {}
    foreach point $points {
        lappend xs [lindex $point 0]
        lappend ys [lindex $point 1]
    }
    set edges [list $low]
    foreach x $xs {
        if {$x > $low && $x < $high} {
            lappend edges $x
        }
    }
    lappend edges $high
    set area 0.0
    for {set i 1} {$i < [llength $edges]} {incr i} {
        set a [lindex $edges [expr {$i - 1}]]
        set b [lindex $edges $i]
        set area [expr {$area + ($b - $a) * ([interpolate $xs $ys $a] + [interpolate $xs $ys $b]) / 2.0}]
    }
    return [expr {$area / ($high - $low)}]
}

# Time of a current step that removes the same charge by the end of the window as the measured current
proc model::equivalent_step {end charge current} {
    if {$current <= 0} {
        error "no current at the end of the window ($current A)"
    }
    return [expr {$end - $charge / $current}]
}

# The slower of the two stored polarities
proc model::worst {first second} {
    return [expr {$first > $second ? $first : $second}]
}

proc model::error_pct {value reference} {
    if {$reference <= 0} {
        error "reference $reference is not positive"
    }
    return [expr {100.0 * abs($value - $reference) / $reference}]
}

# Decks

# Project files that the decks read; a test swaps in stand-ins
proc model::files {header netlist} {
    variable root
    return [dict create header $header netlist $netlist \
                fixtures [file join $root benches fixtures.spice] \
                row [file join $root netlist cam_row.spice] \
                critical_row [file join $root netlist row15.spice] \
                miss [file join $root benches miss.sp]]
}

proc model::includes {files} {
    return [join [list ".include [dict get $files header]" ".include [dict get $files netlist]" \
                      ".include [dict get $files fixtures]"] \n]
}

# Storage nodes of a row instance holding alternate bits, bit 0 at first
proc model::stored_word {instance first bits} {
    set levels {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set value [expr {($bit + $first) % 2}]
        set high [expr {$value ? "{vdd}" : "0"}]
        set low [expr {$value ? "0" : "{vdd}"}]
        lappend levels "v($instance.q$bit)=$high v($instance.qb$bit)=$low v($instance.q2_$bit)=$high v($instance.q2b$bit)=$low"
    }
    return $levels
}

# Row and blocks on a swept matchline: capacitance, current tables and the sense's trip
proc model::matchline_deck {files vdd} {
    variable table_step
    variable bias_step
    variable probe_hz

    set row [derive [slurp [dict get $files row]] cam_row cam_row_ml ML]
    set bits 16
    set nodeset [stored_word xrow 0 $bits]
    set biases {}
    for {set step 0} {$step * $bias_step < $vdd - 1e-9} {incr step} {
        lappend biases [format %.3f [expr {$step * $bias_step}]]
    }
    lappend biases [format %.3f $vdd]
    set half [expr {$vdd / 2.0}]
    set zeros [lrepeat [expr {2 * $bits}] 0]
    set highs [lrepeat [expr {2 * $bits}] vdd]

    return [join [list \
        "* matchline blocks for the model" \
        [includes $files] \
        $row \
        "" \
        "VDD vdd 0 {vdd}" \
        "" \
        "* row on a biased matchline: search lines low, wordline low, bitlines high, precharge off" \
        "VRML rml 0 dc {vdd} ac 1" \
        "Xrow 0 $zeros $highs rmatch vdd vdd 0 rml cam_row_ml" \
        "XRLOAD rmatch vdd 0 bench_load" \
        ".nodeset [join $nodeset { }]" \
        "" \
        "* blocks on one swept matchline, each current read alone" \
        "VKML kml 0 {vdd}" \
        "XKS kml vdd kmatch vdd 0 ml_sense" \
        "EPD pml 0 kml 0 1" \
        "XPD 0 vdd vdd 0 vdd pml vdd 0 vdd 0 vdd 0 dck_cell" \
        "EIG iml 0 kml 0 1" \
        "XIG iml vdd 0 0 vdd 0 ignore_pd" \
        "EPR cml 0 kml 0 1" \
        "XPR cml 0 cmatch vdd 0 ml_sense" \
        "" \
        ".control" \
        "set num_threads=1" \
        "dc VKML 0 $vdd $table_step" \
        "let keeper = i(VKML)" \
        "let compare = -i(EPD)" \
        "let ignore = -i(EIG)" \
        "let precharge = i(EPR)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata matchline_tables.txt keeper compare ignore precharge" \
        "meas dc trip when v(xks.sense)=$half fall=1" \
        "echo \"trip_v = \$&trip\"" \
        "let lowest = trip - $bias_step" \
        "set lowest = \"\$&lowest\"" \
        "foreach bias $biases" \
        "  if \$bias ge \$lowest" \
        "    alter VRML dc = \$bias" \
        "    ac lin 1 $probe_hz $probe_hz" \
        "    let farads = imag(i(VRML))/(2*pi*$probe_hz)" \
        "    echo \"capacitance \$bias \$&farads\"" \
        "    destroy" \
        "  end" \
        "end" \
        ".endc" \
        ".end" \
        ""] \n]
}

# Bit 0 of a row discharging the row's own matchline from a sharp search edge. The sense is timed on a
# real row rather than on an ideal ramp, because a ramp hides the keeper's lag and the first inverter's
# kick back onto ML, which slow ML just after the trip.
proc model::sense_deck {files vdd trip} {
    set row [derive [slurp [dict get $files row]] cam_row cam_row_ml ML]
    set bits 16
    set search [concat [lrepeat $bits 0] sslb0 [lrepeat [expr {$bits - 1}] 0]]
    set highs [lrepeat [expr {2 * $bits}] vdd]
    set word [join [stored_word xsense 1 $bits] " "]
    set half [expr {$vdd / 2.0}]

    return [join [list \
        "* sense delay for the model" \
        [includes $files] \
        $row \
        "" \
        "VDD vdd 0 {vdd}" \
        "VSSLB0 sslb0 0 pwl(0 0 1n 0 1.01n $vdd)" \
        "Xsense 0 $search $highs smatch vdd vdd 0 sml cam_row_ml" \
        "* capture flop input and wire, as in the miss bench" \
        "XSLOAD smatch vdd 0 bench_load" \
        "CSWIRE smatch 0 10f" \
        ".ic v(sml)=$vdd $word" \
        ".nodeset $word" \
        "" \
        ".control" \
        "set num_threads=1" \
        "tran 2p 3n" \
        "meas tran sense_from when v(sml)=$trip fall=1" \
        "meas tran sense_to when v(smatch)=$half fall=1" \
        "echo \"sense_from = \$&sense_from\"" \
        "echo \"sense_to = \$&sense_to\"" \
        ".endc" \
        ".end" \
        ""] \n]
}

# Row 15 in the miss bench's search with bit 0's pull-down on its own held matchline, both polarities
proc model::search_deck {files vdd trip} {
    variable search_end_ns

    set row [derive [slurp [dict get $files row]] cam_row cam_row_split ML0]
    set row [rewire $row Xb0 ml ML0]
    set critical [derive [slurp [dict get $files critical_row]] row15 row15_split ML0]
    set critical [retarget $critical Xrow cam_row_split ML0]
    set circuit [first_edge_only [miss_circuit [slurp [dict get $files miss]]]]
    set circuit [retarget $circuit X15 row15_split hold]

    set half [expr {$vdd / 2.0}]
    set hold [expr {($vdd + $trip) / 2.0}]
    set end [format %.4gn $search_end_ns]
    set stop [format %.4gn [expr {$search_end_ns + 0.1}]]
    set late [format %.4gn [expr {$search_end_ns - 0.5}]]
    set early [format %.4gn [expr {$search_end_ns - 1.0}]]

    set control [list ".control" "set num_threads=1" "save pre_n sl0_in slb0_in x15.sl0 x15.slb0 vhold#branch"]
    foreach stored {1 0} line {slb0 sl0} {
        lappend control \
            "alterparam stored0=$stored" \
            "reset" \
            "tran 20p $stop" \
            "let drawn = -i(VHOLD)" \
            "let charge = integ(drawn)" \
            "meas tran pre$stored when v(pre_n)=$half rise=1" \
            "meas tran line$stored when v(${line}_in)=$half rise=1" \
            "meas tran far$stored when v(x15.$line)=$half rise=1" \
            "meas tran start$stored find charge at=\$&pre$stored" \
            "meas tran total$stored find charge at=$end" \
            "meas tran late$stored avg drawn from=$late to=$end" \
            "meas tran early$stored avg drawn from=$early to=$late" \
            "echo \"pre_$stored = \$&pre$stored\"" \
            "echo \"line_$stored = \$&line$stored\"" \
            "echo \"far_$stored = \$&far$stored\"" \
            "echo \"charge_$stored = \$&total$stored\"" \
            "echo \"start_$stored = \$&start$stored\"" \
            "echo \"late_$stored = \$&late$stored\"" \
            "echo \"early_$stored = \$&early$stored\""
    }
    lappend control ".endc" ".end" ""

    return [join [list \
        "* search-line delays for the model" \
        [includes $files] \
        $row \
        $critical \
        $circuit \
        "" \
        "* bit 0's matchline, held midway between VDD and the trip" \
        "VHOLD hold 0 $hold" \
        "" \
        {*}$control] \n]
}

# The miss bench itself, with the corner's models and cells
proc model::transistor_deck {files} {
    variable root
    set lines [split [slurp [dict get $files miss]] \n]
    set text [join [linsert $lines 1 ".include [dict get $files header]" ".include [dict get $files netlist]"] \n]
    return [string map [list {$ROOT} $root] $text]
}

# Parameters

# Every parameter from the block simulations, written as decks and logs into folder
proc model::measure {files vdd folder} {
    variable search_end_ns
    file mkdir $folder

    # matchline; a table left by an earlier run must not stand in for this one's
    set deck [file join $folder model_matchline.sp]
    file delete [file join $folder matchline_tables.txt]
    spill $deck [matchline_deck $files $vdd]
    set output [ngspice $deck]
    set found [figures $output]
    set trip [figure $found trip_v]
    set c_ml [expr {1e15 * abs([mean_between [capacitance_curve $output] $trip $vdd])}]
    if {$c_ml <= 0} {
        error "the matchline capacitance is $c_ml fF"
    }

    set tables [read_table [file join $folder matchline_tables.txt]]
    foreach name {keeper compare ignore precharge} {
        if {![dict exists $tables $name]} {
            error "matchline_tables.txt has no column $name"
        }
    }
    set voltages [lindex [dict values $tables] 0]
    if {abs([lindex $voltages 0]) > 1e-6 || abs([lindex $voltages end] - $vdd) > 1e-6} {
        error "the current tables span [lindex $voltages 0] to [lindex $voltages end] V, not 0 to $vdd V"
    }

    # sense
    set deck [file join $folder model_sense.sp]
    spill $deck [sense_deck $files $vdd $trip]
    set found [figures [ngspice $deck]]
    set sense [expr {1e12 * ([figure $found sense_to] - [figure $found sense_from])}]

    # search lines
    set deck [file join $folder model_search.sp]
    spill $deck [search_deck $files $vdd $trip]
    set found [figures [ngspice $deck]]
    set end [expr {$search_end_ns * 1e-9}]
    foreach stored {1 0} name {search_slb_ps search_sl_ps} {
        set late [figure $found late_$stored]
        set early [figure $found early_$stored]
        if {abs($late - $early) > 0.01 * abs($late)} {
            error "the compare current has not settled by the end of the window ($early A, then $late A)"
        }
        set charge [expr {[figure $found charge_$stored] - [figure $found start_$stored]}]
        set step [equivalent_step $end $charge $late]
        set line [figure $found line_$stored]
        dict set result $name [expr {1e12 * ($step - $line)}]
        dict set result offset_$stored [expr {1e12 * ($line - [figure $found pre_$stored])}]
        dict set result far_$stored [expr {1e12 * ([figure $found far_$stored] - $line)}]
    }

    dict set result vdd_v $vdd
    dict set result c_ml_ff $c_ml
    dict set result trip_v $trip
    dict set result sense_ps $sense
    dict set result offset_ps [worst [dict get $result offset_1] [dict get $result offset_0]]
    dict set result voltages $voltages
    foreach name {keeper compare ignore precharge} {
        dict set result $name [dict get $tables $name]
    }
    return $result
}

proc model::write_parameters {path parameters corner} {
    set lines [list \
        "# ocotillo-match model parameters, $corner" \
        "# Written by scripts/model_params.tcl from block simulations; do not edit." \
        "# In the miss bench the search lines reach their pins [format %.1f [dict get $parameters offset_ps]] ps after pre_n," \
        "# and the far cell's SL and SLB cross 50% [format %.1f [dict get $parameters far_0]] and\
            [format %.1f [dict get $parameters far_1]] ps after their pins."]
    foreach {key format} {vdd_v %.4f c_ml_ff %.3f trip_v %.5f sense_ps %.2f search_sl_ps %.2f search_slb_ps %.2f} {
        lappend lines "$key [format $format [dict get $parameters $key]]"
    }
    set voltages [dict get $parameters voltages]
    lappend lines "points [llength $voltages]" "# row V keeper_ua compare_ua ignore_ua precharge_ua"
    for {set i 0} {$i < [llength $voltages]} {incr i} {
        set row [list row [format %.4f [lindex $voltages $i]]]
        foreach name {keeper compare ignore precharge} {
            lappend row [format %.6g [expr {1e6 * [lindex [dict get $parameters $name] $i]}]]
        }
        lappend lines [join $row " "]
    }
    spill $path "[join $lines \n]\n"
}

# The inputs that signoff hands a command bench
proc model::signoff_inputs {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file isfile $::env($name)]} {
            error "$name names no file: $::env($name)"
        }
    }
    if {![string is double -strict $::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not a number: $::env(SIGNOFF_VDD)"
    }
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unnamed corner"}]
    return [dict create header [file normalize $::env(SIGNOFF_HEADER)] \
                netlist [file normalize $::env(SIGNOFF_NETLIST)] vdd $::env(SIGNOFF_VDD) corner $corner]
}

# tclsh scripts/model_params.tcl FILE writes the parameter file alone, with its decks beside it
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/model_params.tcl FILE"
        exit 2
    }
    set path [file normalize [lindex $argv 0]]
    if {[catch {
        set inputs [model::signoff_inputs]
        set files [model::files [dict get $inputs header] [dict get $inputs netlist]]
        set parameters [model::measure $files [dict get $inputs vdd] [file dirname $path]]
        model::write_parameters $path $parameters [dict get $inputs corner]
    } problem]} {
        puts stderr "model_params: $problem"
        exit 1
    }
}
