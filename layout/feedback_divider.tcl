# Feedback divider layout

units internal
source [file join [file dirname [info script]] draw.tcl]

set cell feedback_divider
set ports {OUT FB VDD VSS RANGE EN}

# Pitches and clearances in um
set pitch 1.4
set pad_y 13.105
set via_y 13.2
set channel_gap 0.8
set tap_clear 1.5

# Resistor slots from left to right
# Each economy unit faces its mirror image in the other leg (xrt k at slot s,
# xrb 19-k at slot 43-s), and the offsets of the upper leg from the centre
# sum to zero, so both legs share the array's centroid. The fast legs sit in
# mirrored pairs next to xrt18 and xrb1, which meet at FB in the middle.
set slots {
    dummy dummy
    xrt1 xrb10 xrt2 xrb9 xrt3 xrb8 xrt4 xrb7 xrt5 xrb6 xrt6 xrb5 xrt7 xrb4 xrb3 xrb2 xrt8
    xrl1 xru1 xrb1 xrt18 xru2 xrl2
    xrb11 xrt17 xrt16 xrt15 xrb12 xrt14 xrb13 xrt13 xrb14 xrt12 xrb15 xrt11 xrb16 xrt10 xrb17 xrt9 xrb18
    dummy dummy
}

# Devices above the array: name, type, w, l, slot, left and right contact nets, gate
# A half slot lies between two resistor columns, so the device's stubs clear
# the resistors' stubs. The PMOS is long enough to straddle one column.
set devices {
    xp_enable    pmos 0.15 1    10   VDD  en_n EN
    xn_enable    nmos 0.15 0.13 13.5 en_n VSS  EN
    xn_discharge nmos 0.3  0.13 17.5 OUT  VSS  en_n
    xmlink       nmos 4    0.13 21.5 tap  FB   RANGE
    xmfoot       nmos 10   0.13 25.5 foot VSS  RANGE
}
set well_tie_slot 8.5
set en_n_riser_slot 15.5

proc slot_x {slot} {
    global pitch slots
    return [expr {($slot - ([llength $slots] - 1) / 2.0) * $pitch}]
}

proc via1_at {x y} {
    set x [snap $x]
    set y [snap $y]
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    sg13g2::via1_draw
}

proc bbox_of {layers} {
    box values -100um -100um 100um 100um
    select area $layers
    set result [lmap value [select bbox] {magic::i2u $value}]
    select clear
    return $result
}

# Give each unit of a series chain its top and bottom net
# Joints alternate between the bottom and the top of the array.
proc chain {units nodes} {
    global ends
    set k 0
    foreach unit $units {
        set a [lindex $nodes $k]
        set b [lindex $nodes [expr {$k + 1}]]
        set ends($unit) [expr {$k % 2 == 0 ? [list $a $b] : [list $b $a]}]
        incr k
    }
}

foreach {prefix net first last} {xrt t OUT FB xrb b FB VSS} {
    set units {}
    set nodes [list $first]
    for {set k 1} {$k <= 18} {incr k} {
        lappend units $prefix$k
        if {$k < 18} {lappend nodes $net$k}
    }
    lappend nodes $last
    chain $units $nodes
}
chain {xru1 xru2 xrl1 xrl2} {OUT upper tap lower foot}

# Draw the resistor unit once
# Its Metal1 pads are below the Metal1 minimum area until the routing grows them.
load ${cell}_rhigh -silent
box values 0 0 0 0
sg13g2::rhigh_draw [dict merge [sg13g2::rhigh_defaults] {w 0.5 l 25.65 m 1 nx 1 bar 0 vias 0 guard 0 doports 0}]

# The generator's pSD reaches 0.43 um either side of the body.
set rhigh_half_width 0.43

# Draw each device once and measure its diffusion and contacts
# The gate contact moves 0.2 um further out than the kit's 0.22 um, because
# on the narrow devices the kit's place leaves its Metal1 and Via1 too close
# to the source and drain contacts (M1.b, V1.b).
foreach {name type w l slot left right gate} $devices {
    set device_slot($name) $slot
    load ${cell}_$name -silent
    box values 0 0 0 0
    set parameters [dict merge [sg13g2::sg13_lv_${type}_defaults] \
        [list w $w l $l nf 1 m 1 guard 0 doports 0 topc 1 botc 0 gate_to_polycont 0.42]]
    sg13g2::sg13_lv_${type}_draw $parameters
    set d [string index $type 0]
    lassign [bbox_of ${d}diff] dx1 dy1 dx2 dy2
    lassign [bbox_of ${d}dc] cx1 cy1 cx2 cy2
    lassign [bbox_of pc] px1 py1 px2 py2
    set shape($name) [dict create diff_bottom $dy1 diff_top $dy2 \
        contact_x [expr {$cx2 - 0.08}] contact_bottom $cy1 \
        gate_x [expr {($px1 + $px2) / 2.0}] gate_bottom $py1 gate_top $py2]
}

load $cell -silent
box values 0 0 0 0

# Place the resistors and grow their pads
set count [llength $slots]
for {set i 0} {$i < $count} {incr i} {
    set name [lindex $slots $i]
    set x [slot_x $i]
    box values ${x}um 0um ${x}um 0um
    getcell ${cell}_rhigh child 0 0
    if {$name == "dummy"} {
        set ends_at($i) {VSS VSS}
    } else {
        identify $name
        set ends_at($i) $ends($name)
    }
    foreach side {top bottom} sign {1 -1} {
        rect m1 [expr {$x - 0.23}] [expr {$sign * ($pad_y - 0.155)}] [expr {$x + 0.23}] [expr {$sign * ($pad_y + 0.345)}]
    }
}

# Collect the stubs of each channel: top (A), gates (B) and bottom (C)
# Supply pads at the ends of the array go straight to the tie ring on Metal1.
foreach side {top bottom} index {0 1} channel {A C} sign {1 -1} {
    set ring_pads($side) {}
    foreach direction {1 -1} start [list 0 [expr {$count - 1}]] {
        set i $start
        while {[lindex $ends_at($i) $index] == "VSS"} {
            lappend ring_pads($side) $i
            incr i $direction
        }
    }
    for {set i 0} {$i < $count} {incr i} {
        set net [lindex $ends_at($i) $index]
        if {$net == "VSS"} {
            if {[lsearch -exact $ring_pads($side) $i] < 0} {error "slot $i: VSS pad away from the array's ends"}
            continue
        }
        set x [slot_x $i]
        via1_at $x [expr {$sign * $via_y}]
        lappend stubs($channel,$net) [list $x [expr {$sign * $via_y}]]
    }
}

# Pack a channel's nets onto tracks, leftmost span first
proc pack {channel y0 step} {
    global stubs track_y track_span
    set spans {}
    foreach key [array names stubs $channel,*] {
        set xs [lmap stub $stubs($key) {lindex $stub 0}]
        lappend spans [list [lindex [split $key ,] 1] \
            [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
    }
    set row_end {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        set row 0
        while {$row < [llength $row_end] && [lindex $row_end $row] + 0.4 > $x1} {incr row}
        if {$row == [llength $row_end]} {lappend row_end $x2} else {lset row_end $row $x2}
        set track_y($channel,$net) [snap [expr {$y0 + $row * $step}]]
        set track_span($channel,$net) [list $x1 $x2]
    }
    return [llength $row_end]
}

# Keep the array's half width and the tie ring's place
set array_half [expr {[slot_x [expr {$count - 1}]] + $rhigh_half_width}]
set ring_inner [expr {$array_half + $tap_clear}]
set ring_x [expr {$ring_inner + $tap_width / 2.0}]

# Reach the ring from channel A's supply track at both ends
foreach x [list -$ring_x $ring_x] {
    lappend stubs(A,VSS) [list $x ring]
}

# Add the device stubs to channel A and pack it, since the device row sits above it
foreach {name type w l slot left right gate} $devices {
    set x [slot_x $slot]
    set s $shape($name)
    lappend device_stubs($name) [list A $left [expr {$x - [dict get $s contact_x]}]]
    lappend device_stubs($name) [list A $right [expr {$x + [dict get $s contact_x]}]]
    lappend device_stubs($name) [list B $gate [expr {$x + [dict get $s gate_x]}]]
    foreach stub $device_stubs($name) {
        lassign $stub channel net sx
        if {$channel == "A"} {lappend stubs(A,$net) [list $sx device]}
    }
}
set well_tie_x [slot_x $well_tie_slot]
set riser_x [slot_x $en_n_riser_slot]
lappend stubs(A,VDD) [list $well_tie_x device]
lappend stubs(A,en_n) [list $riser_x device]
lappend stubs(B,en_n) [list $riser_x device]

set y_a [expr {$via_y + 0.8}]
set rows_a [pack A $y_a $track_pitch]
set device_bottom [snap [expr {$y_a + ($rows_a - 1) * $track_pitch + $track_width / 2.0 + $channel_gap + 0.4}]]

# Place each device with its diffusion on the row's bottom line
set gate_top $device_bottom
foreach {name type w l slot left right gate} $devices {
    set x [slot_x $slot]
    set s $shape($name)
    set y [snap [expr {$device_bottom - [dict get $s diff_bottom]}]]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell ${cell}_$name child 0 0
    identify $name
    set device_y($name) $y
    set gate_top [expr {max($gate_top, $y + [dict get $s gate_top])}]
    foreach stub $device_stubs($name) {
        lassign $stub channel net sx
        if {$channel == "B"} {lappend stubs(B,$net) [list $sx device]}
    }
}

set y_b [expr {$gate_top + $channel_gap}]
set rows_b [pack B $y_b $track_pitch]
set y_c [expr {-$via_y - 0.8}]
set rows_c [pack C $y_c -$track_pitch]

# Draw the stubs from the devices
# Metal1 grows below the lowest contacts, which on the narrow devices are
# under the Metal1 minimum area (M1.d).
foreach {name type w l slot left right gate} $devices {
    set s $shape($name)
    set x [slot_x $slot]
    set y [expr {$device_y($name) + [dict get $s contact_bottom]}]
    foreach cx [list [expr {$x - [dict get $s contact_x]}] [expr {$x + [dict get $s contact_x]}]] {
        rect m1 [expr {$cx - 0.15}] [expr {$y - 0.2}] [expr {$cx + 0.15}] [expr {$y + 0.16}]
    }
    foreach stub $device_stubs($name) {
        lassign $stub channel net sx
        set yt $track_y($channel,$net)
        if {$channel == "A"} {
            set y_from [expr {$device_y($name) + [dict get $s contact_bottom] + 0.16}]
            rect m2 [expr {$sx - 0.1}] [expr {$yt - 0.145}] [expr {$sx + 0.1}] $y_from
        } else {
            set y_from [expr {$device_y($name) + [dict get $s gate_bottom]}]
            rect m2 [expr {$sx - 0.1}] $y_from [expr {$sx + 0.1}] [expr {$yt + 0.145}]
        }
        via2_at $sx $yt
    }
}

# Draw the stubs from the resistor pads
foreach channel {A C} {
    foreach key [array names stubs $channel,*] {
        set net [lindex [split $key ,] 1]
        set yt $track_y($key)
        foreach stub $stubs($key) {
            lassign $stub sx y_from
            if {![string is double $y_from]} continue
            rect m2 [expr {$sx - 0.1}] [expr {min($y_from, $yt - 0.145)}] [expr {$sx + 0.1}] [expr {max($y_from, $yt + 0.145)}]
            via2_at $sx $yt
        }
    }
}

# Join en_n across the device row
set y1 $track_y(A,en_n)
set y2 $track_y(B,en_n)
rect m2 [expr {$riser_x - 0.1}] [expr {$y1 - 0.145}] [expr {$riser_x + 0.1}] [expr {$y2 + 0.145}]
via2_at $riser_x $y1
via2_at $riser_x $y2

# Draw the tracks
foreach key [array names track_y] {
    lassign $track_span($key) x1 x2
    set yt $track_y($key)
    rect m3 $x1 [expr {$yt - $track_width / 2.0}] $x2 [expr {$yt + $track_width / 2.0}]
}

# Draw the PMOS well with its tie, which reaches VDD in channel A
set pmos_x [slot_x $device_slot(xp_enable)]
set pmos_top [expr {$device_y(xp_enable) + [dict get $shape(xp_enable) gate_top]}]
set tie_top [expr {max($pmos_top, $device_bottom + 2.0)}]
tie nsd nsc [expr {$well_tie_x - 0.5}] $device_bottom [expr {$well_tie_x + 0.5}] $tie_top
rect nwell [expr {$well_tie_x - 1.0}] [expr {$device_bottom - 0.6}] [expr {$pmos_x + 1.6}] [expr {$tie_top + 0.6}]
via1_at $well_tie_x [expr {$device_bottom + 0.6}]
rect m2 [expr {$well_tie_x - 0.1}] [expr {$track_y(A,VDD) - 0.145}] [expr {$well_tie_x + 0.1}] [expr {$device_bottom + 0.6}]
via2_at $well_tie_x $track_y(A,VDD)

# Draw the substrate tie ring around the block
set top [expr {$y_b + ($rows_b - 1) * $track_pitch + $track_width / 2.0 + $channel_gap + $tap_width}]
set bottom [expr {$y_c - ($rows_c - 1) * $track_pitch - $track_width / 2.0 - $channel_gap - $tap_width}]
tie_ring nmos $ring_x $top $bottom [list $top [expr {$bottom + $tap_width}]]

# Tie the end dummies and the bottom of the lower leg to the ring on Metal1
foreach side {top bottom} sign {1 -1} {
    set left [tcl::mathfunc::max {*}[lmap i $ring_pads($side) {expr {$i < $count / 2 ? $i : -1}}]]
    set right [tcl::mathfunc::min {*}[lmap i $ring_pads($side) {expr {$i >= $count / 2 ? $i : $count}}]]
    set y1 [expr {$sign * ($pad_y - 0.155)}]
    set y2 [expr {$sign * ($pad_y + 0.345)}]
    rect m1 -$ring_x $y1 [expr {[slot_x $left] + 0.23}] $y2
    rect m1 [expr {[slot_x $right] - 0.23}] $y1 $ring_x $y2
}

# Drop channel A's supply track onto the ring
foreach x [list -$ring_x $ring_x] {
    set yt $track_y(A,VSS)
    via1_at $x $yt
    via2_at $x $yt
    rect m2 [expr {$x - 0.2}] [expr {$yt - 0.2}] [expr {$x + 0.2}] [expr {$yt + 0.2}]
}

# Label every net on its track and make the ports
foreach key [lsort [array names track_y]] {
    set net [lindex [split $key ,] 1]
    if {[info exists labelled($net)]} continue
    set labelled($net) 1
    lassign $track_span($key) x1 x2
    set yt $track_y($key)
    label_net $net m3 $x1 [expr {$yt - $track_width / 2.0}] $x2 [expr {$yt + $track_width / 2.0}]
}

write_layout $cell
