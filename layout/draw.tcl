# Draws the CAM core's leaf cells and the 4x4 unit array into the current folder (build/layout)

set ::grid 0.005

# Row plan shared by the bit tile, the sense and the unit array.
# Rails are met1 on the tile's bottom (VSS) and top (VDD) edges, centred on the edge, so
# neighbouring rows mirror about them. WL and ML run across on met3; columns run up on met2.
set ::row_pitch 9.0
set ::rail_w 0.48
set ::ml_y 4.5
set ::ml_w 0.3

# Geometry helpers, all in um

proc um {value} {
    return [format %.3fum $value]
}

proc on_grid {value} {
    return [format %.3f [expr {round($value / $::grid) * $::grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a port label on metal, over a rectangle of the given layer
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# an inner net name, so that extraction keeps it
proc net_label {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# Contacts and vias, centred on (x, y). Each paints the contact at its least size and
# the metal pads around it that the enclosure and minimum-area rules ask for.
array set ::via_layers {
    mcon  {viali li m1 0.17 0.23}
    via1  {m2contact m1 m2 0.26 0.32}
    via2  {m3contact m2 m3 0.28 0.38}
    via3  {m4contact m3 m4 0.32 0.40}
}

proc cut {kind x y} {
    lassign $::via_layers($kind) contact below above size pad
    set half [expr {$size / 2.0}]
    set padhalf [expr {$pad / 2.0}]
    rect $below [expr {$x - $padhalf}] [expr {$y - $half}] [expr {$x + $padhalf}] [expr {$y + $half}]
    rect $above [expr {$x - $half}] [expr {$y - $padhalf}] [expr {$x + $half}] [expr {$y + $padhalf}]
    rect $contact [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias from met1 up to the given metal
proc cut_stack {top x y} {
    set order {m2 via1 m3 via2 m4 via3}
    foreach {metal kind} $order {
        cut $kind $x $y
        if {$metal eq $top} break
    }
}

# Substrate and well taps, centred on (x, y), joined up to met1. An n-tap must sit in nwell.
proc tap {kind x y} {
    set diffusion [expr {$kind eq "p" ? "ptap" : "ntap"}]
    set contact [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    rect $diffusion [expr {$x - 0.145}] [expr {$y - 0.205}] [expr {$x + 0.145}] [expr {$y + 0.205}]
    rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    cut mcon $x $y
}

# Devices. The kit's generator draws each one, with its terminals on met1; we read the
# terminal pads back from the saved cell, because no command returns them.

proc device_cell {type w l} {
    set key "$type $w $l"
    if {[info exists ::device_cache($key)]} {
        return $::device_cache($key)
    }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf 1 m 1 \
        guard 0 topc 1 botc 0]
    load $cell
    select top cell
    save $cell
    load $::edit_cell
    set ::device_cache($key) $cell
    set ::device_pads($cell) [read_pads $cell.mag]
    return $cell
}

# met1 pads of a saved device cell: gate (above the channel), left and right diffusion
proc read_pads {path} {
    set channel [open $path]
    set layer ""
    set boxes {}
    while {[gets $channel line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {($layer eq "metal1" || $layer eq "viali") && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend boxes [list [on_grid [expr {$x1 * $::grid}]] [on_grid [expr {$y1 * $::grid}]] \
                [on_grid [expr {$x2 * $::grid}]] [on_grid [expr {$y2 * $::grid}]]]
        }
    }
    close $channel
    set groups [merge_touching $boxes]
    set pads {}
    foreach group $groups {
        lassign $group x1 y1 x2 y2
        if {$x2 < 0} {
            dict set pads s $group
        } elseif {$x1 > 0} {
            dict set pads d $group
        } else {
            dict set pads g $group
        }
    }
    foreach name {g s d} {
        if {![dict exists $pads $name]} {
            error "device cell $path: no $name pad among [llength $groups] met1 groups"
        }
    }
    return $pads
}

proc touching {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

proc merge_touching {boxes} {
    set groups {}
    foreach item $boxes {
        set merged $item
        set rest {}
        foreach group $groups {
            if {[touching $group $merged]} {
                lassign $group gx1 gy1 gx2 gy2
                lassign $merged mx1 my1 mx2 my2
                set merged [list [expr {min($gx1, $mx1)}] [expr {min($gy1, $my1)}] \
                    [expr {max($gx2, $mx2)}] [expr {max($gy2, $my2)}]]
            } else {
                lappend rest $group
            }
        }
        set groups [linsert $rest end $merged]
    }
    # a merge can join two earlier groups
    if {[llength $groups] < [llength $boxes] && [llength $groups] > 1} {
        set again [merge_touching $groups]
        if {[llength $again] < [llength $groups]} {
            return $again
        }
    }
    return $groups
}

# point transform of Magic's orientations (90 turns clockwise)
proc orient_point {orient x y} {
    switch -- $orient {
        0   { return [list $x $y] }
        90  { return [list $y [expr {-$x}]] }
        180 { return [list [expr {-$x}] [expr {-$y}]] }
        270 { return [list [expr {-$y}] $x] }
        h   { return [list [expr {-$x}] $y] }
        v   { return [list $x [expr {-$y}]] }
        default { error "orientation $orient is not handled" }
    }
}

proc orient_box {orient x y box} {
    lassign $box x1 y1 x2 y2
    lassign [orient_point $orient $x1 $y1] ax ay
    lassign [orient_point $orient $x2 $y2] bx by
    return [list [on_grid [expr {min($ax, $bx) + $x}]] [on_grid [expr {min($ay, $by) + $y}]] \
        [on_grid [expr {max($ax, $bx) + $x}]] [on_grid [expr {max($ay, $by) + $y}]]]
}

# Places a kit transistor with its centre at (x, y) in the edit cell and returns its
# met1 pads there as a dict: g (gate), and s and d (the left and right diffusion of the
# device before it is turned).
proc device {type w l x y {orient 0}} {
    set cell [device_cell $type $w $l]
    set x [on_grid $x]
    set y [on_grid $y]
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y] $orient
    set pads {}
    dict for {name pad} $::device_pads($cell) {
        dict set pads $name [orient_box $orient $x $y $pad]
    }
    return $pads
}

# centre of a pad
proc pad_mid {pad} {
    lassign $pad x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# a wire of width w from (x1, y1) to (x2, y2), horizontal then vertical
proc trace {layer w x1 y1 x2 y2} {
    set half [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    rect $layer [expr {$x2 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x2 + $half}] [expr {max($y1, $y2) + $half}]
}

proc start_cell {name} {
    set ::edit_cell $name
    load $name
}

proc finish_cell {name} {
    select top cell
    save $name
}

# Cells

proc draw_ignore_pd {} {
    error "ignore_pd is not drawn yet"
}

proc draw_dck_cell {} {
    error "dck_cell is not drawn yet"
}

proc draw_ml_sense {} {
    error "ml_sense is not drawn yet"
}

proc draw_nor11t_cell {} {
    error "nor11t_cell is not drawn yet"
}

proc draw_cam_unit {} {
    error "cam_unit is not drawn yet"
}

# A failed step must fail make, so every error leaves Magic with a non-zero status.
# DRAW_CELLS picks some cells while one is being drawn
set cells {ignore_pd dck_cell ml_sense nor11t_cell cam_unit}
if {[info exists ::env(DRAW_CELLS)]} {
    set cells $::env(DRAW_CELLS)
}
foreach cell $cells {
    if {[catch {draw_$cell} problem]} {
        puts stderr "draw.tcl: $cell: $problem"
        exit 1
    }
}
quit -noprompt
