#!/usr/bin/env tclsh
# Return order of the routed cam_ctrl, simulated at transistor level on the cone that sets it

source [file join [file dirname [info script]] cone.tcl]

namespace eval cone {
    variable outputs {pre_n sl_in[*] slb_in[*]}
    variable clock clk
    variable reset rst_n
    variable driver sky130_fd_sc_hd__buf_2

    # The flip-flops at the edge of the cone stay in the deck, so that their clock-to-output comes from the
    # simulated clock tree. Their data inputs are bench sources, set by register name.
    variable roles {
        {^key_[a-z]+\[([0-9]+)\]$} key
        {^mask_[a-z]+\[([0-9]+)\]$} mask
        {^search_[a-z]+$} search
        {^rst_sync} one
    }

    # Two searches with keys that differ in every bit and a changed mask, then a write, whose key and mask
    # registers load while the second search returns. The run ends 2 ns into the write's low half.
    variable plan {
        {search 1 key 0xA5C3 mask 0x0000}
        {search 1 key 0x5A3C mask 0x00F0}
        {search 0 key 0xA5C3 mask 0x0000}
    }

    # ns: clock period, edge 0, edge time of every source, data after its edge, reset release, end. The data
    # change 3 ns after the clock source's edge, well clear of the tree's latency at the slow corner (about
    # 1.3 ns) and inside the 0.5 to 5.0 ns that the constraints give the SoC. The 50 ps largest time step
    # moved the margin by 15 ps against 20 ps and saves 40% of the run.
    variable timing {period 10.0 first 5.0 edge 0.1 data 3.0 release 2.0 stop 42.0 step 0.05}
}

# Search lines that must rise in each cycle of the plan
proc cone::expected_high {plan} {
    set result {}
    foreach entry $plan {
        set high {}
        if {[dict get $entry search]} {
            for {set bit 0} {$bit < 16} {incr bit} {
                if {([dict get $entry mask] >> $bit) & 1} continue
                lappend high [expr {([dict get $entry key] >> $bit) & 1 ? "sl_in\[$bit\]" : "slb_in\[$bit\]"}]
            }
        }
        lappend result [dict merge $entry [dict create high $high]]
    }
    return $result
}

# Runs ngspice on every deck at once, one thread each, and returns each run's seconds. A run fails on a
# non-zero exit or on any error line, because ngspice in batch mode exits 0 after most of them.
proc cone::run_decks {decks} {
    variable running
    set running [dict create]
    foreach deck $decks {
        set channel [open "|ngspice -b [file tail $deck] 2>@1" r]
        fconfigure $channel -blocking 0
        dict set running $channel [dict create deck $deck start [clock milliseconds] log {}]
        fileevent $channel readable [list cone::collect $channel]
    }
    set seconds [dict create]
    set problems {}
    while {[dict size $running]} {
        vwait cone::finished
        set done $cone::finished
        lassign $done deck output status elapsed
        spill [file rootname $deck].log $output
        dict set seconds $deck $elapsed
        if {$status ne {}} {
            lappend problems "ngspice failed on [file tail $deck]: $status"
        }
        foreach line [split $output \n] {
            if {[regexp -nocase {^\s*error|aborted|singular matrix|timestep too small} $line]} {
                lappend problems "ngspice on [file tail $deck]: [string trim $line]"
                break
            }
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $seconds
}

proc cone::collect {channel} {
    variable running
    dict with running $channel {
        append log [read $channel]
    }
    if {![eof $channel]} return
    set entry [dict get $running $channel]
    fconfigure $channel -blocking 1
    set status {}
    if {[catch {close $channel} message]} {
        set status [lindex [split $message \n] end]
    }
    dict unset running $channel
    set cone::finished [list [dict get $entry deck] [dict get $entry log] $status \
        [expr {([clock milliseconds] - [dict get $entry start]) / 1000.0}]]
}

# The whole bench on a finished flow. corners is a dict: corner name -> {liberty PATH spef PATH}. Writes into
# work and returns the figures.
proc cone::bench {work verilog sdc kit_spice models corners} {
    variable outputs
    variable clock
    variable reset
    variable driver
    variable roles
    variable plan
    variable timing

    file mkdir $work
    set netlist [read_verilog $verilog]
    set kit [read_kit $kit_spice]
    set cycles [expected_high $plan]

    set decks {}
    set figures [dict create]
    set cone {}
    dict for {corner files} $corners {
        set liberty [read_liberty [dict get $files liberty]]
        set conditions [liberty_conditions [dict get $files liberty]]
        if {$cone eq {}} {
            set cone [select $netlist $liberty $outputs]
            write_verilog [file join $work cone.v] $netlist $cone cam_ctrl_cone
        }
        set loads [net_loads $netlist $liberty $cone [read_spef [dict get $files spef]] \
            [read_sdc_loads $sdc [dict get $netlist ports]]]
        write_loads [file join $work loads_$corner.txt] $loads

        set vdd [dict get $conditions vdd]
        set sources [stimulus $netlist $liberty $cone $plan $timing $roles $clock $reset $vdd]
        set probes [concat $clock [dict get $cone outputs]]
        set cells [lsort -unique [concat $driver [lmap instance [dict get $cone instances] {
            dict get $netlist instances $instance cell}]]]
        set model_file [file join $work models_$corner.spice]
        write_models $models [dict get $conditions process] [device_sizes $kit $cells] $model_file
        set deck [file join $work cone_$corner.sp]
        set settings [dict create \
            title "cam_ctrl return cone, $corner corner ([dict get $conditions name])" \
            models [file normalize $model_file] \
            temp [dict get $conditions temp] vdd $vdd driver $driver sources $sources probes $probes \
            stop [dict get $timing stop] step [dict get $timing step] waves cone_$corner.txt]
        set written [write_deck $deck [file join $work cone.v] $kit \
            [read_loads [file join $work loads_$corner.txt]] $settings]
        dict set figures transistors [dict get $written transistors]
        dict set figures $corner [dict create vdd $vdd nodes [dict get $written nodes] \
            vectors [dict get $written vectors] deck $deck]
        lappend decks $deck
    }
    dict set figures instances [llength [dict get $cone instances]]
    dict set figures inputs [dict size [dict get $cone inputs]]

    # both corners side by side; the kit's own start-up file skips the model checks, which only warn
    spill [file join $work .spiceinit] "set ng_nomodcheck\nset num_threads=1\n"
    set here [pwd]
    cd $work
    set status [catch {run_decks $decks} seconds]
    cd $here
    if {$status} {
        error $seconds
    }

    dict for {corner files} $corners {
        set entry [dict get $figures $corner]
        set nodes [dict get $entry nodes]
        set waves [read_waves [file join $work cone_$corner.txt]]
        set lines [dict create]
        foreach net [dict get $cone outputs] {
            if {$net ne "pre_n"} {
                dict set lines $net "v([dict get $nodes $net])"
            }
        }
        set result [measure $waves [dict get $entry vdd] "v([dict get $nodes $clock])" \
            "v([dict get $nodes pre_n])" $lines $cycles]
        dict set figures $corner [dict merge $result [dict create seconds \
            [dict get $seconds [dict get $entry deck]]]]
    }
    return $figures
}

# The bench on the flow in build/flow, the corners' Liberty files as the flow's settings give them
proc cone::flow_bench {root make} {
    set flow [file join $root build flow]
    set reports [file join $flow reports sky130hd cam_ctrl base]
    set corners [dict create]
    foreach corner {slow fast} {
        set variable [string toupper $corner]_LIB_FILES
        if {[catch {exec {*}$make print-$variable} output]
                || ![regexp -line "^$variable: (\\S+)\\s*$" $output -> liberty]} {
            error "the flow's settings give no $variable"
        }
        dict set corners $corner [dict create liberty $liberty \
            spef [file join $reports final_$corner.spef]]
    }
    set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    set models $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
    return [bench [file join $flow cone] \
        [file join $flow results sky130hd cam_ctrl base 6_final.v] \
        [file join $root flow cam_ctrl.sdc] $kit $models $corners]
}

# Figures as the flow bench prints them. The glitch count is of the lines that rose outside evaluate at either
# corner, each line once.
proc cone::report {figures} {
    set glitches [lsort -unique [concat [dict get $figures slow glitches] [dict get $figures fast glitches]]]
    foreach corner {slow fast} {
        set entry [dict get $figures $corner]
        lassign [dict get $entry worst] line cycle
        puts [format "flow: cone %s corner: ngspice %.0f s, least margin at %s in the return of cycle %d,\
            rose outside evaluate: %s" $corner [dict get $entry seconds] $line $cycle \
            [expr {[llength [dict get $entry glitches]] ? [join [dict get $entry glitches] { }] : "none"}]]
    }
    puts "flow: cone of [dict get $figures instances] cells, [dict get $figures transistors] transistors,\
        [dict get $figures inputs] bench sources"
    puts [format "return_margin_slow_ns = %.3f" [dict get $figures slow margin]]
    puts [format "return_margin_fast_ns = %.3f" [dict get $figures fast margin]]
    puts [format "pre_n_fall_ns = %.3f" [dict get $figures slow pre_fall]]
    puts "sl_glitches = [llength $glitches]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set make [list make -s -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=[file join $root build flow]]
    if {[catch {cone::report [cone::flow_bench $root $make]} message]} {
        puts "cone: $message"
        exit 1
    }
}
