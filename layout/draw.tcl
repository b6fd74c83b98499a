# Drawing helpers for the layout scripts

# The caller switches to internal units first, which the kit's via
# procedures expect, and gives every coordinate in um.

# Pitches and clearances in um, which a script may change after sourcing
set unit_gap 0.6
set track_pitch 0.6
set track_width 0.3
set trunk_pitch 0.8
set trunk_width 0.3
set tap_width 1.0
set tap_clear 1.2
set region_gap 2.0

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Stack vias from Metal1 up to Metal4 at one point
proc stack {x y} {
    set x [snap $x]
    set y [snap $y]
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    sg13g2::via1_draw horz 2
    sg13g2::via2_draw
    sg13g2::via3_draw

    # Pad Metal2 and Metal3 out to their minimum area
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Paint a tie strip with a contact row along its middle
proc tie {diff cont x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    set c [expr {min(abs($x2 - $x1), abs($y2 - $y1)) / 2.0 - 0.15}]
    set xs [lsort -real [list $x1 $x2]]
    set ys [lsort -real [list $y1 $y2]]
    rect $cont [expr {[lindex $xs 0] + $c}] [expr {[lindex $ys 0] + $c}] [expr {[lindex $xs 1] - $c}] [expr {[lindex $ys 1] - $c}]
    rect m1 [expr {[lindex $xs 0] + $c - 0.1}] [expr {[lindex $ys 0] + $c - 0.1}] [expr {[lindex $xs 1] - $c + 0.1}] [expr {[lindex $ys 1] - $c + 0.1}]
}

proc via2_at {x y} {
    set x [snap $x]
    set y [snap $y]
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    sg13g2::via2_draw
}

proc via3_at {x y} {
    set x [snap $x]
    set y [snap $y]
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    sg13g2::via3_draw
}

# Label a net on a box, and make it a port where the block lists it
proc label_net {net layer x1 y1 x2 y2} {
    global ports
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $net c $layer
    set index [lsearch -exact $ports $net]
    if {$index >= 0} {
        select area label
        port make [expr {$index + 1}]
    }
    select clear
}

# Write the block's GDS and leave Magic
proc write_layout {cell} {
    file mkdir build/gds
    gds write build/gds/$cell.gds
    quit -noprompt
}

# Run a Metal2 stub from a unit's contact to its Metal3 track
proc stub_to_track {sx row_y reach yt side} {
    if {$side == "north"} {
        set y1 [expr {$row_y + $reach}]
        set y2 [expr {$yt + 0.145}]
    } else {
        set y1 [expr {$yt - 0.145}]
        set y2 [expr {$row_y - $reach}]
    }
    rect m2 [expr {$sx - 0.1}] $y1 [expr {$sx + 0.1}] $y2
    via2_at $sx $yt
}

# Paint a tie ring of half-width ring_x from top to bottom, with strips across it
# A pmos region is a well tied to VDD, an nmos region substrate tied to VSS.
proc tie_ring {region ring_x top bottom strips} {
    global tap_width
    if {$region == "pmos"} {
        set diff nsd
        set cont nsc
        rect nwell [expr {-$ring_x - $tap_width}] [expr {$bottom - 0.5}] \
            [expr {$ring_x + $tap_width}] [expr {$top + 0.5}]
    } else {
        set diff psd
        set cont psc
    }
    set outer [expr {$ring_x + $tap_width / 2.0}]
    set inner [expr {$ring_x - $tap_width / 2.0}]
    foreach strip_top $strips {
        tie $diff $cont -$outer $strip_top $outer [expr {$strip_top - $tap_width}]
    }
    tie $diff $cont -$outer $top -$inner $bottom
    tie $diff $cont $inner $top $outer $bottom
}
