# Text helpers for the SPICE generators

# long instance and port lines go on as continuation lines
proc wrap {text} {
    set out {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "*"} {
            lappend out $line
            continue
        }
        set piece {}
        foreach word [split $line " "] {
            if {[string length $piece] + [string length $word] > 90 && $piece ne {}} {
                lappend out $piece
                set piece "+"
            }
            if {$piece eq {}} {
                set piece $word
            } else {
                append piece " " $word
            }
        }
        lappend out $piece
    }
    return [join $out \n]
}
