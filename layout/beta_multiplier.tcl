# Beta multiplier reference layout

units internal
source [file join [file dirname [info script]] draw.tcl]
set cell beta_multiplier

# Pitches and clearances in um
set resistor_clear 1.5

# Device sizes: type, w and l in um
array set family {
    pair   {pmos 4 4}
    pull   {pmos 0.15 10}
    switch {pmos 0.15 0.5}
    top    {nmos 16 1}
    bottom {nmos 4 2}
    sense  {nmos 3 2}
    start  {nmos 1 2}
    small  {nmos 0.15 0.13}
}

# Draw each size once with its gate contact north and once south
foreach name [array names family] {
    lassign $family($name) type w l
    foreach side {north south} {
        load ${cell}_${name}_$side -silent
        box values 0 0 0 0
        set contact [expr {$side == "north" ? {topc 1 botc 0} : {topc 0 botc 1}}]

        # Move the gate contact of a narrow device out from its diffusion
        # contacts, since the generator's default spacing fails M1.b, M2.b and
        # V1.b there.
        if {$w < 0.5} {lappend contact gate_to_polycont 0.5}
        sg13g2::sg13_lv_${type}_draw [dict merge [sg13g2::sg13_lv_${type}_defaults] \
            [list w $w l $l nf 1 m 1 guard 0 doports 0] $contact]

        # Measure the diffusion, its contact columns and the gate contact
        set diff [string index $type 0]diff
        set measured {}
        foreach layer [list $diff [string index $type 0]dc pc] {
            box values -100um -100um 100um 100um
            select area $layer
            lappend measured [lmap v [select bbox] {magic::i2u $v}]
            select clear
        }
        lassign $measured diff_box contact_box gate_box
        set yc [expr {([lindex $diff_box 1] + [lindex $diff_box 3]) / 2.0}]
        set geometry($name,$side) [dict create \
            centre $yc \
            half_width [lindex $diff_box 2] \
            half_height [expr {([lindex $diff_box 3] - [lindex $diff_box 1]) / 2.0}] \
            left [expr {[lindex $contact_box 0] + 0.08}] \
            right [expr {[lindex $contact_box 2] - 0.08}] \
            gate [expr {([lindex $gate_box 1] + [lindex $gate_box 3]) / 2.0 - $yc}]]
    }
}

load $cell -silent
box values 0 0 0 0

# Vertical placement
# The cursor y is the centre of the next track. Rows, channels and tie
# strips are placed from the top down.
set cursor [expr {-$tap_width - $tap_clear}]

proc channel {name nets} {
    global cursor track_pitch track
    foreach net $nets {
        set track($name,$net) [snap $cursor]
        set cursor [expr {$cursor - $track_pitch}]
    }
}

proc strip {region} {
    global cursor track_pitch tap_clear tap_width strips
    set top [snap [expr {$cursor + $track_pitch - $tap_clear}]]
    lappend strips($region) $top
    set cursor [expr {$top - $tap_width - $tap_clear}]
    return $top
}

# Terminals: net, x, y, side, channel, size and kind, collected as devices are placed
set pins {}
set half_width 0

proc place {name size x y gate_side nets channels} {
    global cell geometry pins
    set g $geometry($size,$gate_side)
    set origin [snap [expr {$y - [dict get $g centre]}]]
    box values [snap $x]um ${origin}um [snap $x]um ${origin}um
    getcell ${cell}_${size}_$gate_side child 0 0
    if {![string match dummy* $name]} {identify $name}
    lassign $nets left gate right
    set sd_side [expr {$gate_side == "north" ? "south" : "north"}]
    set sd_channel [dict get $channels $sd_side]
    set gate_channel [dict get $channels $gate_side]
    lappend pins [list $left [expr {$x + [dict get $g left]}] $y $sd_side $sd_channel $size contact]
    lappend pins [list $right [expr {$x + [dict get $g right]}] $y $sd_side $sd_channel $size contact]
    lappend pins [list $gate $x [expr {$y + [dict get $g gate]}] $gate_side $gate_channel $size gate]
}

# Place a row of devices side by side, centred on x = 0
# A slot is a name, a size and the nets of its left contact, gate and right
# contact. The row's extent clears the tracks on both sides.
proc row {slots gate_side north south} {
    global cursor geometry unit_gap track_pitch half_width
    set width [expr {-$unit_gap}]
    set half 0
    foreach {name size nets} $slots {
        set g $geometry($size,$gate_side)
        set width [expr {$width + 2 * [dict get $g half_width] + $unit_gap}]
        set half [expr {max($half, max([dict get $g half_height], abs([dict get $g gate])) + 0.4)}]
    }
    set y [snap [expr {$cursor + $track_pitch - 0.45 - $half}]]
    set x [expr {-$width / 2.0}]
    foreach {name size nets} $slots {
        set w [dict get $geometry($size,$gate_side) half_width]
        set xc [snap [expr {$x + $w}]]
        place $name $size $xc $y $gate_side $nets [list north $north south $south]
        set x [expr {$x + 2 * $w + $unit_gap}]
    }
    set half_width [expr {max($half_width, $width / 2.0)}]
    set cursor [expr {$y - $half - 0.45}]
    return $y
}

# Well region: pull-up chain, its switch and the EN buffer, then the PMOS pair
set region_top(pmos) 0
lappend strips(pmos) 0

# Fold the chain into four rows of five
# Devices 1 to 20 run left to right, right to left, left to right and right
# to left again, from the top. Neighbours share a net on a bridge, and the
# row ends link to the next row.
proc pull_net {k} {
    if {$k == 0} {return VDD}
    if {$k == 20} {return chain_end}
    return pull$k
}
set chain_rows {}
foreach {first direction} {1 1 10 -1 11 1 20 -1} {
    set slots {}
    for {set i 0} {$i < 5} {incr i} {
        set k [expr {$first + $i * $direction}]
        set source [pull_net [expr {$k - 1}]]
        set drain [pull_net $k]
        set nets [expr {$direction > 0 ? [list $source VSS $drain] : [list $drain VSS $source]}]
        lappend slots xp_pull$k pull $nets
    }
    lappend chain_rows $slots
}
foreach slots $chain_rows name {pull1 pull2 pull3 pull4} next {pull2 pull3 pull4 switch} {
    channel $name [expr {$name == "pull2" ? {VDD VSS} : {VSS}}]
    row $slots north $name $next
}

# Switch, EN buffer and vbp hold
channel switch {chain_end detect VDD en_n vbp}
row {
    xp_chain_switch switch {chain_end en_n detect}
    xp_enable       switch {VDD EN en_n}
    xp_hold_vbp     switch {VDD EN vbp}
} south switch switch_gates
channel switch_gates {en_n EN}
strip pmos

# Mirror pair between dummies, mirrored about x = 0
channel pair_gates {VDD vbp}
row {
    dummy_pair1 pair {VDD VDD VDD}
    xp_diode    pair {vbp vbp VDD}
    xp_copy     pair {VDD vbp VBN}
    dummy_pair2 pair {VDD VDD VDD}
} north pair_gates pair
channel pair {VDD vbp VBN}
set region_bottom(pmos) [expr {[strip pmos] - $tap_width}]

# Substrate region: the NMOS stacks, the source resistor, then the start-up
set region_top(nmos) [snap [expr {$region_bottom(pmos) - $region_gap}]]
lappend strips(nmos) $region_top(nmos)
set cursor [expr {$region_top(nmos) - $tap_width - $tap_clear}]

# Stacks of a top and a bottom device, the narrow one at the centre
# Each stack's inner node joins the top's right contact to the bottom's left
# contact on a Metal1 bridge. Dummy stacks keep every contact on VSS.
set stacks {dummy1 wide1 wide2 wide3 wide4 narrow wide5 wide6 wide7 wide8 dummy2}
set slots {}
foreach stack $stacks {
    if {[string match dummy* $stack]} {
        lappend slots ${stack}_top top {VSS VSS VSS} ${stack}_bottom bottom {VSS VSS VSS}
    } elseif {$stack == "narrow"} {
        lappend slots xn_narrow top {VBN VBN =narrow} xn_narrow_bottom bottom {=narrow VBN VSS}
    } else {
        lappend slots xn_$stack top [list vbp VBN =$stack] xn_${stack}_bottom bottom [list =$stack VBN src]
    }
}
channel stacks {VBN vbp VSS src}
row $slots south stacks stack_gates
channel stack_gates {VBN VSS}
set resistor_top [expr {[strip nmos] - $tap_width - $resistor_clear}]

# Source resistor: four straight units in series between two dummies
# The generator draws the bars upright; the cell is turned a quarter turn
# so that they lie along the stacks.
load ${cell}_resistor -silent
box values 0 0 0 0
sg13g2::rhigh_draw [dict merge [sg13g2::rhigh_defaults] {w 0.5 l 24 nx 6 bar 0 vias 0 guard 0 doports 0}]
load $cell -silent
set bar_pitch 0.98
set resistor_y [snap [expr {$resistor_top - 2.5 * $bar_pitch - 0.25}]]
box values 0 ${resistor_y}um 0 ${resistor_y}um
getcell ${cell}_resistor 90 child 0 0
set resistor_end 12.28

# Bars from the top: dummy, the four units, dummy
proc bar_y {i} {
    global resistor_y bar_pitch
    return [expr {$resistor_y + (2.5 - $i) * $bar_pitch}]
}

# Join two bar ends with Metal1, which also grows the end pads to their minimum area
proc join_ends {side i j} {
    global resistor_end
    set x [expr {$side == "left" ? -$resistor_end : $resistor_end}]
    set y1 [expr {min([bar_y $i], [bar_y $j]) - 0.23}]
    set y2 [expr {max([bar_y $i], [bar_y $j]) + 0.23}]
    rect m1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    return [list [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2]
}
set resistor_labels [list src1 [join_ends left 1 2] src2 [join_ends right 2 3] src3 [join_ends left 3 4]]
join_ends right 4 5

# Tie the dummies and the ground end to the strips above and below
set resistor_bottom [expr {[bar_y 5] - 0.25 - $resistor_clear}]
foreach x [list -$resistor_end $resistor_end] {
    rect m1 [expr {$x - 0.15}] [expr {[bar_y 0] - 0.23}] [expr {$x + 0.15}] [expr {$resistor_top + $resistor_clear + 0.5}]
    rect m1 [expr {$x - 0.15}] [expr {$resistor_bottom - 0.5}] [expr {$x + 0.15}] [expr {[bar_y 5] + 0.23}]
}

# Take src up to Metal3 beside the first unit
set src_x [expr {$resistor_end + 0.8}]
set src_y [snap [bar_y 1]]
rect m1 [expr {$resistor_end - 0.15}] [expr {$src_y - 0.23}] [expr {$src_x + 0.2}] [expr {$src_y + 0.23}]
box values [snap [expr {$src_x - 0.1}]]um [snap [expr {$src_y - 0.1}]]um [snap [expr {$src_x + 0.1}]]um [snap [expr {$src_y + 0.1}]]um
sg13g2::via1_draw
rect m2 [expr {$src_x - 0.2}] [expr {$src_y - 0.2}] [expr {$src_x + 0.2}] [expr {$src_y + 0.2}]
via2_at $src_x $src_y
set track(resistor,src) $src_y
lappend track_x(resistor,src) $src_x

# Start-up NMOS: sense, start, detect clamp, EN inverter and VBN hold
set cursor [expr {$resistor_bottom - $tap_width - $tap_clear}]
lappend strips(nmos) $resistor_bottom
channel startup {detect vbp VBN en_n VSS}
row {
    xn_sense    sense {detect VBN VSS}
    xn_start    start {vbp detect VBN}
    xn_clamp    small {detect en_n VSS}
    xn_enable   small {en_n EN VSS}
    xn_hold_vbn small {VBN en_n VSS}
} south startup startup_gates
channel startup_gates {VBN detect en_n EN}
set region_bottom(nmos) [expr {[strip nmos] - $tap_width}]

# Ring and trunk positions
set ring_x [snap [expr {$half_width + $tap_clear + $tap_width / 2.0}]]
set trunk_x(VDD) [expr {-$ring_x}]
set trunk_x(VSS) $ring_x
foreach net {vbp VBN detect} k {1 2 3} {
    set trunk_x($net) [expr {-$ring_x - $k * $trunk_pitch}]
}
foreach net {EN en_n src} k {1 2 3} {
    set trunk_x($net) [expr {$ring_x + $k * $trunk_pitch}]
}

# Draw a Metal2 stub from each remaining pin to its track
# Nets named with = and the chain's pull nets join their two contacts
# directly, on a bridge within a row or on a link around the row ends.
foreach pin $pins {
    lassign $pin net x y side channel size kind
    if {[string match =* $net] || [string match pull* $net]} {
        lappend joined([string trimleft $net =]) [list $x $y $size]
        continue
    }
    set half [dict get $geometry($size,north) half_height]
    set sign [expr {$side == "north" ? 1 : -1}]
    set yt $track($channel,$net)
    set reach 0
    if {$kind == "contact" && $half >= 0.5} {
        set reach [expr {$half - 0.5}]
    } elseif {$kind == "contact"} {
        # A narrow device's contact pad is under the Metal1 minimum area
        rect m1 [expr {$x - 0.15}] [expr {$y - $sign * 0.105}] [expr {$x + 0.15}] [expr {$y + $sign * 0.45}]
    }
    set y1 [expr {$y + $sign * $reach}]
    set y2 [expr {$yt + $sign * 0.145}]
    rect m2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
    via2_at $x $yt
    lappend track_x($channel,$net) $x
}

# Draw the bridges and links
foreach net [array names joined] {
    if {[llength $joined($net)] != 2} {error "$net joins [llength $joined($net)] contacts"}
    lassign [lsort -real -index 0 $joined($net)] first second
    lassign $first x1 y1 size
    lassign $second x2 y2
    set narrow [expr {[dict get $geometry($size,north) half_height] < 0.5}]
    if {$y1 == $y2} {
        # Bridge two neighbouring contacts on Metal1, and on Metal2 over narrow pads
        set half [expr {$narrow ? 0.105 : 0.15}]
        rect m1 [expr {$x1 - 0.15}] [expr {$y1 - $half}] [expr {$x2 + 0.15}] [expr {$y1 + $half}]
        if {$narrow} {
            rect m2 [expr {$x1 - 0.1}] [expr {$y1 - 0.145}] [expr {$x2 + 0.1}] [expr {$y1 + 0.145}]
        }
        lappend labels $net m1 [list $x1 [expr {$y1 - 0.05}] $x2 [expr {$y1 + 0.05}]]
    } else {
        # Link two row ends outside the rows, on Metal2 over the contacts' vias
        # The Metal1 jog only grows the narrow contact pads to their minimum area.
        set sign [expr {$x1 > 0 ? 1 : -1}]
        set xo [expr {$x1 + $sign * 0.75}]
        foreach y [list $y1 $y2] {
            rect m1 [expr {min($x1, $xo) - 0.15}] [expr {$y - 0.105}] [expr {max($x1, $xo) - 0.15}] [expr {$y + 0.105}]
            rect m2 [expr {min($x1, $xo) - 0.1}] [expr {$y - 0.145}] [expr {max($x1, $xo) + 0.1}] [expr {$y + 0.145}]
        }
        rect m2 [expr {$xo - 0.1}] [expr {min($y1, $y2) - 0.145}] [expr {$xo + 0.1}] [expr {max($y1, $y2) + 0.145}]
        lappend labels $net m2 [list [expr {$xo - 0.1}] [expr {($y1 + $y2) / 2.0 - 0.1}] [expr {$xo + 0.1}] [expr {($y1 + $y2) / 2.0 + 0.1}]]
    }
}
foreach {net box} $resistor_labels {
    lappend labels $net m1 $box
}

# Draw each track out to its trunk
# A supply track meets its own tie ring with a via stack there; VSS tracks in
# the well region reach the VSS trunk on Via3 alone.
foreach key [array names track_x] {
    lassign [split $key ,] channel net
    set yt $track($channel,$net)
    set xs $track_x($key)
    if {[info exists trunk_x($net)]} {lappend xs $trunk_x($net)}
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    rect m3 $x1 [expr {$yt - $track_width / 2.0}] $x2 [expr {$yt + $track_width / 2.0}]
    if {![info exists trunk_x($net)]} {
        lappend labels $net m3 [list $x1 [expr {$yt - 0.1}] $x2 [expr {$yt + 0.1}]]
        continue
    }
    set in_ring [expr {($net == "VDD" && $yt > $region_bottom(pmos)) || ($net == "VSS" && $yt < $region_top(nmos))}]
    if {$in_ring} {
        stack $trunk_x($net) $yt
    } else {
        via3_at $trunk_x($net) $yt
    }
    lappend trunk_ys($net) $yt
}

# Draw the trunks
set trunk_ys(VDD) [list $region_top(pmos) $region_bottom(pmos)]
lappend trunk_ys(VSS) $region_bottom(nmos)
foreach net [array names trunk_ys] {
    set y1 [expr {[tcl::mathfunc::min {*}$trunk_ys($net)] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$trunk_ys($net)] + 0.2}]
    set x $trunk_x($net)
    rect m4 [expr {$x - $trunk_width / 2.0}] $y1 [expr {$x + $trunk_width / 2.0}] $y2
    lappend labels $net m4 [list [expr {$x - $trunk_width / 2.0}] $y1 [expr {$x + $trunk_width / 2.0}] $y2]
}

# Draw the well and substrate tie rings
foreach region {pmos nmos} {
    tie_ring $region $ring_x $region_top($region) $region_bottom($region) $strips($region)
}

# Label every net, and make the ports in the order of the schematic
set ports {VDD VSS VBN EN}
foreach {net layer area} $labels {
    label_net $net $layer {*}$area
}

write_layout $cell
