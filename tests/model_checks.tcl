#!/usr/bin/env tclsh
# Checks of the real-number model and of the model bench's measurements

set root [file normalize [file join [file dirname [info script]] ..]]
set here [file join $root tests cases]
set work [file join $root build tests model]
file mkdir $work
set failures 0

source [file join $root scripts model_bench.tcl]
source [file join $root tests verdicts.tcl]

proc expect_close {name got want tolerance} {
    if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
        fail $name "$got, expected $want"
    } else {
        pass $name $got
    }
}

proc write_case {name text} {
    global work
    set path [file join $work $name.txt]
    model::spill $path $text
    return $path
}

# Model arithmetic

set image [file join $work word_miss.vvp]
exec iverilog -g2012 -s word_miss_tb -o $image [file join $root model cam_model.sv] \
    [file join $root model word_miss_tb.sv]
set constant [model::slurp [file join $here model_constant.txt]]

proc run_model {params offset} {
    global image
    set status [catch {exec vvp -n $image +params=$params +offset_ps=$offset 2>@1} output]
    return [list $status $output]
}

proc model_figures {name params offset} {
    lassign [run_model $params $offset] status output
    if {$status} {
        fail $name "the model failed: [lindex [split $output \n] 0]"
        return {}
    }
    return [model::figures $output]
}

# 100 fF from 1.8 V to the 0.9 V trip at 50 uA is 1800 ps, at 50 - 20 uA 3000 ps
set found [model_figures constant [file join $here model_constant.txt] 0]
if {$found ne {}} {
    expect_close constant_stored1 [model::figure $found resolve1_ps] 1800 0.5
    expect_close constant_stored0 [model::figure $found resolve0_ps] 1800 0.5
}
set keeper [regsub -all -line {^row (\S+) 0 } $constant {row \1 20 }]
set found [model_figures keeper [write_case keeper $keeper] 0]
if {$found ne {}} {
    expect_close keeper [model::figure $found resolve1_ps] 3000 0.5
}

# Delays add: 50 ps to the pins, 500 ps on SLB or 300 ps on SL, 1800 ps of discharge, 100 ps of sense.
# Stored 1 misses on SLB. The two files swap the search lines, so the worst comes from each polarity once.
foreach {order sl slb want1 want0} {a 300 500 2450 2250 b 500 300 2250 2450} {
    set text [string map [list "search_sl_ps 0" "search_sl_ps $sl" "search_slb_ps 0" "search_slb_ps $slb" \
                              "sense_ps 0" "sense_ps 100"] $constant]
    set found [model_figures delays_$order [write_case delays_$order $text] 50]
    if {$found eq {}} continue
    set stored1 [model::figure $found resolve1_ps]
    set stored0 [model::figure $found resolve0_ps]
    expect_close delays_${order}_stored1 $stored1 $want1 0.5
    expect_close delays_${order}_stored0 $stored0 $want0 0.5
    expect_close delays_${order}_worst [model::worst $stored1 $stored0] 2450 0.5
}

# search lines 50 ps ahead of pre_n: 300 - 50 + 1800 on SL
set text [string map [list "search_sl_ps 0" "search_sl_ps 300" "search_slb_ps 0" "search_slb_ps 300"] $constant]
set found [model_figures search_ahead [write_case search_ahead $text] -50]
if {$found ne {}} {
    expect_close search_ahead [model::figure $found resolve0_ps] 2050 0.5
}

# Parameter files the model must refuse
set refused [dict create \
    missing_file {} \
    missing_key [regsub -line {^sense_ps .*\n} $constant {}] \
    garbled_line [string map {"c_ml_ff 100" "c_ml_ff 1o0"} $constant] \
    garbled_row [string map {"row 0.9 0 50 30 100" "row 0.9 0 50 30"} $constant] \
    extra_word [string map {"trip_v 0.9" "trip_v 0.9 V"} $constant] \
    unknown_key "$constant\nkeeper_ua 20\n" \
    twice "$constant\nsense_ps 10\n" \
    row_count [string map {"points 3" "points 4"} $constant] \
    uneven_rows [string map {"row 0.9 0" "row 1.0 0"} $constant] \
    trip_outside [string map {"trip_v 0.9" "trip_v 1.9"} $constant]]
dict for {name text} $refused {
    if {$name eq "missing_file"} {
        set path [file join $work no_such_file.txt]
    } else {
        set path [write_case $name $text]
    }
    lassign [run_model $path 0] status output
    if {$status} {
        pass refuse_$name [lindex [split $output \n] 0]
    } else {
        fail refuse_$name "the model ran: $output"
    }
}
if {[catch {exec vvp -n $image +offset_ps=0 2>@1} output]} {
    pass refuse_no_params [lindex [split $output \n] 0]
} else {
    fail refuse_no_params "the model ran without +params"
}

# The bench's own call fails on a refused file too
expect_error bench_refuses {model::model_miss [file join $work garbled_line.txt] 0 $work} "the model's miss failed"

# Array model: writes, hits, misses and upsets
set array_image [file join $work array_check.vvp]
exec iverilog -g2012 -s model_array_check -o $array_image [file join $root model cam_model.sv] \
    [file join $root tests model_array_check.sv]
catch {exec vvp -n $array_image +params=[file join $here model_constant.txt] 2>@1} output
foreach line [split $output \n] {
    if {[regexp {^(ok  |FAIL) (.*)$} $line -> verdict detail]} {
        if {$verdict eq "FAIL"} {
            fail array $detail
        } else {
            pass array $detail
        }
    }
}
if {![regexp -line {^0 failed$} $output]} {
    fail array "the array check did not finish: [lindex [split $output \n] end]"
}

# Parsing

set output "trip_v = 0.93\nsense_from = 1.2E-09\nbad = abc\nnan_value = nan\n"
set found [model::figures $output]
expect_close figure_known [model::figure $found trip_v] 0.93 1e-12
expect_close figure_exponent [model::figure $found sense_from] 1.2e-9 1e-21
expect_error figure_missing {model::figure $found sense_to} "no figure sense_to"
expect_error figure_garbled {model::figure $found bad} "not a number"
expect_error figure_nan {model::figure $found nan_value} "not a number"

set table [model::read_table [file join $here model_table.txt]]
expect_close table_keeper [lindex [dict get $table keeper] 1] 5e-6 1e-18
expect_close table_scale [lindex [lindex [dict values $table] 0] end] 1.8 1e-12
set text [model::slurp [file join $here model_table.txt]]
expect_error table_garbled {model::read_table [write_case table_garbled [string map {2.50000000e-04 2.5O0e-04} $text]]} \
    "holds"
expect_error table_ragged {model::read_table [write_case table_ragged [string map {"2.80000000e-04 " ""} $text]]} \
    "values for"
expect_error table_empty {model::read_table [write_case table_empty [lindex [split $text \n] 0]]} "no table"

set output "capacitance 1.8 -8.0e-14\ncapacitance 1.0 -9.0e-14\ncapacitance 1.4 -8.5e-14\n"
set curve [model::capacitance_curve $output]
expect_close curve_sorted [lindex $curve 0 0] 1.0 1e-12
expect_error curve_garbled {model::capacitance_curve "capacitance 1.0 -9.0e-14\ncapacitance 1.4 abc\n"} "garbled"
expect_error curve_short {model::capacitance_curve "capacitance 1.0 -9.0e-14\n"} "printed 1"

# Measurements

# C(V) = 80 + 10 (1.8 - V) fF from 0.8 to 1.8 V: its mean from 1.0 to 1.8 V is 84 fF, in either order
set rising {{0.8 90} {1.2 86} {1.8 80}}
expect_close mean_rising [model::mean_between $rising 1.0 1.8] 84 1e-9
expect_close mean_falling [model::mean_between [lreverse $rising] 1.0 1.8] 84 1e-9
expect_close mean_inside [model::mean_between $rising 1.2 1.8] 83 1e-9
expect_error mean_outside {model::mean_between $rising 0.5 1.8} "outside"
expect_error mean_empty {model::mean_between $rising 1.8 1.0} "empty range"

expect_close interpolate_known [model::interpolate {0 1 2} {0 10 40} 1.5] 25 1e-12
expect_error interpolate_outside {model::interpolate {0 1 2} {0 10 40} 2.5} "outside"
expect_error interpolate_falling {model::interpolate {0 2 1} {0 10 40} 1.5} "do not rise"

# 1 pC drawn at 1 mA by the end of a 9 ns window is a step at 8 ns
expect_close equivalent_step [model::equivalent_step 9e-9 1e-12 1e-3] 8e-9 1e-21
expect_error equivalent_no_current {model::equivalent_step 9e-9 1e-12 0} "no current"

expect_close worst_first [model::worst 1.2 1.1] 1.2 0
expect_close worst_second [model::worst 1.1 1.2] 1.2 0
expect_close error_fast [model::error_pct 0.9 1.0] 10 1e-9
expect_close error_slow [model::error_pct 1.1 1.0] 10 1e-9
expect_error error_reference {model::error_pct 1.0 0} "not positive"

# Netlist text

set row [model::derive [model::slurp [file join $root netlist cam_row.spice]] cam_row cam_row_ml ML]
set header [lindex [model::logical_lines $row] 0]
expect_close derive_ports [llength $header] [expr {2 + 16 * 4 + 1 + 4 + 1}] 0
if {[lindex $header end] ne "ML" || [lindex $header 1] ne "cam_row_ml"} {
    fail derive_header $header
} else {
    pass derive_header "[lindex $header 1] ... [lindex $header end]"
}
set critical [model::derive [model::slurp [file join $root netlist row15.spice]] row15 row15_split ML0]
set header [lindex [model::logical_lines $critical] 0]
if {[lindex $header end-1] ne "ML0" || ![string match sl_cell_ff=* [lindex $header end]]} {
    fail derive_parameters "the port does not precede the parameters: [lrange $header end-2 end]"
} else {
    pass derive_parameters [lrange $header end-1 end]
}
expect_error derive_missing {model::derive $row cam_row cam_row_x ML} "found 0"

set split [model::rewire $row Xb0 ml ML0]
set line [lsearch -inline [model::logical_lines $split] {Xb0 *}]
expect_close rewire_net [lsearch -exact $line ML0] 6 0
expect_error rewire_missing {model::rewire $row Xb99 ml ML0} "appears 0 times"
expect_error rewire_absent {model::rewire $row Xb0 nothing ML0} "connects to nothing 0 times"

set circuit [model::miss_circuit [model::slurp [file join $root benches miss.sp]]]
set circuit [model::retarget $circuit X15 row15_split hold]
set line [lsearch -inline [model::logical_lines $circuit] {X15 *}]
if {[lrange $line end-1 end] ne {hold row15_split}} {
    fail retarget "[lrange $line end-2 end]"
} else {
    pass retarget [lrange $line end-1 end]
}
if {[string first .include $circuit] >= 0 || [string first .control $circuit] >= 0} {
    fail miss_circuit "includes or control left in the circuit"
} else {
    pass miss_circuit "no includes, no control block"
}
expect_error miss_no_control {model::miss_circuit "* title\nR1 a 0 1\n.end\n"} "no control block"

# the search deck's sources stop at their first edge, continued lines and nested braces included
set held [model::first_edge_only [join [list \
    "VSL0 sl0_src 0 pwl(0 0 5.15n 0 5.25n {(1-stored0)*vdd} 10.25n {(1-stored0)*vdd} 10.35n 0)" \
    "VPRE pre_src 0 PWL(0 0 4.95n 0 5.05n {vdd}" "+ 11.05n {vdd} 11.15n 0)" "VSLB1 slb1_src 0 0"] \n]]
set want [join [list "VSL0 sl0_src 0 pwl(0 0 5.15n 0 5.25n {(1-stored0)*vdd})" \
    "VPRE pre_src 0 PWL(0 0 4.95n 0 5.05n {vdd})" "VSLB1 slb1_src 0 0"] \n]
if {$held ne $want} {
    fail first_edge_only $held
} else {
    pass first_edge_only "three sources, two of them cut after their rise"
}
set returned [model::first_edge_only $circuit]
if {[regexp {10\.35n|11\.15n} $returned] || ![regexp {5\.25n \{vdd\}\)} $returned]} {
    fail first_edge_miss "the miss bench's returns are left in, or its rises cut"
} else {
    pass first_edge_miss "the miss bench's search lines and PRE_N stay up"
}
expect_error first_edge_unbalanced {model::first_edge_only "V1 a 0 pwl(0 0 1n \{vdd 2n 0"} "unbalanced"
expect_error first_edge_odd {model::first_edge_only "V1 a 0 pwl(0 0 1n)"} "odd number"

set files [model::files /corner/header.spice /corner/cells.spice]
set deck [split [model::transistor_deck $files] \n]
if {[lrange $deck 1 2] ne {{.include /corner/header.spice} {.include /corner/cells.spice}} ||
    [string first {$ROOT} [join $deck \n]] >= 0} {
    fail transistor_deck "[lrange $deck 0 3]"
} else {
    pass transistor_deck "the corner's models and cells follow the title"
}

# Parameter decks on stand-in cells: a 98 fF matchline, a 1.0 V trip, 120 ps of sense, search lines
# at the far cell 300 ps after the pins and at its compare 400 ps (SL) and 500 ps (SLB) after them, and
# pins that rise 200 ps after pre_n

proc standin_files {cells} {
    global here
    set files [model::files [file join $here model_standin_header.spice] $cells]
    dict set files fixtures [file join $here model_standin_fixtures.spice]
    return $files
}

set cells [file join $here model_standin_cells.spice]
if {[catch {model::measure [standin_files $cells] 1.8 [file join $work standin]} parameters]} {
    fail standin "the parameter decks failed: $parameters"
} else {
    expect_close standin_c_ml [dict get $parameters c_ml_ff] 98 0.1
    expect_close standin_trip [dict get $parameters trip_v] 1.0 0.001
    expect_close standin_sense [dict get $parameters sense_ps] 120 1
    expect_close standin_search_sl [dict get $parameters search_sl_ps] 400 1
    expect_close standin_search_slb [dict get $parameters search_slb_ps] 500 1
    expect_close standin_offset [dict get $parameters offset_ps] 200 1
    expect_close standin_far_sl [dict get $parameters far_0] 300 1
    expect_close standin_far_slb [dict get $parameters far_1] 300 1
    set voltages [dict get $parameters voltages]
    foreach {name want} {keeper 30e-6 compare 300e-6 ignore 375e-6 precharge 180e-6} {
        expect_close standin_$name [model::interpolate $voltages [dict get $parameters $name] 1.5] $want 1e-9
    }

    set path [file join $work standin_params.txt]
    model::write_parameters $path $parameters "stand-in"
    set found [model_figures standin_file $path 200]
    if {$found ne {}} {
        pass standin_file "the model reads the written file (resolve1_ps [model::figure $found resolve1_ps])"
    }
}

# a sense that never trips leaves no trip, and the decks must fail
set broken [regsub {BSENSE sense VSS v = [^\n]*} [model::slurp $cells] {BSENSE sense VSS v = 0}]
set broken_cells [write_case standin_no_trip $broken]
expect_error standin_no_trip {model::measure [standin_files $broken_cells] 1.8 [file join $work no_trip]} \
    "trip"

if {$failures > 0} {
    puts "$failures failed"
    exit 1
}
puts "all passed"
