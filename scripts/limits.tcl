# Limits of the specification's rows, read from a signoff configuration and the files it includes

# The value of key (min or max) of the [[spec]] row called name. A row that is missing, given twice or
# without that key, or a value that is not a number, raises an error. Included files are found from the
# project's root, by default the folder above the configuration's own.
proc row_limit {config name key {root {}}} {
    set found {}
    foreach path [limits_files $config $root] {
        set channel [open $path]
        set lines [split [read $channel] \n]
        close $channel

        set row {}
        foreach line [concat $lines {{[[end]]}}] {
            if {[regexp {^\s*\[\[?[^\]]*\]\]?\s*$} $line]} {
                if {[dict exists $row name] && [dict get $row name] eq $name} {
                    if {$found ne {}} {
                        error "row $name is given twice"
                    }
                    if {![dict exists $row $key]} {
                        error "row $name has no $key"
                    }
                    set found [dict get $row $key]
                }
                set row [expr {[string match {*\[\[spec\]\]*} $line] ? {spec 1} : {}}]
                continue
            }
            if {[dict exists $row spec] && [regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> field value]} {
                dict set row $field [string trim $value {"}]
            }
        }
    }
    if {$found eq {}} {
        error "no row $name in $config"
    }
    if {![string is double -strict $found]} {
        error "row $name has $key '$found', not a number"
    }
    return $found
}

# The configuration and every file that it includes, by paths relative to the project's root
proc limits_files {config root} {
    if {$root eq {}} {
        set root [file dirname [file dirname [file normalize $config]]]
    }
    set channel [open $config]
    set text [read $channel]
    close $channel
    set files [list $config]
    foreach {-> included} [regexp -all -inline -line {^\s*include\s*=\s*"([^"]+)"} $text] {
        lappend files [file join $root $included]
    }
    return $files
}
