#!/usr/bin/env tclsh
# Writes a write-then-search bench from an operation list: benches/cam.sp for the critical
# array, benches/unit.sp for the drawn 4x4 unit, or benches/core.sp for the whole core

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice_text.tcl]

set target [expr {$argc >= 1 ? [lindex $argv 0] : "cam"}]
switch -- $target {
    cam {
        set bits 16
        set rows 16
        set title "ocotillo-match whole CAM: write a pattern, then search it"
        set includes {netlist/cam_row.spice netlist/crit_bitrow.spice netlist/crit_array.spice}
        set array crit_array
        set controller 1
    }
    unit {
        set bits 4
        set rows 4
        set title "ocotillo-match drawn unit array: write four words through the drivers, then search them"
        set includes {cells/wl_driver.spice cells/sl_driver.spice cells/write_driver.spice netlist/unit_array.spice}
        set array unit_array
        set controller 0
    }
    core {
        set bits 16
        set rows 16
        set title "ocotillo-match whole core: write rows at both ends of the array, then search them"
        set includes {}
        set array cam_core
        set controller 0
    }
    default { error "unknown bench '$target': cam, unit or core" }
}
set sequence_file [file join $root tests cases ${target}_sequence.txt]
set bench_file [file join $root benches $target.sp]
if {$argc >= 2} { set sequence_file [lindex $argv 1] }
if {$argc >= 3} { set bench_file [lindex $argv 2] }
set host_file [file rootname $bench_file]_cosim.sv
set all_bits [expr {(1 << $bits) - 1}]

set period 10.0
set half 5.0
set edge 0.1
# sl_in follows pre_n by 0.2 ns; the capture flip-flop samples 0.1 ns before the rising edge
set sl_gap 0.2
set setup 0.1

# The critical array holds bit 0 alone in rows 0 to 14; the unit and the core hold every cell.
proc present {row bit} {
    global target rows
    return [expr {$target ne "cam" || $row == $rows - 1 || $bit == 0}]
}

# storage node q, qb, q2 or q2b of a cell, as the netlists name it
proc stored_node {row bit node} {
    global target
    set prefix [dict get {q q qb qb q2 q2_ q2b q2b} $node]
    switch -- $target {
        unit { return "xcam.xunit.$prefix${row}_$bit" }
        core { return "xcam.$prefix${row}_$bit" }
    }
    return "xcam.xrow$row.$prefix$bit"
}

# operations, and the words that rows start with (preset ROW DATA, set by .ic in both copies)
proc read_sequence {path} {
    global rows all_bits preset controller
    set channel [open $path r]
    set operations {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            write {
                if {[llength $words] != 4} { error "$path:$number: write takes ROW DATA CSEL" }
                lassign $words op row data csel
                if {![string is integer -strict $row] || $row < 0 || $row >= $rows} {
                    error "$path:$number: bad row $row"
                }
                lappend operations [list write $row [expr {$data & $all_bits}] [expr {$csel & $all_bits}]]
            }
            search {
                if {[llength $words] != 2} { error "$path:$number: search takes KEY" }
                lappend operations [list search [expr {[lindex $words 1] & $all_bits}]]
            }
            preset {
                if {[llength $words] != 3} { error "$path:$number: preset takes ROW DATA" }
                if {$controller} { error "$path:$number: the controller's sweep sets the rows, not a preset" }
                lassign $words op row data
                if {![string is integer -strict $row] || $row < 0 || $row >= $rows} {
                    error "$path:$number: bad row $row"
                }
                if {[info exists preset($row)]} { error "$path:$number: row $row is preset twice" }
                if {![string is integer -strict $data]} { error "$path:$number: bad word $data" }
                set preset($row) [expr {$data & $all_bits}]
            }
            default { error "$path:$number: unknown operation '[lindex $words 0]'" }
        }
    }
    close $channel
    if {[llength $operations] == 0} { error "$path: no operations" }
    return $operations
}

# Every latch of the core starts at its metastable point, so each row needs a preset, and a row
# that is never written must miss every key, so that every hit comes from a write.
proc check_presets {path} {
    global operations preset rows target
    if {$target ne "core"} return
    set written {}
    set keys {}
    foreach operation $operations {
        switch -- [lindex $operation 0] {
            write { lappend written [lindex $operation 1] }
            search { lappend keys [lindex $operation 1] }
        }
    }
    for {set r 0} {$r < $rows} {incr r} {
        if {![info exists preset($r)]} { error "$path: row $r has no preset" }
        if {$r in $written} continue
        foreach key $keys {
            if {$preset($r) == $key} {
                error [format "%s: row %d is not written and its preset hits key 0x%04x" $path $r $key]
            }
        }
    }
}

# level changes of one input as a PWL with real edges
proc pwl {changes} {
    global edge
    set points [list 0 0]
    set level 0
    foreach {time value} $changes {
        if {$value == $level} continue
        lappend points [format %.3fn $time] $level [format %.3fn [expr {$time + $edge}]] $value
        set level $value
    }
    return $points
}

set operations [read_sequence $sequence_file]
check_presets $sequence_file

# stored words, as far as cells hold them
for {set r 0} {$r < $rows} {incr r} {
    set stored($r) [expr {[info exists preset($r)] ? $preset($r) : 0}]
}
proc held_bits {row} {
    global bits
    set held 0
    for {set b 0} {$b < $bits} {incr b} {
        if {[present $row $b]} { set held [expr {$held | (1 << $b)}] }
    }
    return $held
}

# The core's bench also weighs the controller's load on one pin of each kind, by the charge that
# flows in over its first rise. A 1 F capacitor integrates the pin's current in the circuit, because
# meas integ over the 200 ps steps read 25% high on a 0.1 ns edge.
set load_pins [expr {$target eq "core" ? {pre_n wl_in0 sl_in0 slb_in0 wd0 csel0} : {}}]
set load_window 2.5

set inputs [list pre_n]
for {set r 0} {$r < $rows} {incr r} { lappend inputs wl_in$r }
for {set b 0} {$b < $bits} {incr b} { lappend inputs sl_in$b slb_in$b wd$b csel$b }
foreach input $inputs { set changes($input) {} }

# With the controller, reset is released at 3 ns, two edges synchronise it, and the sweep
# writes one row a cycle from the third edge; the first operation is registered at the edge after it.
set reset_release 3.0
set sweep_first_edge [expr {3 * $period}]
set offset [expr {$controller ? $sweep_first_edge + $rows * $period : 0.0}]
# controller output delays at the pins, rising and falling, ns. After the capture edge the search
# lines fall 0.8 ns ahead of pre_n, more than the 0.7 ns that a compare node may take to turn off,
# so precharge never fights a pull-down that is still on.
set delivered [dict create pre_n {0.5 1.1} sl {0.7 0.3} other {0.3 0.3}]
set pre_n_lag [expr {[lindex [dict get $delivered pre_n] 1] - [lindex [dict get $delivered sl] 1]}]

set checks {}
set hit_checks {}
set ready_checks {}
if {$controller} {
    for {set r 0} {$r < $rows} {incr r} {
        set stored($r) [held_bits $r]
        set valid($r) 0
    }
    # The host samples ready at the rising edge: low at every edge of the sweep, high at the edge that
    # ends the sweep's last write and registers the first operation.
    for {set edge_time 10.0} {$edge_time < $offset} {set edge_time [expr {$edge_time + $period}]} {
        lappend ready_checks [list [expr {$edge_time - 1.0}] 0]
        lappend hit_checks [list [expr {$edge_time + $half}] 0 0]
    }
    lappend ready_checks [list [expr {$offset - 1.0}] 1]
    lappend ready_checks [list [expr {$offset + $half}] 1]
}
set cycle 0
foreach operation $operations {
    set start [expr {$offset + $cycle * $period}]
    set low [expr {$start + $half}]
    set next [expr {$start + $period}]
    switch -- [lindex $operation 0] {
        write {
            lassign $operation op row data csel
            lappend changes(wl_in$row) $low 1 $next 0
            for {set b 0} {$b < $bits} {incr b} {
                if {($csel >> $b) & 1} {
                    lappend changes(wd$b) $low [expr {($data >> $b) & 1}]
                    lappend changes(csel$b) $low 1 $next 0
                }
            }
            set mask [expr {$csel & [held_bits $row]}]
            set stored($row) [expr {($stored($row) & ~$mask) | ($data & $mask)}]
            set valid($row) 1
            lappend hit_checks [list [expr {$next + $half}] 0 0]
        }
        search {
            set key [lindex $operation 1]
            lappend changes(pre_n) $low 1 [expr {$next + $pre_n_lag}] 0
            for {set b 0} {$b < $bits} {incr b} {
                set bit [expr {($key >> $b) & 1}]
                set line [expr {$bit ? "sl_in$b" : "slb_in$b"}]
                lappend changes($line) [expr {$low + $sl_gap}] 1 $next 0
            }
            set first -1
            for {set r 0} {$r < $rows} {incr r} {
                set compared [held_bits $r]
                set hit [expr {(($stored($r) ^ $key) & $compared) == 0}]
                lappend checks [list [expr {$next - $setup}] $r $hit $key]
                if {$controller && $hit && $valid($r) && $first < 0} { set first $r }
            }
            lappend hit_checks [list [expr {$next + $half}] [expr {$first >= 0}] [expr {max($first, 0)}]]
        }
    }
    incr cycle
}
set stop [expr {$offset + ($cycle + 1) * $period}]
if {!$controller} {
    set stop [expr {$cycle * $period + 2.0}]
    set hit_checks {}
}

# the host side of the co-simulation: the operation list, one a cycle once ready
proc write_host {path} {
    global operations sequence_file target rows all_bits reset_release delivered pre_n_lag
    set pins {pre_n}
    foreach bus {wl_en sl_in slb_in wd csel} { lappend pins "${bus}_pin" }
    set out {}
    lappend out "// Generated by scripts/gen_cam_bench.tcl $target from tests/cases/[file tail $sequence_file]; do not edit by hand."
    lappend out "`timescale 1ns/1ps"
    lappend out ""
    lappend out "module cam_cosim ("
    lappend out "    input  logic \[15:0\] match_in,"
    lappend out "    output logic \[31:0\] pins_high,"
    lappend out "    output logic \[31:0\] pins_middle,"
    lappend out "    output logic \[22:0\] pins_low"
    lappend out ");"
    lappend out ""
    lappend out "    // ngspice's Icarus bridge carries at most 32 bits a port, so the 87 output pins leave in three"
    lappend out "    // ports; the d_cosim instance joins them into one output vector, most significant bit first."
    lappend out ""
    lappend out "    // clock and reset"
    lappend out "    logic clk = 1'b1;"
    lappend out "    logic rst_n = 1'b1;"
    lappend out ""
    lappend out "    always #5 clk = ~clk;"
    lappend out ""
    lappend out "    initial begin"
    lappend out "        #0.01 rst_n = 1'b0;"
    lappend out "        #[format %.2f [expr {$reset_release - 0.01}]] rst_n = 1'b1;"
    lappend out "    end"
    lappend out ""
    lappend out "    // host"
    lappend out "    localparam int OPERATIONS = [llength $operations];"
    lappend out ""
    lappend out "    int          index = 0;"
    lappend out "    logic        req, op, ready, hit;"
    lappend out "    logic \[15:0\] key, mask;"
    lappend out "    logic \[3:0\]  addr, hit_addr;"
    lappend out ""
    lappend out "    always_comb"
    lappend out "        case (index)"
    set number 0
    foreach operation $operations {
        if {[lindex $operation 0] eq "write"} {
            lassign $operation kind row data csel
            set fields [format "1'b1, 16'h%04x, 4'd%d, 16'h%04x" $data $row [expr {~$csel & 0xffff}]]
        } else {
            set fields [format "1'b0, 16'h%04x, 4'd0, 16'h0000" [lindex $operation 1]]
        }
        lappend out "            $number: {op, key, addr, mask} = {$fields};"
        incr number
    }
    lappend out "            default: {op, key, addr, mask} = '0;"
    lappend out "        endcase"
    lappend out ""
    lappend out "    assign req = index < OPERATIONS;"
    lappend out ""
    lappend out "    always @(posedge clk)"
    lappend out "        if (ready && req) index <= index + 1;"
    lappend out ""
    lappend out "    // controller"
    lappend out "    logic        pre_n;"
    lappend out "    logic \[15:0\] wl_en, sl_in, slb_in, wd, csel;"
    lappend out ""
    lappend out "    cam_ctrl ctrl ("
    lappend out "        .clk, .rst_n, .req, .op, .key, .addr, .mask, .ready, .hit, .hit_addr,"
    lappend out "        .pre_n, .wl_en, .sl_in, .slb_in, .wd, .csel, .match(match_in)"
    lappend out "    );"
    lappend out ""
    lappend out "    // The RTL has no delays, so the pins take the output budgets of the controller's constraints: pre_n"
    lappend out "    // leads the search lines by 0.2 ns at the falling edge and trails them by [format %.1f $pre_n_lag] ns at the rising edge."
    lappend out "    // The co-simulation bridge adds the common part of the delays, so only the excess is given here."
    lappend out "    logic        pre_n_pin;"
    lappend out "    logic \[15:0\] wl_en_pin, sl_in_pin, slb_in_pin, wd_pin, csel_pin;"
    lappend out ""
    set common [lindex [dict get $delivered other] 0]
    set excess {}
    foreach {name delays} $delivered {
        dict set excess $name [lmap delay $delays {format %.2f [expr {$delay - $common}]}]
    }
    lassign [dict get $excess pre_n] rise fall
    lappend out "    assign #($rise, $fall) pre_n_pin = pre_n;"
    lappend out ""
    lappend out "    for (genvar i = 0; i < 16; i++) begin : delivery"
    lassign [dict get $excess sl] rise fall
    lappend out "        assign #($rise, $fall) sl_in_pin\[i\]  = sl_in\[i\];"
    lappend out "        assign #($rise, $fall) slb_in_pin\[i\] = slb_in\[i\];"
    lappend out "    end"
    lappend out ""
    lappend out "    assign wl_en_pin = wl_en;"
    lappend out "    assign wd_pin    = wd;"
    lappend out "    assign csel_pin  = csel;"
    lappend out ""
    lappend out "    // the stage inverters of the bench turn the complement back"
    lappend out "    assign {pins_high, pins_middle, pins_low} ="
    lappend out "        {~{pre_n_pin, wl_en_pin, sl_in_pin, slb_in_pin, wd_pin, csel_pin}, ready, hit, hit_addr};"
    lappend out ""
    lappend out "endmodule"
    set channel [open $path w]
    puts $channel [subst -nocommands -novariables [join $out \n]]
    close $channel
}

# bench text
set out {}
lappend out $title
lappend out "* Generated by scripts/gen_cam_bench.tcl $target from tests/cases/${target}_sequence.txt; do not edit by hand."
foreach include [concat $includes benches/fixtures.spice] {
    lappend out ".include \$ROOT/$include"
}
lappend out ""
lappend out "* supplies"
lappend out "VDDA vdda 0 {vdd}"
lappend out "VDDD vddd 0 {vdd}"
lappend out ""
set ports [list pre_n]
for {set r 0} {$r < $rows} {incr r} { lappend ports wl_in$r }
for {set b 0} {$b < $bits} {incr b} { lappend ports sl_in$b }
for {set b 0} {$b < $bits} {incr b} { lappend ports slb_in$b }
for {set b 0} {$b < $bits} {incr b} { lappend ports wd$b }
for {set b 0} {$b < $bits} {incr b} { lappend ports csel$b }
for {set r 0} {$r < $rows} {incr r} { lappend ports match$r }
lappend out "* array"
lappend out "Xcam [join $ports] vdda vddd 0 $array"
lappend out ""
# The output stages are single inverters, so each source plays the complement.
if {$controller} {
    set digital {}
    set analog {}
    lappend digital d_pre_n
    lappend analog pre_n_b
    foreach bus {wl_in sl_in slb_in wd csel} {
        for {set i 15} {$i >= 0} {incr i -1} {
            lappend digital d_$bus$i
            lappend analog $bus${i}_b
        }
    }
    set host_pins {ready hit hit_addr3 hit_addr2 hit_addr1 hit_addr0}
    set matches {}
    set match_bits {}
    for {set r 15} {$r >= 0} {incr r -1} {
        lappend matches match$r
        lappend match_bits d_match$r
    }
    # The bridge gives every output the common delay of 0.3 ns, longer than the largest time step, so Icarus
    # never reports an output that ngspice has already stepped past.
    lappend out "* controller, co-simulated in Icarus; its vectors list the most significant bit first"
    lappend out ".model ctrl_rtl d_cosim simulation=\"ivlng\" sim_args=\[\"\$ROOT/build/cosim/cam_cosim.vvp\"\]\
        delay=[lindex [dict get $delivered other] 0]n"
    # An unknown stage input is held high, which leaves its pin idle (pre_n low, precharging). A dac_bridge
    # with out_low above out_high ramped without end towards an unknown input, so the host plays the complement.
    lappend out ".model to_stage dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise=100p t_fall=100p)"
    lappend out ".model to_host dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)"
    lappend out ".model from_macro adc_bridge(in_low={vdd/2-1e-4} in_high={vdd/2+1e-4} rise_delay=1e-12 fall_delay=1e-12)"
    lappend out "Amatch \[[join $matches]\] \[[join $match_bits]\] from_macro"
    lappend out "Actrl \[[join $match_bits]\] \[[join [concat $digital [lmap pin $host_pins {string cat d_ $pin}]]]\] ctrl_rtl"
    lappend out "Astage \[[join $digital]\] \[[join $analog]\] to_stage"
    lappend out "Ahost \[[join [lmap pin $host_pins {string cat d_ $pin}]]\] \[[join $host_pins]\] to_host"
    foreach input $inputs {
        lappend out "Xdrv_$input ${input}_b $input vddd 0 bench_inv"
    }
    foreach pin $host_pins {
        lappend out "Rhost_$pin $pin 0 1meg"
    }
    write_host $host_file
} else {
    lappend out "* controller outputs"
    foreach input $inputs {
        set points {}
        foreach {time level} [pwl $changes($input)] {
            lappend points $time [expr {$level ? "0" : "{vdd}"}]
        }
        lappend out "V$input ${input}_b 0 PWL([join $points])"
        if {$input in $load_pins} {
            lappend out "Xdrv_$input ${input}_b ${input}_drive vddd 0 bench_inv"
            lappend out "Vload_$input ${input}_drive $input 0"
            lappend out "Bcharge_$input 0 charge_$input i = i(Vload_$input)"
            lappend out "Ccharge_$input charge_$input 0 1"
            lappend out "Rcharge_$input charge_$input 0 1e12"
        } else {
            lappend out "Xdrv_$input ${input}_b $input vddd 0 bench_inv"
        }
    }
}
lappend out ""
lappend out "* capture flip-flops"
for {set r 0} {$r < $rows} {incr r} {
    lappend out "Xcap$r match$r vddd 0 bench_load"
}
lappend out ""

# Without the controller every cell starts with both copies at its row's preset, or at 0. With it, each
# copy powers up at a level of its own from a fixed-seed sequence, so that some bits disagree until the
# sweep writes them.
set seed 12345
proc next_level {} {
    global seed
    set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
    return [expr {($seed >> 16) & 1}]
}
set ic {}
for {set r 0} {$r < $rows} {incr r} {
    for {set b 0} {$b < $bits} {incr b} {
        if {![present $r $b]} continue
        if {$controller} {
            set level_a [next_level]
            set level_b [next_level]
        } else {
            set level_a [expr {[info exists preset($r)] ? ($preset($r) >> $b) & 1 : 0}]
            set level_b $level_a
        }
        lappend ic "v([stored_node $r $b q])=[expr {$level_a ? {{vdd}} : 0}]" \
            "v([stored_node $r $b qb])=[expr {$level_a ? 0 : {{vdd}}}]" \
            "v([stored_node $r $b q2])=[expr {$level_b ? {{vdd}} : 0}]" \
            "v([stored_node $r $b q2b])=[expr {$level_b ? 0 : {{vdd}}}]"
    }
}
lappend out "* initial states"
for {set i 0} {$i < [llength $ic]} {incr i 4} {
    lappend out ".ic [join [lrange $ic $i [expr {$i + 3}]]]"
}
lappend out ""
if {$target eq "core"} {
    # KLU halves the run time on the extracted core's 8,000 devices
    lappend out ".options klu"
}
if {$controller} {
    # the largest step stays under the co-simulation bridge's delay
    lappend out ".tran 200p [format %.1fn $stop] 0 200p"
} else {
    lappend out ".tran 200p [format %.1fn $stop]"
}
set netlist [wrap [join $out \n]]
set out {}
lappend out ".control"
lappend out "set num_threads=1"
if {$controller} {
    # any XSPICE device would otherwise tighten trtol to 1 for the whole deck, unlike every other bench
    lappend out "set xtrtol=7"
}
lappend out "save v(vdda)"
foreach pin $load_pins { lappend out "save v($pin) v(charge_$pin)" }
if {$controller} { lappend out "save v(ready) v(hit) v(hit_addr3) v(hit_addr2) v(hit_addr1) v(hit_addr0)" }
for {set r 0} {$r < $rows} {incr r} {
    set saved [list v(match$r)]
    for {set b 0} {$b < $bits} {incr b} {
        if {![present $r $b]} continue
        lappend saved v([stored_node $r $b q]) v([stored_node $r $b q2])
    }
    lappend out "save [join $saved]"
}
lappend out "run"
lappend out "let half = v(vdda)\[0\] / 2"
lappend out "let errors = 0"
lappend out "let decisions = 0"
lappend out "let copy_errors = 0"
lappend out ""
# A sample that can't be measured leaves its error counted and its decision uncounted.
lappend out "* one decision for each matchline at each capture edge"
set index 0
foreach check $checks {
    lassign $check time row hit key
    lappend out "meas tran m$index find v(match$row) at=[format %.3fn $time]"
    lappend out "let errors = errors + 1"
    lappend out "let errors = errors - 1 + abs((m$index gt half) - $hit)"
    lappend out "let decisions = decisions + 1 + 0 * m$index"
    incr index
}
lappend out ""
lappend out "* both copies of every written bit at the end"
set end [format %.3fn [expr {$stop - 0.5}]]
for {set r 0} {$r < $rows} {incr r} {
    for {set b 0} {$b < $bits} {incr b} {
        if {![present $r $b]} continue
        set want [expr {($stored($r) >> $b) & 1}]
        foreach node [list [stored_node $r $b q] [stored_node $r $b q2]] {
            lappend out "meas tran s$index find v($node) at=$end"
            lappend out "let copy_errors = copy_errors + 1"
            lappend out "let copy_errors = copy_errors - 1 + abs((s$index gt half) - $want)"
            incr index
        }
    }
}
lappend out "let errors = errors + copy_errors"
if {[llength $load_pins]} {
    lappend out ""
    lappend out "* pin loads: charge over the first rise, over the swing; a pin that does not swing prints nothing"
    foreach pin $load_pins {
        set rise {}
        foreach {time level} $changes($pin) {
            if {$level} {
                set rise $time
                break
            }
        }
        if {$rise eq {}} { error "$pin never rises, so its load can't be weighed" }
        set from [format %.3fn [expr {$rise - 0.05}]]
        set to [format %.3fn [expr {$rise + $load_window}]]
        set name [regsub {0$} $pin {}]
        lappend out "meas tran start_$name find v(charge_$pin) at=$from"
        lappend out "meas tran end_$name find v(charge_$pin) at=$to"
        lappend out "let q_$name = end_$name - start_$name"
        lappend out "meas tran low_$name find v($pin) at=$from"
        lappend out "meas tran high_$name find v($pin) at=$to"
        lappend out "if (high_$name - low_$name) gt half"
        lappend out "  let ${name}_ff = 1e15 * q_$name / (high_$name - low_$name)"
        lappend out "  echo \"${name}_ff = \$&${name}_ff\""
        lappend out "end"
    }
}
if {$controller} {
    lappend out ""
    lappend out "* the reset sweep: every held bit all ones in both copies before the first operation"
    lappend out "let sweep_errors = 0"
    set after_sweep [format %.3fn [expr {$offset + 3.0}]]
    for {set r 0} {$r < $rows} {incr r} {
        for {set b 0} {$b < $bits} {incr b} {
            if {![present $r $b]} continue
            foreach node [list [stored_node $r $b q] [stored_node $r $b q2]] {
                lappend out "meas tran s$index find v($node) at=$after_sweep"
                lappend out "let sweep_errors = sweep_errors + 1"
                lappend out "let sweep_errors = sweep_errors - 1 + abs((s$index gt half) - 1)"
                incr index
            }
        }
    }
    lappend out ""
    lappend out "* the controller's ready, hit and hit address, mid-cycle"
    lappend out "let host_errors = 0"
    lappend out "let hit_checks = 0"
    foreach check $ready_checks {
        lassign $check time want
        lappend out "meas tran h$index find v(ready) at=[format %.3fn $time]"
        lappend out "let host_errors = host_errors + 1"
        lappend out "let host_errors = host_errors - 1 + abs((h$index gt half) - $want)"
        incr index
    }
    foreach check $hit_checks {
        lassign $check time want address
        set pins [list hit $want]
        if {$want} {
            for {set bit 3} {$bit >= 0} {incr bit -1} { lappend pins hit_addr$bit [expr {($address >> $bit) & 1}] }
        }
        foreach {pin level} $pins {
            lappend out "meas tran h$index find v($pin) at=[format %.3fn $time]"
            lappend out "let host_errors = host_errors + 1"
            lappend out "let host_errors = host_errors - 1 + abs((h$index gt half) - $level)"
            incr index
        }
        lappend out "let hit_checks = hit_checks + 1"
    }
    lappend out "let errors = errors + sweep_errors + host_errors"
    lappend out "echo \"sweep_errors = \$&sweep_errors\""
    lappend out "echo \"host_errors = \$&host_errors\""
    lappend out "echo \"hit_checks = \$&hit_checks\""
}
lappend out "echo \"decisions = \$&decisions\""
lappend out "echo \"copy_errors = \$&copy_errors\""
lappend out "echo \"errors = \$&errors\""
lappend out ".endc"
lappend out ".end"

set channel [open $bench_file w]
puts $channel $netlist
puts $channel [join $out \n]
close $channel
