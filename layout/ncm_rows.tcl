# NCM row and channel drawer

# The core's script sets core, family, groups, rows, left_trunks,
# right_trunks, centre_trunks, ports, net_order and tie_rows, then sources
# this file from the project's root.

# Switch to internal units, which the kit's via procedures expect
# Every coordinate below is given with its um suffix.
units internal

# Expand the units into their nets
foreach {prefix count name drain gate source} $groups {
    for {set i 1} {$i <= $count} {incr i} {
        set device($prefix$i) [list $name $drain $gate $source]
    }
}

source [file join [file dirname [info script]] draw.tcl]

# Geometry of one unit, centred on its gate
# The numbers follow the kit's generator: contact centres sit l/2 + 0.19
# from the gate, the finger pitch is l + 0.38 and the poly contact centre
# sits w/2 + 0.22 beyond the diffusion. The generator's Metal2 over a
# contact column stops where its last via1 fits, up to 0.4 um short of the
# diffusion's end, so a stub starts 0.5 um inside the diffusion to meet it.
proc unit_geometry {name} {
    global family
    lassign $family($name) type w l nf
    set finger_w [expr {double($w) / $nf}]
    set pitch [expr {$l + 0.38}]
    set contacts {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend contacts [expr {($k - $nf / 2.0) * $pitch}]
    }
    dict create type $type w $finger_w l $l nf $nf contacts $contacts \
        width [expr {$nf * $pitch + 0.3}] \
        gate_x [expr {(0.5 - $nf / 2.0) * $pitch}] \
        wire_end [expr {$finger_w / 2.0 - 0.5}] \
        gate_end [expr {$finger_w / 2.0 + 0.365}] \
        half_height [expr {$finger_w / 2.0 + 0.4}]
}

# Draw each family once with its gate contact north and once south
foreach name [array names family] {
    lassign $family($name) type w l nf
    set geometry($name) [unit_geometry $name]
    foreach side {north south} {
        load ${core}_unit_${name}_$side -silent
        box values 0 0 0 0
        if {$side == "north"} {
            set contact {topc 1 botc 0}
        } else {
            set contact {topc 0 botc 1}
        }
        set parameters [dict merge [sg13g2::sg13_lv_${type}_defaults] \
            [list w [dict get $geometry($name) w] l $l nf $nf m 1 guard 0 doports 0] $contact]
        sg13g2::sg13_lv_${type}_draw $parameters

        # Measure how far the generator moved the diffusion off the origin
        box values -100um -100um 100um 100um
        select area [string index $type 0]diff
        lassign [select bbox] x1 y1 x2 y2
        set centre($name,$side) [expr {[magic::i2u [expr {$y1 + $y2}]] / 2.0}]
        select clear
    }
}

load $core -silent
box values 0 0 0 0

# Lay out rows and channels from the top down
# A channel holds two zones of tracks: the upper row's wires that point
# south and the lower row's wires that point north, so no two Metal2
# stubs from facing rows ever meet.
set row_count [expr {[llength $rows] / 3}]
set index 0
foreach {region sd_side slots} $rows {
    set row_region($index) $region
    set row_side($index) $sd_side
    set row_slots($index) $slots
    incr index
}

proc slot_family {slot} {
    global device
    if {[string match dummy:* $slot]} {
        return [string range $slot 6 end]
    }
    return [lindex $device($slot) 0]
}

proc slot_nets {slot region} {
    global device
    if {[string match dummy:* $slot]} {
        set supply [expr {$region == "pmos" ? "VDD" : "VSS"}]
        return [list $supply $supply $supply]
    }
    return [lrange $device($slot) 1 3]
}

# Collect the nets each row sends north and south
proc ordered {nets} {
    global net_order
    set result {}
    foreach net $net_order {
        if {[lsearch -exact $nets $net] >= 0} {lappend result $net}
    }
    return $result
}

for {set r 0} {$r < $row_count} {incr r} {
    set sd_nets {}
    set gate_nets {}
    set half 0
    set width 0
    foreach slot $row_slots($r) {
        lassign [slot_nets $slot $row_region($r)] drain gate source
        lappend sd_nets $drain $source
        lappend gate_nets $gate
        set g $geometry([slot_family $slot])
        set half [expr {max($half, [dict get $g half_height])}]
        set width [expr {$width + [dict get $g width] + $unit_gap}]
    }
    set row_half($r) $half
    set row_width($r) [expr {$width - $unit_gap}]
    if {$row_side($r) == "north"} {
        set row_north($r) [ordered $sd_nets]
        set row_south($r) [ordered $gate_nets]
    } else {
        set row_north($r) [ordered $gate_nets]
        set row_south($r) [ordered $sd_nets]
    }
}

# Place rows and tracks from the top down
set half_width 0
for {set r 0} {$r < $row_count} {incr r} {
    set half_width [expr {max($half_width, $row_width($r) / 2.0)}]
}
set ring_inner [expr {$half_width + $tap_clear}]
set ring_x [expr {$ring_inner + $tap_width / 2.0}]

# The cursor y is the centre of the next track.
set y [expr {-$tap_width - $tap_clear}]
set region_top(pmos) 0
set previous pmos
for {set r 0} {$r <= $row_count} {incr r} {
    set region [expr {$r < $row_count ? $row_region($r) : ""}]

    # Tracks of the row above, then the rings where the region changes
    if {$r > 0} {
        foreach net $row_south([expr {$r - 1}]) {
            lappend track($net) [list [expr {$r - 1}] south [snap $y]]
            set y [expr {$y - $track_pitch}]
        }
    }
    if {$region != $previous} {
        set region_bottom($previous) [expr {$y + $track_pitch - $tap_clear - $tap_width}]
        if {$region == ""} break
        set region_top($region) [expr {$region_bottom($previous) - $region_gap}]
        set y [expr {$region_top($region) - $tap_width - $tap_clear}]
    }

    # Tie strip across the channel above this row
    if {[lsearch -exact $tie_rows $r] >= 0} {
        set y [expr {$y + $track_pitch / 2.0 - 0.3}]
        lappend ties($region) [snap $y]
        set y [expr {$y - $tap_width - 0.3 - $track_pitch / 2.0}]
    }

    # Tracks of this row, then the row itself
    foreach net $row_north($r) {
        lappend track($net) [list $r north [snap $y]]
        set y [expr {$y - $track_pitch}]
    }
    set row_y($r) [snap [expr {$y + $track_pitch - 0.45 - $row_half($r)}]]
    set y [expr {$row_y($r) - $row_half($r) - 0.45}]
    set previous $region
}

# Place the units and their Metal2 stubs
for {set r 0} {$r < $row_count} {incr r} {
    set x [expr {-$row_width($r) / 2.0}]
    set gate_side [expr {$row_side($r) == "north" ? "south" : "north"}]
    foreach slot $row_slots($r) {
        set name [slot_family $slot]
        set g $geometry($name)
        set xc [snap [expr {$x + [dict get $g width] / 2.0}]]
        set cell ${core}_unit_${name}_$gate_side
        set yc [snap [expr {$row_y($r) - $centre($name,$gate_side)}]]
        box values ${xc}um ${yc}um ${xc}um ${yc}um
        getcell $cell child 0 0
        if {![string match dummy:* $slot]} {
            identify $slot
        }
        lassign [slot_nets $slot $row_region($r)] drain gate source

        # Stubs from every contact, drains on even contacts
        set k 0
        foreach cx [dict get $g contacts] {
            set net [expr {$k % 2 == 0 ? $drain : $source}]
            lappend stubs($r) [list $net [expr {$xc + $cx}] $row_side($r) [dict get $g wire_end]]
            incr k
        }
        lappend stubs($r) [list $gate [expr {$xc + [dict get $g gate_x]}] $gate_side [dict get $g gate_end]]
        set x [expr {$x + [dict get $g width] + $unit_gap}]
    }
}

# Find the track of a net that serves a row on one side
proc track_y {net r side} {
    global track
    foreach entry $track($net) {
        if {[lindex $entry 0] == $r && [lindex $entry 1] == $side} {
            return [lindex $entry 2]
        }
    }
    error "no $side track for $net at row $r"
}

for {set r 0} {$r < $row_count} {incr r} {
    foreach stub $stubs($r) {
        lassign $stub net sx side reach
        set yt [track_y $net $r $side]
        stub_to_track $sx $row_y($r) $reach $yt $side
        lappend track_x($net,$yt) $sx
    }
}

# Place the trunks
set trunk_x(VDD) [list [expr {-$ring_x}] $ring_x]
set trunk_x(VSS) [list [expr {-$ring_x}] $ring_x]
set k 1
foreach net $left_trunks {
    set trunk_x($net) [expr {-$ring_x - $k * $trunk_pitch}]
    incr k
}
set k 1
foreach net $right_trunks {
    set trunk_x($net) [expr {$ring_x + $k * $trunk_pitch}]
    incr k
}
foreach {net x} $centre_trunks {
    set trunk_x($net) $x
}

# Draw each track out to its trunk, with a via on the trunk
foreach net [array names track] {
    set x0 [lindex $trunk_x($net) 0]
    set ys {}
    foreach entry $track($net) {
        set yt [lindex $entry 2]
        lappend ys $yt
        set xs [concat $track_x($net,$yt) $x0]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        rect m3 $x1 [expr {$yt - $track_width / 2.0}] $x2 [expr {$yt + $track_width / 2.0}]
        via3_at $x0 $yt
    }
    if {$net != "VDD" && $net != "VSS"} {
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]

        # Stretch a trunk that serves one track to the Metal4 minimum area
        if {$y2 - $y1 < 0.6} {
            set y1 [expr {$y1 - 0.1}]
            set y2 [expr {$y2 + 0.1}]
        }
        rect m4 [expr {$x0 - $trunk_width / 2.0}] $y1 [expr {$x0 + $trunk_width / 2.0}] $y2
        set trunk_box($net) [list [expr {$x0 - $trunk_width / 2.0}] $y1 [expr {$x0 + $trunk_width / 2.0}] $y2]
    }
}

# Draw the well and substrate tie rings, with their supply trunks
foreach region {pmos nmos} {
    set top $region_top($region)
    set bottom $region_bottom($region)
    set supply [expr {$region == "pmos" ? "VDD" : "VSS"}]
    set strips [list $top [expr {$bottom + $tap_width}]]
    if {[info exists ties($region)]} {set strips [concat $strips $ties($region)]}
    tie_ring $region $ring_x $top $bottom $strips

    # Tie the ring to its trunks at every row of the region
    foreach x [list -$ring_x $ring_x] {
        rect m4 [expr {$x - $trunk_width / 2.0}] $bottom [expr {$x + $trunk_width / 2.0}] $top
        for {set r 0} {$r < $row_count} {incr r} {
            if {$row_region($r) == $region} {stack $x $row_y($r)}
        }
    }
    set trunk_box($supply) [list [expr {-$ring_x - $trunk_width / 2.0}] $bottom [expr {-$ring_x + $trunk_width / 2.0}] $top]
}

# Label the ports and the inner nets on their trunks
foreach net [array names trunk_box] {
    label_net $net m4 {*}$trunk_box($net)
}

write_layout $core
