# Draws the CAM core's leaf cells and the 4x4 unit array into the current folder (build/layout)

set ::grid 0.005

# Row plan shared by the bit tile, the sense and the unit array.
# Rails are met1 on the tile's bottom (VSS) and top (VDD) edges, centred on the edge, so
# neighbouring rows mirror about them. WL and ML run across on met3; columns run up on met2.
set ::row_pitch 9.0
set ::rail_w 0.48
set ::ml_y 4.5
set ::ml_w 0.3
set ::nwell_y 4.2

# ml_sense as the unit array places it: its width and the MATCH pad, from the cell's origin
set ::sense_w 4.2
set ::match_pad [list 3.69 [expr {$::nwell_y + 0.75}] 4.13 [expr {$::nwell_y + 1.25}]]

# nor11t_cell stands alone with a height of its own
set ::nor11t_height 4.6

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
# the metal pads (width and height) around it that the enclosure and minimum-area rules ask for.
# An mcon is drawn at its cut size, so met1 must enclose it, and met3 must enclose a
# via2 by 0.025 more than Magic draws it.
array set ::via_layers {
    mcon  {viali 0.17 li {0.23 0.17} m1 {0.23 0.29}}
    via1  {m2contact 0.26 m1 {0.32 0.26} m2 {0.26 0.32}}
    via2  {m3contact 0.28 m2 {0.38 0.28} m3 {0.34 0.38}}
    via3  {m4contact 0.32 m3 {0.40 0.32} m4 {0.38 0.40}}
}

# turned swaps the pads' width and height
proc cut {kind x y {turned 0}} {
    lassign $::via_layers($kind) contact size below below_pad above above_pad
    foreach layer [list $below $above] pad [list $below_pad $above_pad] {
        lassign $pad width height
        if {$turned} {
            lassign $pad height width
        }
        rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
            [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    }
    set half [expr {$size / 2.0}]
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

# Places a device so that the bottom or top edge of its diffusion (and of its source and
# drain pads) lies at y, and returns its pads as device does.
proc device_edge {type w l x edge y {orient 0}} {
    set cell [device_cell $type $w $l]
    lassign [orient_box $orient 0 0 [dict get $::device_pads($cell) s]] - low - high
    set centre [expr {$edge eq "bottom" ? $y - $low : $y - $high}]
    return [device $type $w $l $x $centre $orient]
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

# a pad stretched up or down to y, such as a source to its rail
proc strap {layer pad y} {
    lassign $pad x1 y1 x2 y2
    rect $layer $x1 [expr {min($y1, $y)}] $x2 [expr {max($y2, $y)}]
}

# A drawing left in the folder by an earlier run would be read back and drawn over, so
# it is deleted first.
proc start_cell {name} {
    set ::edit_cell $name
    file delete -force $name.mag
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

# gate contacts of an NMOS and the PMOS above it, joined on poly and met1
proc join_gates {lower upper} {
    lassign [dict get $lower g] x1 - x2 bottom
    lassign [pad_mid [dict get $lower g]] x
    set top [lindex [dict get $upper g] 1]
    rect m1 $x1 $bottom $x2 $top
    rect poly [expr {$x - 0.165}] $bottom [expr {$x + 0.165}] $top
}

proc draw_ml_sense {} {
    set pitch $::row_pitch
    set half [expr {$::rail_w / 2.0}]
    set width $::sense_w
    start_cell ml_sense

    # devices, gate contacts facing the well edge
    # The kit's PMOS carries its own well 0.5 past its diffusion on the gate side, so the PMOS
    # start 0.5 above the row's well edge. The NMOS gate contacts stop one mcon spacing short
    # of the PMOS ones and are joined to them on poly and met1.
    set pbottom [expr {$::nwell_y + 0.5}]
    set ntop [expr {$::nwell_y - 0.46}]
    set pre [device_edge pfet_01v8 2 0.15 0.6 bottom $pbottom v]
    set psense [device_edge pfet_01v8 2 0.15 1.6 bottom $pbottom v]
    set nsense [device_edge nfet_01v8 0.42 0.15 1.6 top $ntop]
    set keep [device_edge pfet_01v8 0.5 0.15 2.6 bottom $pbottom v]
    set pout [device_edge pfet_01v8 1 0.15 3.6 bottom $pbottom v]
    set nout [device_edge nfet_01v8 0.84 0.15 3.6 top $ntop]

    join_gates $nsense $psense
    join_gates $nout $pout

    lassign [dict get $psense d] - - - top
    lassign [dict get $nout d] - bottom
    if {$top > $pitch - $half - 0.14 || $bottom < $half + 0.14} {
        error "nwell_y $::nwell_y leaves no room for the sense in a row pitch of $pitch"
    }

    # rails, well and taps
    pin VSS m1 0 -$half $width $half
    pin VDD m1 0 [expr {$pitch - $half}] $width [expr {$pitch + $half}]
    rect nwell 0 $::nwell_y $width $pitch
    foreach pad [list [dict get $pre s] [dict get $psense s] [dict get $keep d] [dict get $pout s]] {
        strap m1 $pad $pitch
    }
    foreach pad [list [dict get $nsense s] [dict get $nout s]] {
        strap m1 $pad 0
    }
    tap n 2.82 [expr {$pitch - 0.45}]
    tap p 2.6 0.45
    rect m1 2.485 0 2.715 0.45

    # ML on met1
    lassign [dict get $pre d] - y1 x2
    lassign [dict get $psense g] gx1 gy1 - gy2
    rect m1 [expr {$x2 - 0.05}] $gy1 [expr {$x2 + 0.09}] [expr {$y1 + 0.2}]
    rect m1 [expr {$x2 - 0.05}] $gy1 $gx1 $gy2

    # SENSE
    lassign [dict get $nsense d] - y1 x2
    lassign [dict get $psense d] - py1
    lassign [dict get $pout g] gx1 gy1 - gy2
    rect m1 [expr {$x2 - 0.05}] $y1 [expr {$x2 + 0.09}] [expr {$py1 + 0.2}]
    rect m1 [expr {$x2 - 0.05}] $gy1 $gx1 $gy2
    net_label SENSE m1 [expr {$x2 - 0.05}] $gy1 [expr {$x2 + 0.09}] $gy2

    # MATCH and its pad
    lassign [dict get $nout d] - y1 x2
    lassign [dict get $pout d] - py1
    rect m1 [expr {$x2 - 0.05}] $y1 [expr {$x2 + 0.09}] [expr {$py1 + 0.2}]
    lassign [pad_mid [dict get $pout d]] x y
    cut via1 $x $y
    pin MATCH m2 {*}$::match_pad

    # PRE_N column, kept left of ML
    lassign [pad_mid [dict get $pre g]] x y
    set column [expr {$x - 0.25}]
    cut via1 $column $y
    pin PRE_N m2 [expr {$column - 0.13}] 0 [expr {$column + 0.13}] $pitch

    # ML from the tile, on to the keeper
    lassign [pad_mid [dict get $pre d]] hub
    lassign [pad_mid [dict get $keep s]] keep_x joint
    cut via2 $hub $::ml_y
    trace m2 0.38 $hub $::ml_y $hub $joint
    trace m2 0.26 $hub $joint $keep_x $joint
    cut via1 $hub $joint
    cut via1 $keep_x $joint
    set ml_half [expr {$::ml_w / 2.0}]
    pin ML m3 0 [expr {$::ml_y - $ml_half}] [expr {$hub + 0.17}] [expr {$::ml_y + $ml_half}]

    finish_cell ml_sense
}

# A box in one half of a mirrored cell: a1 and a2 are distances from the axis, and side is
# -1 for the left half or 1 for the right.
proc side_box {side a1 y1 a2 y2} {
    set x1 [expr {$side * $a1}]
    set x2 [expr {$side * $a2}]
    return [list [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2]
}

proc side_rect {side layer a1 y1 a2 y2} {
    rect $layer {*}[side_box $side $a1 $y1 $a2 $y2]
}

# One half of the 11T-NOR cell: the inverter that drives node, its access device, and the
# transmission gate from searchline to MM whose PMOS is gated by node. The node reaches
# the other half's gates on met2 at height track.
proc nor11t_half {side node bitline searchline track} {
    set top $::nor11t_height
    set inner [expr {$side < 0 ? "d" : "s"}]

    # devices
    set pull_up [device_edge pfet_01v8 0.42 0.15 [expr {$side * 1.0}] bottom 3.7 v]
    set pull_down [device_edge nfet_01v8 0.42 0.15 [expr {$side * 1.0}] top 2.2]
    device_edge nfet_01v8 0.42 0.15 [expr {$side * 2.2}] top 0.8
    set gate_p [device_edge pfet_01v8 0.42 0.15 [expr {$side * 2.2}] bottom 3.7 v]
    set gate_n [device_edge nfet_01v8 0.42 0.15 [expr {$side * 2.2}] top 2.2]
    join_gates $pull_down $pull_up
    strap m1 [dict get $pull_up $inner] $top
    strap m1 [dict get $pull_down $inner] 0

    # storage node, down to the access device and across to the other half
    side_rect $side m1 1.285 0.45 1.425 3.9
    side_rect $side m1 1.285 0.45 2.0 0.73
    side_rect $side m1 1.285 3.265 2.2 3.495
    net_label $node m1 {*}[side_box $side 1.285 1.0 1.425 1.5]
    cut via1 [expr {$side * 1.45}] $track
    trace m2 0.26 [expr {$side * 1.45}] $track [expr {-$side * 1.0}] $track
    cut via1 [expr {-$side * 1.0}] $track 1

    # The other node reaches the transmission gate's NMOS on poly, under the storage node,
    # so that gate's met1 pad stands alone and is grown to met1's least area.
    side_rect $side poly 1.0 2.31 2.2 2.64
    lassign [dict get $gate_n g] x1 y1 x2
    rect m1 $x1 $y1 $x2 [expr {$y1 + 0.3}]

    # bitline
    side_rect $side m1 2.42 0.45 3.15 0.73
    cut via1 [expr {$side * 3.15}] 0.59 1
    pin $bitline m2 {*}[side_box $side 3.02 0 3.28 $top]

    # searchline over the transmission gate's inner pads
    foreach device [list $gate_p $gate_n] {
        lassign [pad_mid [dict get $device $inner]] - y
        cut via1 [expr {$side * 1.98}] $y
    }
    pin $searchline m2 {*}[side_box $side 1.85 0 2.11 $top]

    # MM
    side_rect $side m1 2.49 1.9 2.81 4.0
    cut_stack m3 [expr {$side * 2.65}] 2.475

    # wordline
    side_rect $side m1 2.2 0.96 2.81 1.19
    cut_stack m3 [expr {$side * 2.65}] 1.075
}

proc draw_nor11t_cell {} {
    set top $::nor11t_height
    set edge 3.35
    set half [expr {$::rail_w / 2.0}]
    start_cell nor11t_cell

    # rails, well and taps
    pin VSS m1 -$edge -$half $edge $half
    pin VDD m1 -$edge [expr {$top - $half}] $edge [expr {$top + $half}]
    rect nwell -$edge 3.2 $edge $top
    tap p -0.22 0.5
    tap n 0 4.15
    rect m1 -0.115 4.15 0.115 $top

    # match pull-down on the axis
    set match [device_edge nfet_01v8 0.42 0.15 0 top 2.2]
    strap m1 [dict get $match s] 0
    cut_stack m3 [lindex [pad_mid [dict get $match d]] 0] 1.79
    cut_stack m3 {*}[pad_mid [dict get $match g]]
    rect m3 -2.65 2.325 2.65 2.625

    # rows
    pin ML m3 -$edge 1.64 $edge 1.94
    pin WL m3 -$edge 0.925 $edge 1.225

    # The two nodes cross on met2 at different heights, the only place where the halves differ.
    nor11t_half -1 Q BL SL 3.395
    nor11t_half 1 QB BLB SLB 2.935

    finish_cell nor11t_cell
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
