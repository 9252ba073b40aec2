# Draws the CAM core's leaf cells and the 4x4 unit array into the current folder (build/layout)

set ::grid 0.005

# Row plan shared by the bit tile, the sense and the unit array.
# Rails are met1 on the tile's bottom (VSS) and top (VDD) edges, centred on the edge, so
# neighbouring rows mirror about them. The n-well spans from nwell_y to the top edge.
# WL runs across on met3, and ML meets its neighbours on met3 at every tile edge (it
# runs on met4 inside the tile); columns run up on met2.
set ::row_pitch 9.0
set ::rail_w 0.48
set ::nwell_y 4.34
set ::ml_y 3.2
set ::ml_w 0.3
set ::wl_y 0.5
set ::wl_w 0.3

# met3 tracks inside the tile: the bitline straps between the two copies, and the four
# storage nodes, which cross copy A to reach ignore_pd
set ::track_w 0.3
array set ::track_y {
    BL 1.65
    BLB 2.3
    QB 4.7
    Q 5.4
    Q2 6.1
    Q2B 6.8
}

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
# the pads around it that the enclosure and minimum-area rules ask for: for every kind,
# the layer below, its pad width and height, the layer above and its pad width and height.
# Direction v turns both pads by 90 degrees, for a pad that has to be narrow in x.
array set ::via_layers {
    licon {polycont 0.17 poly 0.33 0.33 li 0.33 0.17}
    mcon  {viali 0.17 li 0.23 0.17 m1 0.23 0.29}
    via1  {via1 0.26 m1 0.32 0.26 m2 0.26 0.32}
    via2  {via2 0.28 m2 0.38 0.28 m3 0.34 0.38}
    via3  {via3 0.32 m3 0.40 0.32 m4 0.34 0.40}
}

proc cut {kind x y {direction h}} {
    lassign $::via_layers($kind) contact size below below_w below_h above above_w above_h
    if {$direction eq "v"} {
        lassign [list $below_h $below_w $above_h $above_w] below_w below_h above_w above_h
    }
    foreach {layer w h} [list $below $below_w $below_h $above $above_w $above_h $contact $size $size] {
        rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    }
}

# vias from the given metal (met1 by default) up to another; a met3 that only carries a
# via2 up to a via3 is too small for met3's least area, so it is widened
proc cut_stack {top x y {from m1}} {
    set order {m2 via1 m3 via2 m4 via3}
    set start [expr {$from eq "m1" ? 0 : [lsearch $order $from] + 2}]
    foreach {metal kind} [lrange $order $start end] {
        cut $kind $x $y
        if {$metal eq $top} break
    }
    if {$top eq "m4"} {
        rect m3 [expr {$x - 0.32}] [expr {$y - 0.19}] [expr {$x + 0.32}] [expr {$y + 0.19}]
    }
}

# A gate contact up to met1 at (x, y), for a device drawn with gate contact none; the
# caller draws the poly from the gate to the pad.
proc gate_contact {x y} {
    cut licon $x $y
    cut mcon $x $y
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
# terminal pads back from the saved cell, because no command returns them. A device drawn
# with gate contact none has bare poly ends, for a gate that the caller wires in poly.
# Metal names the diffusion ends that get met1 (both, s, d or none): an end without
# keeps its contact and li only, for a node shared with a neighbour or contacted by
# the caller.

proc device_cell {type w l contact metal} {
    set key "$type $w $l $contact $metal"
    if {[info exists ::device_cache($key)]} {
        return $::device_cache($key)
    }
    set top [expr {$contact eq "top"}]
    # the kit's drain is the left end
    set drain [expr {$metal in {both s} ? 100 : 0}]
    set source [expr {$metal in {both d} ? 100 : 0}]
    set cell [kit_cell $key sky130_fd_pr__$type w $w l $l nf 1 m 1 \
        guard 0 topc $top botc 0 viadrn $drain viasrc $source]
    set ::device_pads($cell) [read_pads $cell.mag $top $metal]
    return $cell
}

# A kit generator's cell, saved into the folder and cached under key
proc kit_cell {key device args} {
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    load $cell
    select top cell
    save $cell
    load $::edit_cell
    set ::device_cache($key) $cell
    return $cell
}

# met1 pads of a saved device cell: gate (above the channel), left and right diffusion
proc read_pads {path gate metal} {
    set channel [open $path]
    set layer ""
    set boxes {}

    # Magic saves a cell whose coordinates are all even at its coarser 0.01 grid, with no
    # magscale line, so the unit is read from the file.
    set unit 0.01
    while {[gets $channel line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {($layer eq "metal1" || $layer eq "viali") && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend boxes [list [on_grid [expr {$x1 * $unit}]] [on_grid [expr {$y1 * $unit}]] \
                [on_grid [expr {$x2 * $unit}]] [on_grid [expr {$y2 * $unit}]]]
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
    set names [dict get {both {s d} s s d d none {}} $metal]
    if {$gate} {
        lappend names g
    }
    foreach name $names {
        if {![dict exists $pads $name]} {
            error "device cell $path: no $name pad among [llength $groups] met1 groups"
        }
    }
    if {[dict size $pads] != [llength $names]} {
        error "device cell $path: [dict size $pads] met1 groups, expected [llength $names]"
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
# met1 pads there as a dict: g (gate, when it has a contact), and s and d (the left and
# right diffusion of the device before it is turned).
proc device {type w l x y {orient 0} {contact top} {metal both}} {
    set cell [device_cell $type $w $l $contact $metal]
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
    set cell [device_cell $type $w $l top both]
    lassign [orient_box $orient 0 0 [dict get $::device_pads($cell) s]] - low - high
    set centre [expr {$edge eq "bottom" ? $y - $low : $y - $high}]
    return [device $type $w $l $x $centre $orient]
}

# Places a device by the centre of its diffusion. A kit device with a gate contact has
# its origin off that centre, by 0.155 (nfet) or 0.18 (pfet) towards the contact.
proc fet {type w l x y {orient 0} {contact top} {metal both}} {
    set shift 0
    if {$contact eq "top"} {
        set shift [expr {$type eq "nfet_01v8" ? 0.155 : 0.18}]
    }
    if {$orient eq "v"} {
        set shift [expr {-$shift}]
    }
    return [device $type $w $l $x [expr {$y + $shift}] $orient $contact $metal]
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
# it is deleted first. The cell is created before it is loaded because load searches
# the kit's libraries too, and the kit's SRAM macros have a write_driver of their own.
proc start_cell {name} {
    set ::edit_cell $name
    file delete -force $name.mag
    cellname create $name
    load $name
}

proc finish_cell {name} {
    select top cell
    save $name
}

# Rails, n-well, ML and WL across a cell of the row, from x = 0 to x = width. ML runs
# on met4 inside the tile and drops to met3 at the edges named in ml_edges (left,
# right), where the row plan has it meet the next tile or ml_sense. On met3 it couples
# to every column and strip below it: 0.195 fF/um in dck_cell, against 0.11 on met4.
proc row_frame {width ml_edges} {
    set half [expr {$::rail_w / 2.0}]
    rect m1 0 [expr {-$half}] $width $half
    rect m1 0 [expr {$::row_pitch - $half}] $width [expr {$::row_pitch + $half}]
    rect nwell 0 $::nwell_y $width $::row_pitch
    rect m3 0 [expr {$::wl_y - $::wl_w / 2.0}] $width [expr {$::wl_y + $::wl_w / 2.0}]
    set y1 [expr {$::ml_y - $::ml_w / 2.0}]
    set y2 [expr {$::ml_y + $::ml_w / 2.0}]
    rect m4 0 $y1 $width $y2
    foreach edge $ml_edges {
        set x1 [expr {$edge eq "left" ? 0 : $width - 0.8}]
        rect m3 $x1 $y1 [expr {$x1 + 0.8}] $y2
        cut via3 [expr {$x1 + 0.4}] $::ml_y
    }
}

# a horizontal met3 track of the tile from x1 to x2
proc track {name x1 x2} {
    set half [expr {$::track_w / 2.0}]
    rect m3 $x1 [expr {$::track_y($name) - $half}] $x2 [expr {$::track_y($name) + $half}]
}

# a vertical wire of the given layer and width at x, from y1 to y2
proc riser {layer w x y1 y2} {
    set half [expr {$w / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Cells

# ignore_pd: two series stacks from ML to VSS on one diffusion of four devices, VSS at
# both ends and ML in the middle, so the stacks share one ML drain. The gates alternate
# between contacts above and below the diffusion, 0.4 or 0.55 out, so that no contact
# comes within 0.21 of a neighbour's poly end; each gate rises on met2 to the met3
# track that arrives from dck_cell at the right edge.
set ::ignore_w 2.32

proc draw_ignore_pd {} {
    start_cell ignore_pd
    set width $::ignore_w
    set cx [expr {$width / 2.0}]
    row_frame $width left

    # device, its met1 ends, gate, contact side, contact x and riser x, from the centre.
    # Only the VSS ends carry met1 along the diffusion; the middle nodes have none and
    # ML has a pad at its via only, which keeps ML off its neighbours. QB and Q2B take
    # the long risers from below, which evens out Q against QB over the whole tile.
    set fingers {
        -0.66 s    Q2B bottom -0.48 -0.48
        -0.22 none Q   top    -0.22 -0.05
         0.22 none QB  bottom  0.22  0.45
         0.66 d    Q2  top     0.66  0.9
    }
    foreach {dx metal gate side contact_dx riser_dx} $fingers {
        set x [expr {$cx + $dx}]
        device nfet_01v8 1.2 0.15 $x 2.9 0 none $metal
        set y [expr {$side eq "top" ? 3.9 : 1.75}]
        set neck [expr {$side eq "top" ? 3.6 : 2.2}]
        set contact [expr {$cx + $contact_dx}]
        set riser [expr {$cx + $riser_dx}]
        rect poly [expr {$x - 0.075}] [expr {min($y, $neck)}] [expr {$x + 0.075}] [expr {max($y, $neck)}]
        gate_contact $contact $y
        rect m1 [expr {min($contact, $riser) - 0.115}] [expr {$y - 0.145}] [expr {max($contact, $riser) + 0.115}] [expr {$y + 0.145}]
        cut via1 $riser $y [expr {$side eq "top" ? "h" : "v"}]
        riser m2 0.14 $riser $y $::track_y($gate)
        cut via2 $riser $::track_y($gate)
        track $gate [expr {min($riser - 0.19, $width - 0.8)}] $width
    }

    # shared ML drain, up to the met3 stub that starts at the left edge
    cut mcon $cx $::ml_y
    cut via1 $cx $::ml_y v
    cut via2 $cx $::ml_y
    rect m3 0 [expr {$::ml_y - $::ml_w / 2.0}] [expr {$cx + 0.17}] [expr {$::ml_y + $::ml_w / 2.0}]

    # VSS ends down to the rail, with the substrate tap
    foreach dx {-0.88 0.88} {
        riser m1 0.23 [expr {$cx + $dx}] 0 3.5
    }
    tap p [expr {$cx - 0.88}] 0.345

    # well tap
    tap n $cx 8.6
    rect m1 [expr {$cx - 0.115}] 8.6 [expr {$cx + 0.115}] $::row_pitch

    # ports
    set half [expr {$::rail_w / 2.0}]
    pin VSS m1 0 [expr {-$half}] $width $half
    pin ML m3 0 [expr {$::ml_y - $::ml_w / 2.0}] 0.8 [expr {$::ml_y + $::ml_w / 2.0}]
    foreach name {Q QB Q2 Q2B} {
        pin $name m3 [expr {$width - 0.3}] [expr {$::track_y($name) - 0.15}] $width [expr {$::track_y($name) + 0.15}]
    }
    finish_cell ignore_pd
}

# dck_cell: copy A (the 11T-NOR cell) at the left, next to ignore_pd, copy B (the 6T
# latch) at the right, and the eight L = 6 devices between them. Each copy is two mirror
# halves about its own axis; its inverters have no gate contacts of their own, so the
# drain strips run straight from NMOS to PMOS, and each gate is contacted on the outer
# side of the well boundary. The storage nodes cross the tile on met3 tracks, which also
# close each latch's cross-coupling.
#
# x positions: copy A's axis, the L = 6 devices' centre, copy B's axis, and the width.
set ::copy_a_x 2.4
set ::long_x [expr {$::copy_a_x + 5.83}]
set ::copy_b_x [expr {$::long_x + 4.95}]
set ::dck_w [expr {$::copy_b_x + 1.48}]
set ::tile_w [expr {$::ignore_w + $::dck_w}]
set ::row_end right

# Columns and the wordline, relative to the tile origin (ignore_pd's left edge). The
# search lines run over copy A, the bitlines over copy B.
array set ::column_x [list \
    SL  [expr {$::ignore_w + $::copy_a_x - 0.84}] \
    SLB [expr {$::ignore_w + $::copy_a_x + 0.84}] \
    BL  [expr {$::ignore_w + $::copy_b_x - 0.28}] \
    BLB [expr {$::ignore_w + $::copy_b_x + 0.28}]]

# One latch half of a copy, mirrored by side (-1 left, 1 right) about the axis at x0:
# the inverter at 0.94 + spread from the axis, sources outside, drain strip inside, and
# the access device below the NMOS, shifted in by 0.44 to share the drain's x. The gate
# (net gate) is contacted outside the boundary and rises on met2 to its track.
proc latch_half {x0 side spread gate} {
    set xo [expr {$x0 + $side * (0.94 + $spread)}]
    set inner [expr {$xo - $side * 0.22}]
    set outer [expr {$xo + $side * 0.22}]
    set access [expr {$xo - $side * 0.44}]
    fet nfet_01v8 1.6 0.15 $xo 3.04 0 none
    fet pfet_01v8 1.3 0.15 $xo 5.3 0 none
    fet nfet_01v8 1.0 0.15 $access 1.29 v

    # drain strip; sources to the rails
    riser m1 0.23 $inner 0.79 5.95
    riser m1 0.23 $outer 0 3.84
    riser m1 0.23 $outer 4.65 $::row_pitch

    # gate: poly across the boundary, contact outside, up to the track
    rect poly [expr {$xo - 0.075}] 3.9 [expr {$xo + 0.075}] 4.6
    rect poly [expr {min($xo, $outer) - 0.075}] 4.1 [expr {max($xo, $outer) + 0.075}] 4.25
    gate_contact $outer 4.165
    cut via1 $outer 4.165
    riser m2 0.14 $outer 4.165 $::track_y($gate)
    cut via2 $outer $::track_y($gate)

    # wordline from the access gate, beside the drain strip
    set wl [expr {$access + $side * 0.21}]
    rect m1 [expr {min($access, $wl) - 0.16}] 0.4 [expr {max($access, $wl) + 0.16}] 0.63
    cut via1 $wl 0.515
    cut via2 $wl $::wl_y
    return [list $xo $inner [expr {$access - $side * 0.22}]]
}

proc draw_dck_cell {} {
    start_cell dck_cell
    row_frame $::dck_w right
    set ax $::copy_a_x
    set mx $::long_x
    set bx $::copy_b_x

    # Copy A. Left half holds Q, right half QB; each half's gate is the other half's node.
    foreach {side gate node bitline} {-1 QB Q BL 1 Q QB BLB} {
        lassign [latch_half $ax $side 0.96 $gate] xo inner bit_x

        # bitline up to its strap
        set bit_y $::track_y($bitline)
        if {$bit_y > 1.79} {
            riser m1 0.23 $bit_x 1.29 [expr {$bit_y + 0.13}]
        }
        cut via1 $bit_x $bit_y
        cut via2 $bit_x $bit_y
        set strap_x($bitline) $bit_x

        # transmission gate: NMOS below the boundary, PMOS above, match node inside,
        # down to MPD's gate
        set tx [expr {$ax + $side * 0.62}]
        set mm [expr {$tx - $side * 0.22}]
        set search [expr {$tx + $side * 0.22}]
        fet nfet_01v8 0.42 0.15 $tx 3.79 0 none
        set pmos [fet pfet_01v8 0.42 0.15 $tx 4.86]
        riser m1 0.23 $mm 3.27 5.07

        # NMOS gate joins the inverter's gate in poly under the drain strip
        rect poly [expr {min($xo, $tx) - 0.075}] 4.1 [expr {max($xo, $tx) + 0.075}] 4.25

        # PMOS gate from this half's own drain strip
        lassign [dict get $pmos g] gx1 gy1 gx2 gy2
        rect m1 [expr {min($inner - 0.115, $gx1)}] $gy1 [expr {max($inner + 0.115, $gx2)}] $gy2

        # search line column on both devices' outer ends
        cut via1 $search 3.79 v
        cut via1 $search 4.86 v
        riser m2 0.14 $search 0 $::row_pitch

        # own node up to its track
        set drop_y $::track_y($node)
        cut via1 $inner $drop_y
        cut via2 $inner $drop_y
    }

    # Match pull-down on the axis, its gate pad bridging both match node strips; its
    # gate contact is 0.2 clear of the transmission gates' diffusion above. ML leaves
    # the drain by one contact at 2.98, below the gate pad, and climbs on met2.
    fet nfet_01v8 0.7 0.15 $ax 2.76 0 top s
    rect m1 [expr {$ax - 0.515}] 3.27 [expr {$ax + 0.515}] 3.5
    riser m1 0.23 [expr {$ax - 0.22}] 0 3.11
    set x [expr {$ax + 0.22}]
    cut mcon $x 2.98
    cut via1 $x 2.98
    riser m2 0.26 $x 2.98 $::ml_y
    cut via2 $x $::ml_y
    cut via3 $x $::ml_y
    rect m3 [expr {$x - 0.32}] [expr {$::ml_y - 0.19}] [expr {$x + 0.32}] [expr {$::ml_y + 0.19}]
    tap p [expr {$ax - 0.22}] 0.345
    tap n $ax 8.6
    rect m1 [expr {$ax - 0.115}] 8.6 [expr {$ax + 0.115}] $::row_pitch

    # The L = 6 devices, bottom to top, by the centre of their diffusion. Left ends hold
    # copy A's nodes (Q, Q, QB, QB | Q, Q, QB, QB), right ends copy B's nodes or a rail.
    # Pairs with the same gate net share one gate contact strip.
    set long {
        n1 nfet_01v8 0.59  0 Q  VSS Q2B
        n2 nfet_01v8 1.79  0 Q  Q2  VDD
        n3 nfet_01v8 2.76  v QB Q2B VDD
        n4 nfet_01v8 3.65  0 QB VSS Q2
        p4 pfet_01v8 4.86  0 Q  VDD Q2B
        p3 pfet_01v8 6.105 0 Q  Q2  VSS
        p2 pfet_01v8 7.165 v QB Q2B VSS
        p1 pfet_01v8 8.41  v QB VDD Q2
    }
    foreach {name type y orient left right gate} $long {
        set pads($name) [fet $type 0.42 6 $mx $y $orient]
    }

    # left ends: one strip per pair of neighbours, 0.17 clear of the gate strips
    foreach {low high} {n1 n2 n3 n4 p4 p3 p2 p1} {
        set y1 [lindex [dict get $pads($low) s] 1]
        set y2 [lindex [dict get $pads($high) s] 3]
        rect m1 [expr {$mx - 3.38}] $y1 [expr {$mx - 3.15}] $y2
    }

    # copy A's nodes meet their tracks on two met2 risers over the devices
    foreach {net x low high} [list Q [expr {$mx - 2.6}] n2 p3 QB [expr {$mx - 2.15}] n3 p2] {
        foreach name [list $low $high] {
            lassign [dict get $pads($name) s] x1 y1 x2 y2
            rect m1 $x1 $y1 [expr {$x + 0.16}] $y2
            cut via1 $x [expr {($y1 + $y2) / 2.0}]
        }
        set y1 [expr {([lindex [dict get $pads($low) s] 1] + [lindex [dict get $pads($low) s] 3]) / 2.0}]
        set y2 [expr {([lindex [dict get $pads($high) s] 1] + [lindex [dict get $pads($high) s] 3]) / 2.0}]
        riser m2 0.14 $x $y1 $y2
        cut via2 $x $::track_y($net)
    }

    # copy B's nodes: right ends and keeper gates on two met2 risers
    set riser_x(Q2) [expr {$mx + 2.0}]
    set riser_x(Q2B) [expr {$mx + 1.5}]
    foreach net {Q2 Q2B} {
        set x $riser_x($net)
        set ys {}
        foreach {name type y orient left right gate} $long {
            if {$right eq $net} {
                lassign [dict get $pads($name) d] x1 y1 x2 y2
                rect m1 [expr {$x - 0.16}] $y1 $x2 $y2
                lappend ys [expr {($y1 + $y2) / 2.0}]
            }
            if {$gate eq $net} {
                lassign [dict get $pads($name) g] x1 y1 x2 y2
                lappend ys [expr {($y1 + $y2) / 2.0}]
            }
        }
        foreach y $ys {
            cut via1 $x $y
            if {abs($y - $::track_y($net)) < 0.5} {
                rect m2 [expr {$x - 0.19}] [expr {min($y, $::track_y($net))}] [expr {$x + 0.19}] [expr {max($y, $::track_y($net))}]
            }
        }
        riser m2 0.14 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        cut via2 $x $::track_y($net)
    }

    # rails: outer keepers straight in, inner keepers on met2, coupling gates on met2
    set end [expr {$mx + 3.3}]
    foreach {name rail} {n1 0 p1 9.0} {
        lassign [dict get $pads($name) d] x1 y1 x2 y2
        rect m1 [expr {$mx + 3.15}] [expr {min($y1, $rail)}] [expr {$mx + 3.38}] [expr {max($y2, $rail)}]
    }
    foreach {name rail} {n4 0 p4 9.0} {
        lassign [dict get $pads($name) d] x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        cut via1 $end $y v
        cut via1 $end $rail v
        riser m2 0.14 $end $y $rail
    }
    foreach {name rail x} [list n2 9.0 [expr {$mx + 0.5}] p3 0 [expr {$mx - 0.5}]] {
        lassign [dict get $pads($name) g] x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        cut via1 $x $y
        cut via1 $x $rail
        riser m2 0.14 $x $y $rail
    }

    # Copy B: left half Q2, right half Q2B; bitline columns on the access devices
    foreach {side gate node column} {-1 Q2B Q2 BL 1 Q2 Q2B BLB} {
        lassign [latch_half $bx $side 0 $gate] xo inner bit_x
        riser m1 0.23 $inner 5.95 [expr {max($::track_y(Q2), $::track_y(Q2B)) + 0.16}]
        cut via1 $inner $::track_y($node)
        cut via2 $inner $::track_y($node)
        cut via1 $bit_x [expr {min($::track_y($column), 1.65)}]
        riser m2 0.14 $bit_x 0 $::row_pitch
        cut via2 $bit_x $::track_y($column)
    }
    tap p [expr {$bx - 1.16}] 0.345
    tap n $bx 8.6
    rect m1 [expr {$bx - 0.115}] 8.6 [expr {$bx + 0.115}] $::row_pitch

    # met3 tracks: bitline straps, copy A's nodes to the middle, copy B's to the left edge
    track BL [expr {$strap_x(BL) - 0.17}] [expr {$bx - 0.28 + 0.17}]
    track BLB [expr {$strap_x(BLB) - 0.17}] [expr {$bx + 0.28 + 0.17}]
    track Q 0 [expr {$mx - 2.6 + 0.17}]
    track QB 0 [expr {$mx - 2.15 + 0.17}]
    track Q2 0 [expr {$bx + 1.16 + 0.17}]
    track Q2B 0 [expr {$bx + 0.72 + 0.17}]

    # ports
    set half [expr {$::rail_w / 2.0}]
    pin VSS m1 0 [expr {-$half}] $::dck_w $half
    pin VDD m1 0 [expr {$::row_pitch - $half}] $::dck_w [expr {$::row_pitch + $half}]
    pin ML m3 [expr {$::dck_w - 0.8}] [expr {$::ml_y - $::ml_w / 2.0}] $::dck_w [expr {$::ml_y + $::ml_w / 2.0}]
    pin WL m3 0 [expr {$::wl_y - $::wl_w / 2.0}] $::dck_w [expr {$::wl_y + $::wl_w / 2.0}]
    foreach name {SL SLB BL BLB} {
        set x [expr {$::column_x($name) - $::ignore_w}]
        pin $name m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $::row_pitch
    }
    foreach name {Q QB Q2 Q2B} {
        pin $name m3 0 [expr {$::track_y($name) - 0.15}] 0.3 [expr {$::track_y($name) + 0.15}]
    }
    finish_cell dck_cell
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
    set ::pre_n_x $column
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
    cut via1 [expr {-$side * 1.0}] $track v

    # The other node reaches the transmission gate's NMOS on poly, under the storage node,
    # so that gate's met1 pad stands alone and is grown to met1's least area.
    side_rect $side poly 1.0 2.31 2.2 2.64
    lassign [dict get $gate_n g] x1 y1 x2
    rect m1 $x1 $y1 $x2 [expr {$y1 + 0.3}]

    # bitline
    side_rect $side m1 2.42 0.45 3.15 0.73
    cut via1 [expr {$side * 3.15}] 0.59 v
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

# a leaf cell's instance with its own origin at (x, y) of the edit cell
proc place {cell x y orient} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y] $orient
}

# Fingers of one kit device sharing their diffusion: single-finger devices at the contact
# pitch, so that neighbours overlap on a common contact column. The first column is at
# x = left. Returns the contact columns' x, left to right; fingers sit between them.
proc finger_row {type w l left y count} {
    set cell [device_cell $type $w $l none both]
    set ends {}
    dict for {name pad} $::device_pads($cell) {
        lappend ends [lindex [pad_mid $pad] 0]
    }
    set offset [tcl::mathfunc::min {*}$ends]
    set pitch [expr {[tcl::mathfunc::max {*}$ends] - $offset}]
    set columns [list $left]
    for {set k 0} {$k < $count} {incr k} {
        device $type $w $l [expr {$left + $k * $pitch - $offset}] $y 0 none
        lappend columns [on_grid [expr {$left + ($k + 1) * $pitch}]]
    }
    return $columns
}

# wl_driver: the input inverter at the left, the output inverter's four fingers beside it.
# NMOS below the well edge, PMOS above, every gate running straight across the gap between
# them. The gates are contacted in that gap under a source column, where only drains
# cross on met1. Nothing but the VSS rail and WL comes within 1.0 of the right edge, and
# the n-well stops 1.3 short of it, because the tile beyond holds the other supply's well.
set ::driver_w 5.45
set ::driver_gap_y 4.245

proc driver_stage {left fingers nmos_w pmos_w} {
    set ntop [expr {$::nwell_y - 0.5}]
    set pbottom [expr {$::nwell_y + 0.31}]
    set nbottom [expr {$ntop - $nmos_w}]
    set ptop [expr {$pbottom + $pmos_w}]
    set columns [finger_row nfet_01v8 $nmos_w 0.15 $left [expr {($ntop + $nbottom) / 2.0}] $fingers]
    finger_row pfet_01v8 $pmos_w 0.15 $left [expr {($pbottom + $ptop) / 2.0}] $fingers

    # sources to the rails, drains across the gap
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [lindex $columns $k]
        if {$k % 2 == 0} {
            riser m1 0.23 $x 0 $ntop
            riser m1 0.23 $x $pbottom $::row_pitch
        } else {
            riser m1 0.23 $x $nbottom $ptop
        }
    }

    # gates: poly across the gap, one bar, one contact under the first source
    set first [lindex $columns 0]
    for {set k 0} {$k < $fingers} {incr k} {
        set x [expr {([lindex $columns $k] + [lindex $columns $k+1]) / 2.0}]
        rect poly [expr {$x - 0.075}] $ntop [expr {$x + 0.075}] $pbottom
    }
    rect poly [expr {$first - 0.165}] [expr {$::driver_gap_y - 0.165}] [expr {$x + 0.075}] [expr {$::driver_gap_y + 0.165}]
    gate_contact $first $::driver_gap_y
    return $columns
}

proc draw_wl_driver {} {
    set width $::driver_w
    set half [expr {$::rail_w / 2.0}]
    set gap $::driver_gap_y
    start_cell wl_driver

    # input stage, then the output stage
    lassign [driver_stage 0.76 1 1.0 2.5] in_x wlb_x
    set out [driver_stage 1.86 4 0.75 2.0]
    lassign $out gate_x - middle_x

    # input on met3 from the left edge
    cut via1 $in_x $gap
    cut via2 $in_x $gap
    pin IN m3 0 [expr {$gap - 0.15}] [expr {$in_x + 0.17}] [expr {$gap + 0.15}]

    # first stage's drain to the output gates
    rect m1 [expr {$wlb_x - 0.115}] [expr {$gap - 0.115}] [expr {$gate_x + 0.115}] [expr {$gap + 0.115}]

    # output drains joined in the gap, down on met2 to the wordline
    rect m1 [expr {[lindex $out 1] - 0.115}] [expr {$gap - 0.115}] [expr {[lindex $out 3] + 0.115}] [expr {$gap + 0.115}]
    cut via1 $middle_x $gap
    riser m2 0.26 $middle_x $gap $::wl_y
    cut via2 $middle_x $::wl_y
    pin WL m3 [expr {$middle_x - 0.17}] [expr {$::wl_y - $::wl_w / 2.0}] $width [expr {$::wl_y + $::wl_w / 2.0}]

    # taps on the middle source column
    tap p $middle_x 0.345
    tap n $middle_x 8.6

    # rails and well
    pin VSS m1 0 [expr {-$half}] $width $half
    pin VDD m1 0 [expr {$::row_pitch - $half}] [expr {$width - 1.0}] [expr {$::row_pitch + $half}]
    rect nwell 0 $::nwell_y [expr {$width - 1.3}] $::row_pitch

    finish_cell wl_driver
}

# a kit poly resistor, drawn upright with a contact head at each end
proc resistor_cell {w l} {
    set key "res_generic_po $w $l"
    if {[info exists ::device_cache($key)]} {
        return $::device_cache($key)
    }
    return [kit_cell $key sky130_fd_pr__res_generic_po w $w l $l m 1 nx 1 guard 0]
}

# decap: the ten MOS capacitors are the ten fingers of one diffusion, sources and drains
# all on VSS, and each finger's gate meets its own poly resistor in poly above it. The
# resistor's far end climbs to the VDD rail.
proc draw_decap {} {
    set units 10
    set cap_w 13
    set bottom 0.82
    set top [expr {$bottom + $cap_w}]
    start_cell decap

    # capacitors, with a substrate tap under every contact column
    set columns [finger_row nfet_01v8 $cap_w 20 0.5 [expr {$bottom + $cap_w / 2.0}] $units]
    foreach x $columns {
        riser m1 0.23 $x 0 $bottom
        tap p $x 0.345
    }

    # The resistor body keeps 0.48 from the gate poly, which ends 0.13 above the diffusion.
    # Turned to lie along the row, the resistor (7.5 of body and a head of 2.15 at each
    # end, 1.0 wide with a met1 pad 0.9 wide on each head) fits over its own finger.
    set resistor [resistor_cell 1 7.5]
    set body 3.75
    set res_y [expr {$top + 0.13 + 0.48 + 0.5}]
    for {set k 0} {$k < $units} {incr k} {
        set x [expr {([lindex $columns $k] + [lindex $columns $k+1]) / 2.0}]
        place $resistor $x $res_y 90
        rect poly [expr {$x - $body - 1.85}] [expr {$top + 0.05}] [expr {$x - $body - 0.65}] [expr {$res_y - 0.3}]
        rect m1 [expr {$x + $body + 0.55}] $res_y [expr {$x + $body + 1.55}] [expr {$res_y + 0.8}]
    }

    # rails
    set width [expr {[lindex $columns end] + 0.5}]
    set rail [expr {$res_y + 0.45 + 0.14}]
    pin VSS m1 0 0 $width $::rail_w
    pin VDD m1 0 $rail $width [expr {$rail + $::rail_w}]
    set ::decap_w $width
    set ::decap_h [expr {$rail + $::rail_w}]
    set ::decap_rails [list VSS [expr {$::rail_w / 2.0}] VDD [expr {$rail + $::rail_w / 2.0}]]

    finish_cell decap
}

# Row r of an array: the y of its cells' origin and their orientation. Odd rows are the even
# ones flipped about their shared VDD rail, so every row boundary shares a rail and a well.
proc row_place {row} {
    set base [expr {$row * $::row_pitch}]
    if {$row % 2} {
        return [list [expr {$base + $::row_pitch}] v]
    }
    return [list $base 0]
}

# a y span given in a row cell's own coordinates, as it lands in row r
proc row_span {row y1 y2} {
    lassign [row_place $row] y orient
    if {$orient eq "v"} {
        return [list [expr {$y - $y2}] [expr {$y - $y1}]]
    }
    return [list [expr {$y + $y1}] [expr {$y + $y2}]]
}

# Rows of tiles with the sense at each row's end
proc array_rows {rows bits} {
    set sense_x [expr {$bits * $::tile_w}]
    for {set row 0} {$row < $rows} {incr row} {
        lassign [row_place $row] y orient
        for {set bit 0} {$bit < $bits} {incr bit} {
            set x [expr {$bit * $::tile_w}]
            place ignore_pd $x $y $orient
            place dck_cell [expr {$x + $::ignore_w}] $y $orient
        }
        place ml_sense $sense_x $y $orient
    }
}

# A met2 supply strap at x that joins every second row rail from y = first up to top, each
# rail carried on met1 from the rows' edge at x = edge; met2 crosses the other rails without
# a contact. The strap reaches down to y = bottom.
proc rail_strap {x first top edge {bottom ""}} {
    set half [expr {$::rail_w / 2.0}]
    set beyond [expr {$x < $edge ? $x - 0.2 : $x + 0.2}]
    set last $first
    for {set rail $first} {$rail <= $top} {set rail [expr {$rail + 2 * $::row_pitch}]} {
        rect m1 [expr {min($edge, $beyond)}] [expr {$rail - $half}] [expr {max($edge, $beyond)}] [expr {$rail + $half}]
        cut via1 $x $rail v
        set last $rail
    }
    set low [expr {$bottom eq "" ? $first - 0.16 : $bottom}]
    rect m2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] [expr {$last + 0.16}]
}

# Supply straps beyond the senses, VDD's then VSS's. Returns their x positions.
proc end_straps {rows bits spacing {bottom ""}} {
    set top [expr {$rows * $::row_pitch}]
    set right [expr {$bits * $::tile_w + $::sense_w}]
    set vdd_x [expr {$right + 0.5}]
    set vss_x [expr {$vdd_x + $spacing}]
    rail_strap $vdd_x $::row_pitch $top $right $bottom
    rail_strap $vss_x 0 $top $right $bottom
    return [list $vdd_x $vss_x]
}

# MATCH pad of the sense in row r
proc match_box {row bits} {
    lassign $::match_pad x1 y1 x2 y2
    set sense_x [expr {$bits * $::tile_w}]
    lassign [row_span $row $y1 $y2] y1 y2
    return [list [expr {$sense_x + $x1}] $y1 [expr {$sense_x + $x2}] $y2]
}

# Four rows of four tiles with the sense at each row's end
proc draw_cam_unit {} {
    set size 4
    set half [expr {$::rail_w / 2.0}]
    set sense_x [expr {$size * $::tile_w}]
    start_cell cam_unit
    array_rows $size $size
    end_straps $size $size 0.7

    # row ports, over the leaf cells' own shapes
    for {set row 0} {$row < $size} {incr row} {
        lassign [row_span $row [expr {$::wl_y - $::wl_w / 2.0}] [expr {$::wl_y + $::wl_w / 2.0}]] y1 y2
        pin WL$row m3 0 $y1 0.3 $y2
        pin MATCH$row m2 {*}[match_box $row $size]
    }

    # column ports at the bottom edge
    for {set bit 0} {$bit < $size} {incr bit} {
        foreach name {BL BLB SL SLB} {
            set x [expr {$bit * $::tile_w + $::column_x($name)}]
            pin $name$bit m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] 0.5
        }
    }
    set x [expr {$sense_x + $::pre_n_x}]
    pin PRE_N m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.5
    pin VSS m1 0 [expr {-$half}] 1.0 $half
    pin VDD m1 0 [expr {$::row_pitch - $half}] 1.0 [expr {$::row_pitch + $half}]

    finish_cell cam_unit
}

# Column drivers and their foot. Every driver is a strip of one height: the VSS rail
# along its bottom, NMOS hanging from driver_ntop, a gate gap, PMOS standing on
# driver_pbottom in the n-well, and the VDD rail along its top. Each column pairs an
# NMOS with the PMOS above it on one gate. The gap is wide enough for two met2 tracks,
# which carry the write driver's inputs across its columns.
set ::driver_ntop 4.9
set ::driver_pbottom 6.5
set ::driver_nwell_y 6.0
set ::driver_h 15.4
set ::driver_pitch 1.3
set ::driver_low_y 5.45
set ::driver_high_y 5.95

# sl_driver: output column at the left, input column to its right
set ::sl_driver_w 3.2
set ::sl_out_column 1.1
set ::sl_in_column [expr {$::sl_out_column + $::driver_pitch}]

# write_driver: columns 0 to 4 from the left
set ::write_driver_w 6.8
set ::write_column0 0.8

# The foot keeps its top 1.0 um clear but for the shared VSS rail and the four columns.
set ::foot_clear 1.0
set ::foot_h [expr {$::driver_h + $::foot_clear}]

# an NMOS and the PMOS above it, their gates joined across the gap
proc driver_column {x nmos_w pmos_w} {
    set nmos [device_edge nfet_01v8 $nmos_w 0.15 $x top $::driver_ntop]
    set pmos [device_edge pfet_01v8 $pmos_w 0.15 $x bottom $::driver_pbottom v]
    join_gates $nmos $pmos
    return [list $nmos $pmos]
}

# A met1 strip from an NMOS pad across the gap into the PMOS pad above, on the outer
# side of the pads (left or right), where it clears the joined gate by 0.14. Returns
# the strip's centre.
proc gap_strip {side lower upper} {
    lassign $lower x1 y1 x2
    set top [expr {[lindex $upper 1] + 0.2}]
    if {$side eq "right"} {
        set left [expr {$x2 - 0.05}]
    } else {
        set left [expr {$x1 - 0.09}]
    }
    rect m1 $left $y1 [expr {$left + 0.14}] $top
    return [expr {$left + 0.07}]
}

# Rails, well and taps of a driver strip. The substrate taps sit 0.33 up, so that their
# implant stays inside the strip.
proc driver_frame {width tap_xs} {
    set height $::driver_h
    pin VSS m1 0 0 $width $::rail_w
    pin VDD m1 0 [expr {$height - $::rail_w}] $width $height
    rect nwell 0 $::driver_nwell_y $width $height
    foreach x $tap_xs {
        tap p $x 0.33
        tap n $x [expr {$height - 0.4}]
    }
}

# a met3 input from the bottom edge up to a via2 at (x, y)
proc driver_input {name x y} {
    cut via2 $x $y
    pin $name m3 [expr {$x - 0.17}] 0 [expr {$x + 0.17}] [expr {$y + 0.19}]
}

proc draw_sl_driver {} {
    start_cell sl_driver
    set height $::driver_h
    set out_x $::sl_out_column
    set in_x $::sl_in_column
    lassign [driver_column $out_x 1 2] nout pout
    lassign [driver_column $in_x 0.42 0.55] nin pin_in
    driver_frame $::sl_driver_w [list [expr {($out_x + $in_x) / 2.0}]]

    # supplies on the right of each column
    strap m1 [dict get $nout d] 0
    strap m1 [dict get $nin d] 0
    strap m1 [dict get $pout d] $height
    strap m1 [dict get $pin_in d] $height

    # MID, over to the output gates
    set mid [gap_strip left [dict get $nin s] [dict get $pin_in s]]
    set y $::driver_high_y
    rect m1 $out_x [expr {$y - 0.115}] [expr {$mid + 0.07}] [expr {$y + 0.115}]
    net_label MID m1 [expr {$mid - 0.07}] [expr {$y - 0.115}] [expr {$mid + 0.07}] [expr {$y + 0.115}]

    # OUT rises on met2 from the output PMOS to the top edge
    set out [gap_strip left [dict get $nout s] [dict get $pout s]]
    set y [expr {$::driver_pbottom + 1.0}]
    cut via1 $out $y v
    pin OUT m2 [expr {$out - 0.07}] $y [expr {$out + 0.07}] $height
    set ::sl_out_x $out

    # IN on the input gates
    cut via1 $in_x $::driver_low_y v
    driver_input IN $in_x $::driver_low_y

    finish_cell sl_driver
}

# write_driver: the WD inverter, then the BL gate (wdb, CSEL) and the BLB gate (CSEL,
# WD), each a two-input NAND whose NMOS stack shares its middle node with the
# neighbouring column. BL and BLB are gathered on met2 over the PMOS and rise at the
# right, 0.56 apart as in the tile's columns.
proc draw_write_driver {} {
    start_cell write_driver
    set height $::driver_h
    for {set i 0} {$i < 5} {incr i} {
        set x($i) [expr {$::write_column0 + $i * $::driver_pitch}]
    }
    lassign [driver_column $x(0) 0.84 1.68] ni pi
    lassign [driver_column $x(1) 4 1] n2 p2
    lassign [driver_column $x(2) 4 8] n1 p1
    lassign [driver_column $x(3) 4 8] n3 p3
    lassign [driver_column $x(4) 4 1] n4 p4
    set half_pitch [expr {$::driver_pitch / 2.0}]
    driver_frame $::write_driver_w [list [expr {$x(0) + $half_pitch}] [expr {$x(3) + $half_pitch}]]

    # supplies
    foreach pad [list [dict get $ni s] [dict get $n2 s] [dict get $n4 d]] {
        strap m1 $pad 0
    }
    foreach pad [list [dict get $pi s] [dict get $p2 d] [dict get $p1 s] [dict get $p3 d] [dict get $p4 s]] {
        strap m1 $pad $height
    }

    # wdb, over to the gates of column 1
    set wdb [gap_strip right [dict get $ni d] [dict get $pi d]]
    set y $::driver_high_y
    rect m1 [expr {$wdb - 0.07}] [expr {$y - 0.115}] $x(1) [expr {$y + 0.115}]
    net_label wdb m1 [expr {$wdb - 0.07}] [expr {$y - 0.115}] [expr {$wdb + 0.07}] [expr {$y + 0.115}]

    # middle nodes of the NMOS stacks
    foreach {name left right} [list bl_stack $n2 $n1 blb_stack $n3 $n4] {
        lassign [dict get $left d] x1 y1
        lassign [dict get $right s] - - x2 y2
        rect m1 $x1 $y1 $x2 $y2
        net_label $name m1 $x1 $y1 $x2 $y2
    }

    # outputs: the NMOS drain up to the wide PMOS, then met2 over the small PMOS to the risers
    gap_strip right [dict get $n1 d] [dict get $p1 d]
    gap_strip left [dict get $n3 s] [dict get $p3 s]
    set bl_x [expr {$x(4) - 0.34}]
    set blb_x [expr {$x(4) + 0.22}]
    set bl_y [expr {$::driver_pbottom + 0.75}]
    set blb_y [expr {$::driver_pbottom + 0.25}]
    foreach {name y pads riser_x} [list BL $bl_y [list $p2 s $p1 d] $bl_x BLB $blb_y [list $p3 s $p4 d] $blb_x] {
        set xs {}
        foreach {device end} $pads {
            lassign [pad_mid [dict get $device $end]] pad_x
            cut via1 $pad_x $y v
            lappend xs $pad_x
        }
        set first [tcl::mathfunc::min {*}$xs]
        rect m2 $first [expr {$y - 0.13}] [expr {max($riser_x + 0.07, [tcl::mathfunc::max {*}$xs])}] [expr {$y + 0.13}]
        pin $name m2 [expr {$riser_x - 0.07}] [expr {$y - 0.13}] [expr {$riser_x + 0.07}] $height
        set ::write_output_x($name) $riser_x
    }

    # inputs: CSEL on the high track, WD on the low one
    foreach {name y columns drop} [list CSEL $::driver_high_y {2 3} [expr {$x(2) + $half_pitch}] \
            WD $::driver_low_y {0 4} [expr {$x(1) + 0.5}]] {
        lassign $columns a b
        cut via1 $x($a) $y v
        cut via1 $x($b) $y v
        rect m2 $x($a) [expr {$y - 0.13}] $x($b) [expr {$y + 0.13}]
        driver_input $name $drop $y
        set ::write_input_x($name) $drop
    }

    finish_cell write_driver
}

# The foot under one column: the SL driver turned about its left edge and the SLB
# driver beside it, so their outputs fall on the tile's SL and SLB columns, and the
# write driver at the right under BL and BLB. The top VSS rail is the bottom half of
# row 0's rail; it carries nothing of the foot, so it is a separate piece until the
# core joins it.
proc draw_column_foot {} {
    set width $::tile_w
    set height $::foot_h
    set driver_h $::driver_h
    set half [expr {$::rail_w / 2.0}]
    start_cell column_foot

    set sl_x [expr {$::column_x(SL) + $::sl_out_x}]
    set slb_x [expr {$::column_x(SLB) - $::sl_out_x}]
    set write_x [expr {$::column_x(BL) - $::write_output_x(BL)}]
    if {abs($write_x + $::write_output_x(BLB) - $::column_x(BLB)) > 0.001 || $sl_x > $slb_x} {
        error "the drivers' outputs do not fit the tile's columns"
    }
    place sl_driver $sl_x 0 h
    place sl_driver $slb_x 0 0
    place write_driver $write_x 0 0

    # rails and well across the whole width, so that feet side by side join them
    pin VSS m1 0 0 $width $::rail_w
    pin VDD m1 0 [expr {$driver_h - $::rail_w}] $width $driver_h
    rect nwell 0 $::driver_nwell_y $width $driver_h
    pin VSS m1 0 [expr {$height - $half}] $width [expr {$height + $half}]

    # columns up to the top edge
    foreach name {SL SLB BL BLB} {
        set x $::column_x($name)
        pin $name m2 [expr {$x - 0.07}] [expr {$driver_h - 0.5}] [expr {$x + 0.07}] $height
    }

    # inputs at the bottom edge
    set in_x $::sl_in_column
    foreach {name x} [list SL_IN [expr {$sl_x - $in_x}] SLB_IN [expr {$slb_x + $in_x}] \
            WD [expr {$write_x + $::write_input_x(WD)}] CSEL [expr {$write_x + $::write_input_x(CSEL)}]] {
        pin $name m3 [expr {$x - 0.17}] 0 [expr {$x + 0.17}] 0.5
        set ::foot_in_x($name) $x
    }
    set ::foot_rails [list VSS $half VDD [expr {$driver_h - $half}]]

    finish_cell column_foot
}

# The whole core: 16 by 16 tiles, a wl_driver at the start of each row, the senses at the
# row ends, a column foot (two sl_driver and a write_driver) under each column and the decap
# strip below the feet. Pins sit on met3 at the edges, supplies on met4 straps.
#
# VDDA feeds the tiles, senses and decap, VDDD the drivers. The wl_driver keeps its well
# 1.3 um clear of the row's, so the two supplies stay apart inside the core.
set ::decap_gap 1.5

proc draw_cam_core {} {
    set size 16
    set half [expr {$::rail_w / 2.0}]
    set top [expr {$size * $::row_pitch}]
    set array_w [expr {$size * $::tile_w}]
    set sense_x $array_w
    set foot_y [expr {-$::foot_h}]
    set decap_y [expr {$foot_y - $::decap_gap - $::decap_h}]
    set bottom [expr {$decap_y - 1.0}]
    start_cell cam_core

    array_rows $size $size
    lassign [end_straps $size $size 2.5 [expr {$decap_y - 0.5}]] vdda_x vss_right_x

    # wordline drivers and their supply straps at the left
    set driver_x [expr {-$::driver_w}]
    set vddd_x [expr {$driver_x - 0.8}]
    set vss_left_x [expr {$driver_x - 3.3}]
    set left [expr {$vss_left_x - 3.1}]
    for {set row 0} {$row < $size} {incr row} {
        lassign [row_place $row] y orient
        place wl_driver $driver_x $y $orient
        lassign [row_span $row [expr {$::driver_gap_y - 0.15}] [expr {$::driver_gap_y + 0.15}]] y1 y2
        rect m3 $left $y1 [expr {$driver_x + 0.3}] $y2
        pin WL_IN$row m3 $left $y1 [expr {$left + 0.5}] $y2
    }

    # column feet, with their inputs carried down over the decap to the bottom edge
    for {set bit 0} {$bit < $size} {incr bit} {
        set x [expr {$bit * $::tile_w}]
        place column_foot $x $foot_y 0
        foreach name {SL_IN SLB_IN WD CSEL} {
            set in_x [expr {$x + $::foot_in_x($name)}]
            rect m3 [expr {$in_x - 0.17}] $bottom [expr {$in_x + 0.17}] [expr {$foot_y + 0.5}]
            pin $name$bit m3 [expr {$in_x - 0.17}] $bottom [expr {$in_x + 0.17}] [expr {$bottom + 0.5}]
        }
    }
    set decap_x [expr {$array_w - $::decap_w}]
    place decap $decap_x $decap_y 0

    # foot rails to the left straps, decap rails to the right ones
    foreach {net rail} $::foot_rails {
        set y [expr {$foot_y + $rail}]
        set x [expr {$net eq "VDD" ? $vddd_x : $vss_left_x}]
        rect m1 [expr {$x - 0.2}] [expr {$y - $half}] 0 [expr {$y + $half}]
        cut via1 $x $y v
    }
    foreach {net rail} $::decap_rails {
        set y [expr {$decap_y + $rail}]
        set x [expr {$net eq "VDD" ? $vdda_x : $vss_right_x}]
        rect m1 [expr {$decap_x + $::decap_w}] [expr {$y - $half}] [expr {$x + 0.2}] [expr {$y + $half}]
        cut via1 $x $y v
    }
    rail_strap $vddd_x $::row_pitch $top $driver_x [expr {$bottom + 0.5}]
    rail_strap $vss_left_x 0 $top $driver_x [expr {$bottom + 0.5}]

    # MATCH to the right edge
    set edge [expr {$vss_right_x + 3.1}]
    for {set row 0} {$row < $size} {incr row} {
        lassign [pad_mid [match_box $row $size]] x y
        cut via2 $x $y
        rect m3 $x [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
        pin MATCH$row m3 [expr {$edge - 0.5}] [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
    }

    # PRE_N leaves at mid-height, where its route to the farthest sense is shortest
    set pre_y [expr {$top / 2.0 + $::row_pitch / 2.0}]
    set x [expr {$sense_x + $::pre_n_x}]
    cut via2 $x $pre_y v
    rect m3 $x [expr {$pre_y - 0.15}] $edge [expr {$pre_y + 0.15}]
    pin PRE_N m3 [expr {$edge - 0.5}] [expr {$pre_y - 0.15}] $edge [expr {$pre_y + 0.15}]

    # Met4 supply straps beside the met2 ones (side -1 left, 1 right), each joined by a tab
    # at every rail that the met2 joins. The vias sit in the tabs, so that each strap is one
    # unbroken rectangle, which Magic then writes whole as the LEF pin.
    foreach {net x side first} [list VDDD $vddd_x 1 $::row_pitch VSS $vss_left_x -1 0 \
            VDDA $vdda_x -1 $::row_pitch VSS $vss_right_x 1 0] {
        set near [expr {$x + $side * 0.6}]
        set far [expr {$x + $side * 2.6}]
        for {set rail $first} {$rail <= $top} {set rail [expr {$rail + 2 * $::row_pitch}]} {
            cut_stack m4 $x $rail m2
            rect m4 [expr {min($x, $near)}] [expr {$rail - 0.2}] [expr {max($x, $near)}] [expr {$rail + 0.2}]
        }
        pin $net m4 [expr {min($near, $far)}] [expr {$bottom + 0.5}] [expr {max($near, $far)}] [expr {$top + 0.5}]
    }

    finish_cell cam_core
}

# A failed step must fail make, so every error leaves Magic with a non-zero status.
# DRAW_CELLS picks some cells while one is being drawn
set cells {ignore_pd dck_cell ml_sense nor11t_cell wl_driver decap sl_driver write_driver column_foot cam_unit cam_core}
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
