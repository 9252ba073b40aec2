# Timing and flip-flop reports of the routed cam_ctrl, run by scripts/flow.tcl inside the stock flow's `make run`

set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
set rcx_rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A

# libraries and the routed design
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}
read_db $results/6_final.odb

# parasitics, max RC at the slow corner and min RC at the fast one
foreach {corner rules} {slow max fast min} {
    extract_parasitics -ext_model_file $rcx_rules.$rules.calibre
    write_spef $reports/final_$corner.spef
}
foreach corner {slow fast} {
    read_spef -corner $corner $reports/final_$corner.spef
}

# The committed SDC, not 6_final.sdc, so that the port budgets follow the built tree and the derate is ours
set ::clock_tree_built 1
source $::env(CAM_CTRL_SDC)

# worst path of every group, each corner
foreach corner {slow fast} {
    report_checks -path_delay max -scenes $corner -digits 3 > $reports/final_setup_$corner.rpt
    report_checks -path_delay min -scenes $corner -digits 3 > $reports/final_hold_$corner.rpt
}

# The array interface path by path, read by hand. The last three are the returns at the capture edge: the
# last search line and pre_n to fall, and the first change of the evaluate latches' D input, which pre_n
# follows once the search-line enable has fallen.
set drive_latches [get_cells {drive_a drive_b}]
set evaluate_inputs [get_pins {evaluate_a/D evaluate_b/D}]
set search_lines [get_ports {sl_in[*] slb_in[*]}]
foreach corner {slow fast} {
    set file $reports/final_array_$corner.rpt
    report_checks -path_delay max -scenes $corner -digits 3 -rise_to [get_ports pre_n] > $file
    report_checks -path_delay max -scenes $corner -digits 3 -rise_to $search_lines >> $file
    report_checks -path_delay max -scenes $corner -digits 3 -from [get_ports {match[*]}] >> $file
    report_checks -path_delay min -scenes $corner -digits 3 -to [get_ports pre_n] >> $file
    report_checks -path_delay min -scenes $corner -digits 3 -from [get_ports {match[*]}] >> $file
    report_checks -path_delay max -scenes $corner -digits 3 -from $drive_latches -fall_to $search_lines >> $file
    report_checks -path_delay max -scenes $corner -digits 3 -from $drive_latches -fall_to [get_ports pre_n] >> $file
    report_checks -path_delay min -scenes $corner -digits 3 -from $drive_latches -to $evaluate_inputs >> $file
}

# The precharge check alone: the last fall of pre_n or a search line, against the falling edge less the
# precharge budget
foreach corner {slow fast} {
    report_checks -path_delay max -scenes $corner -digits 3 -fall_to [list [get_ports pre_n] $search_lines] \
        > $reports/final_precharge_$corner.rpt
}

# every flip-flop with the nets on its outputs
set channel [open $reports/final_flops.rpt w]
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {![$master isSequential]} continue
    set outputs {}
    foreach iterm [$inst getITerms] {
        if {![$iterm isOutputSignal]} continue
        set net [$iterm getNet]
        if {$net eq "NULL"} continue
        lappend outputs "[[$iterm getMTerm] getName]=[$net getName]"
    }
    puts $channel [join [list [$inst getName] [$master getName] {*}$outputs] " "]
}
close $channel
