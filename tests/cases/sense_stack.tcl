# Three rows of ml_sense mirrored about their shared rails, each beside a copy mirrored about
# its ML edge. Magic runs it in a folder that holds a copy of draw.tcl with the plan under test.
rename quit quit_magic
proc quit {args} {}
source draw.tcl

set pitch $::row_pitch
set twice [expr {2 * $pitch}]
start_cell sense_stack
foreach {y orient} [list 0 0 0 h $twice v $twice 180 $twice 0 $twice h] {
    getcell ml_sense child 0 0 parent [um 0] [um $y] $orient
}

# ports
lassign $::match_pad x1 y1 x2 y2
foreach row {0 1 2} base [list 0 $twice $twice] sign {1 -1 1} {
    set ml [expr {$base + $sign * $::ml_y}]
    pin ML$row m3 -0.1 [expr {$ml - 0.1}] 0.1 [expr {$ml + 0.1}]
    set low [expr {min($base + $sign * $y1, $base + $sign * $y2)}]
    set high [expr {max($base + $sign * $y1, $base + $sign * $y2)}]
    pin MATCHR$row m2 $x1 $low $x2 $high
    pin MATCHL$row m2 -$x2 $low -$x1 $high
}
pin PRE_NR m2 0.25 0.1 0.45 0.3
pin PRE_NL m2 -0.45 0.1 -0.25 0.3
pin VSS m1 -1 -0.1 1 0.1
pin VSS m1 -1 [expr {$twice - 0.1}] 1 [expr {$twice + 0.1}]
pin VDD m1 -1 [expr {$pitch - 0.1}] 1 [expr {$pitch + 0.1}]
pin VDD m1 -1 [expr {3 * $pitch - 0.1}] 1 [expr {3 * $pitch + 0.1}]

finish_cell sense_stack
quit_magic -noprompt
