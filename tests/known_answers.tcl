# Known-answer procedures of the checks that count ::passed and ::failed, with their inputs in ::cases

proc case {name} {
    return [file join $::cases $name]
}

proc expect {name script want} {
    if {[catch {uplevel 1 $script} got]} {
        puts "FAIL $name: $got"
        incr ::failed
    } elseif {$got ne $want} {
        puts "FAIL $name: got '$got', expected '$want'"
        incr ::failed
    } else {
        puts "ok   $name: $got"
        incr ::passed
    }
}
