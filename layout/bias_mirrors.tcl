# Bias mirror layout

# Device sizes: type, w and l in um
array set family {
    top     {nmos 16 1}
    bottom  {nmos 4 2}
    switch  {nmos 2 1}
    logic   {nmos 0.5 0.5}
    hold    {nmos 0.5 8}
    short   {nmos 0.15 0.13}
    long    {nmos 0.15 2}
    diode   {pmos 8 2}
    gate    {pmos 1 0.5}
    keeper  {pmos 0.15 1}
}

# Devices outside the array: name, family, drain, gate, source
set devices {
    xp_enable             keeper en_n            EN      VDD
    xp_inv1               gate   range_n         RANGE   VDD
    xp_nor_range          gate   nor_middle      range_n VDD
    xp_nor_enable         gate   range_p         en_n    nor_middle
    xp_tails_off          keeper VBT             EN      VDD
    xp_diode              diode  VBT             VBT     VDD
    xn_enable_hold        short  EN              en_n    enable_hold_mid
    xn_enable_hold_bottom long   enable_hold_mid en_n    VSS
    xn_enable             short  en_n            EN      VSS
    xn_hold               hold   RANGE           VBN     VSS
    xn_range_hold         long   RANGE           en_n    range_hold_mid
    xn_range_hold_bottom  short  range_hold_mid  range_n VSS
    xn_inv1               logic  range_n         RANGE   VSS
    xn_nor_range          logic  range_p         range_n VSS
    xn_nor_enable         logic  range_p         en_n    VSS
    xn_economy_switch     switch VBT             EN      economy
    xn_switch             switch VBT             range_p fast
}

# Rows outside the array: region, side of the drain and source wires, slots
set pmos_row {pmos south {xp_enable xp_inv1 xp_nor_range xp_nor_enable xp_tails_off
    dummy:diode xp_diode dummy:diode}}
set logic_row {nmos north {xn_enable_hold xn_enable_hold_bottom xn_enable xn_range_hold
    xn_range_hold_bottom xn_inv1 xn_nor_range xn_nor_enable xn_hold xn_economy_switch xn_switch}}

# Stack columns of the array, left to right
# Fast units (unit) and economy stacks (economy, string and place in it) both
# have their centroid on the middle dummy: the fast offsets -9 -7 -5 -3 1 2 5 7 9
# and the economy offsets -8 -6 -4 -2 -1 3 4 6 8 each sum to zero.
set columns {
    dummy unit1 economy1_1 unit2 economy2_1 unit3 economy3_1 unit4 economy3_2 economy2_2
    dummy unit5 unit6 economy1_2 economy1_3 unit7 economy2_3 unit8 economy3_3 unit9 dummy
}

# Vertical Metal4 trunks left and right of the rings
set left_trunks {economy1_1 economy1_2 economy2_1 economy2_2 economy3_1 economy3_2 economy fast VBN}
set right_trunks {VBT EN en_n RANGE range_n range_p}
set ports {VDD VSS VBN RANGE VBT EN}

# Track order inside a channel
set net_order {VDD VSS VBN VBT EN en_n RANGE range_n range_p nor_middle enable_hold_mid range_hold_mid
    economy fast economy1_1 economy1_2 economy2_1 economy2_2 economy3_1 economy3_2}

units internal
source [file join [file dirname [info script]] draw.tcl]

# Pitches and clearances in um
set column_pitch 3.3
set stack_gap 0.8
set track_clear 0.5

set block bias_mirrors

foreach {name kind drain gate source} $devices {
    set device($name) [list $kind $drain $gate $source]
}

# Nets of the two devices of a stack column: top, bottom, drain, middle, source
proc stack_nets {column} {
    if {[regexp {^unit(\d)$} $column -> index]} {
        return [list xn_unit$index xn_unit${index}_bottom fast unit$index VSS]
    }
    regexp {^economy(\d)_(\d)$} $column -> string place
    set drain [expr {$place == 1 ? "economy" : "economy${string}_[expr {$place - 1}]"}]
    set source [expr {$place == 3 ? "VSS" : "economy${string}_$place"}]
    return [list xn_$column xn_${column}_bottom $drain ${column}_mid $source]
}

# Fingers of 0.15 um get no generator gate contact, because its pads sit
# closer than M1.b and M2.b to the source and drain pads. Their contact is
# drawn further out in place.
proc narrow {name} {
    global family
    return [expr {[lindex $family($name) 1] < 0.3}]
}

proc measure {layer} {
    box values -100um -100um 100um 100um
    select area $layer
    set values {}
    foreach value [select bbox] {lappend values [magic::i2u $value]}
    select clear
    return $values
}

# Draw each family once per gate contact side
# The array's devices get no gate via, so that their drain wires can pass over
# the gate contacts. A Metal1 line joins those contacts instead.
foreach name [array names family] {
    lassign $family($name) type w l
    if {[narrow $name]} {
        set sides {{none 0 0 100}}
    } elseif {$name == "top"} {
        set sides {{north 1 0 0}}
    } elseif {$name == "bottom"} {
        set sides {{south 0 1 0}}
    } else {
        set sides {{north 1 0 100} {south 0 1 100}}
    }
    foreach side $sides {
        lassign $side label topc botc viagate
        load ${block}_${name}_$label -silent
        box values 0 0 0 0
        set parameters [dict merge [sg13g2::sg13_lv_${type}_defaults] \
            [list w $w l $l nf 1 m 1 guard 0 doports 0 topc $topc botc $botc viagate $viagate]]
        sg13g2::sg13_lv_${type}_draw $parameters
        lassign [measure $type] x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        set centre($name,$label) [list $cx $cy]
        lassign [measure [string index $type 0]dc] x1 y1 x2 y2
        set columns_x($name) [list [expr {$x1 + 0.08 - $cx}] [expr {$x2 - 0.08 - $cx}]]
        lassign [measure [string index $type 0]diff] x1 y1 x2 y2
        set half_width($name) [expr {($x2 - $x1) / 2.0}]
        lassign [measure pc] x1 y1 x2 y2
        if {$label != "none"} {
            set pad($name) [expr {($y1 + $y2) / 2.0 - $cy}]
        }
    }
}

load $block -silent
box values 0 0 0 0

# Place a family's cell with its channel centred on x y
proc place {name side x y {instance ""}} {
    global block centre
    lassign $centre($name,$side) cx cy
    set x0 [snap [expr {$x - $cx}]]
    set y0 [snap [expr {$y - $cy}]]
    box values ${x0}um ${y0}um ${x0}um ${y0}um
    getcell ${block}_${name}_$side child 0 0
    if {$instance != ""} {identify $instance}
}

# Lay out a row of single devices around x = 0
# Each stub is net, x, side and its reach from the row's centre line.
proc row_slots {row index} {
    global device family half_width columns_x unit_gap slot_x stubs extent
    lassign $row region sd_side slots
    set gate_side [expr {$sd_side == "north" ? "south" : "north"}]
    set width [expr {-$unit_gap}]
    foreach slot $slots {
        set name [expr {[string match dummy:* $slot] ? [string range $slot 6 end] : [lindex $device($slot) 0]}]
        set width [expr {$width + 2 * $half_width($name) + $unit_gap}]
    }
    set x [expr {-$width / 2.0}]
    set stubs($index) {}
    set extent($index,north) 0
    set extent($index,south) 0
    foreach slot $slots {
        if {[string match dummy:* $slot]} {
            set name [string range $slot 6 end]
            set supply [expr {$region == "pmos" ? "VDD" : "VSS"}]
            set nets [list $supply $supply $supply]
        } else {
            set name [lindex $device($slot) 0]
            set nets [lrange $device($slot) 1 3]
        }
        lassign $nets drain gate source
        lassign $family($name) type w l
        set xc [snap [expr {$x + $half_width($name)}]]
        lappend slot_x($index) [list $slot $name $xc]
        set reach [expr {max(0, $w / 2.0 - 0.5)}]
        lassign $columns_x($name) left right
        lappend stubs($index) [list $drain [expr {$xc + $left}] $sd_side $reach]
        lappend stubs($index) [list $source [expr {$xc + $right}] $sd_side $reach]
        if {[narrow $name]} {
            set gate_reach 0.75
            set gate_extent 1.0
        } else {
            set gate_reach [expr {$w / 2.0 + 0.365}]
            set gate_extent [expr {$w / 2.0 + 0.6}]
        }
        lappend stubs($index) [list $gate $xc $gate_side $gate_reach]
        set extent($index,$gate_side) [expr {max($extent($index,$gate_side), $gate_extent)}]
        set extent($index,$sd_side) [expr {max($extent($index,$sd_side), max($w, 0.3) / 2.0 + 0.4)}]
        set x [expr {$x + 2 * $half_width($name) + $unit_gap}]
    }
    return $width
}

# Collect the nets that a row sends to one side, in track order
proc side_nets {index side} {
    global stubs net_order
    set nets {}
    foreach stub $stubs($index) {
        if {[lindex $stub 2] == $side} {lappend nets [lindex $stub 0]}
    }
    set result {}
    foreach net $net_order {
        if {[lsearch -exact $nets $net] >= 0} {lappend result $net}
    }
    return $result
}

set width(pmos) [row_slots $pmos_row pmos]
set width(logic) [row_slots $logic_row logic]

# Lay out the array: the top device over the bottom one in each column, the
# bottom one shifted so that their shared column runs straight down
lassign $columns_x(top) top_left top_right
lassign $columns_x(bottom) bottom_left bottom_right
set bottom_shift [expr {$top_right - $bottom_right}]
set count [llength $columns]
set width(array) [expr {($count - 1) * $column_pitch + 2 * $half_width(bottom)}]
set first_x [expr {-($count - 1) * $column_pitch / 2.0}]
set top_half [expr {[lindex $family(top) 1] / 2.0}]
set bottom_half [expr {[lindex $family(bottom) 1] / 2.0}]
set bottom_offset [expr {-$top_half - $stack_gap - $bottom_half}]

set stubs(array) {}
set segment {}
set segments {}
for {set k 0} {$k < $count} {incr k} {
    set column [lindex $columns $k]
    set xc [snap [expr {$first_x + $k * $column_pitch}]]
    set column_x($k) $xc
    if {$column == "dummy"} {
        lappend stubs(array) [list VSS [expr {$xc + $top_left}] north [expr {$top_half - 0.5}]]
        lappend stubs(array) [list VSS [expr {$xc + $bottom_shift + $bottom_left}] south [expr {-$bottom_offset + $bottom_half - 0.5}]]
        if {$segment != ""} {lappend segments $segment}
        set segment {}
    } else {
        lassign [stack_nets $column] top bottom drain middle source
        lappend stubs(array) [list $drain [expr {$xc + $top_left}] north [expr {$top_half - 0.5}]]
        lappend stubs(array) [list $source [expr {$xc + $bottom_shift + $bottom_left}] south [expr {-$bottom_offset + $bottom_half - 0.5}]]
        lappend segment $k
    }
}

# Take VBN up and down from each run of gates between dummies
# The top line's via sits beside its column, clear of the shared column.
set top_line $pad(top)
set bottom_line [expr {$bottom_offset + $pad(bottom)}]
foreach segment $segments {
    set middle [lindex $segment [expr {max(0, [llength $segment] / 2 - 1)}]]
    set vbn_top($middle) [expr {$column_x($middle) + $column_pitch / 2.0 - 0.35}]
    set vbn_bottom($middle) [expr {$column_x($middle) + $bottom_shift + $bottom_left + $column_pitch / 2.0}]
    lappend stubs(array) [list VBN $vbn_top($middle) north $top_line]
    lappend stubs(array) [list VBN $vbn_bottom($middle) south [expr {-$bottom_line}]]
}
set extent(array,north) [expr {$top_line + 0.5}]
set extent(array,south) [expr {-$bottom_line + 0.5}]

# Place rows, channels and tie strips from the top down
# The cursor y is the centre of the next track.
proc zone {name index side} {
    global y track_pitch track zone_nets
    set zone_nets($name) [side_nets $index $side]
    foreach net $zone_nets($name) {
        set track($net,$name) [snap $y]
        set y [expr {$y - $track_pitch}]
    }
}

proc row_below {index} {
    global y track_pitch track_clear extent row_y
    set row_y($index) [snap [expr {$y + $track_pitch - $track_clear - $extent($index,north)}]]
    set y [expr {$row_y($index) - $extent($index,south) - $track_clear}]
}

set region_top(pmos) 0
set y [expr {-$tap_width - $tap_clear}]
zone pmos_gates pmos north
row_below pmos
zone pmos_wires pmos south
set region_bottom(pmos) [expr {$y + $track_pitch - $tap_clear - $tap_width}]
set region_top(nmos) [expr {$region_bottom(pmos) - $region_gap}]
set y [expr {$region_top(nmos) - $tap_width - $tap_clear}]
zone array_drains array north
row_below array
zone array_sources array south
set strip_top [snap [expr {$y + $track_pitch - $track_clear}]]
set y [expr {$strip_top - $tap_width - $track_clear}]
zone logic_wires logic north
row_below logic
zone logic_gates logic south
set region_bottom(nmos) [expr {$y + $track_pitch - $tap_clear - $tap_width}]

# Place the array
set top_y $row_y(array)
set bottom_y [expr {$top_y + $bottom_offset}]
for {set k 0} {$k < $count} {incr k} {
    set column [lindex $columns $k]
    set xc $column_x($k)
    set xb [expr {$xc + $bottom_shift}]
    if {$column == "dummy"} {
        place top north $xc $top_y
        place bottom south $xb $bottom_y
        set middle VSS

        # Tie every terminal of a dummy to its drain or source column
        rect m1 [expr {$xc - $half_width(top)}] [expr {$top_y + $top_half - 0.4}] \
            [expr {$xc + $half_width(top)}] [expr {$top_y + $top_line + 0.105}]
        rect m1 [expr {$xb - $half_width(bottom)}] [expr {$top_y + $bottom_line - 0.105}] \
            [expr {$xb + $half_width(bottom)}] [expr {$bottom_y - $bottom_half + 0.4}]
    } else {
        lassign [stack_nets $column] top bottom drain middle source
        place top north $xc $top_y $top
        place bottom south $xb $bottom_y $bottom
    }

    # Join the top's source to the bottom's drain
    set xm [expr {$xc + $top_right}]
    box values [snap [expr {$xm - 0.1}]]um [snap [expr {$bottom_y + $bottom_half - 0.5}]]um \
        [snap [expr {$xm + 0.1}]]um [snap [expr {$top_y - $top_half + 0.5}]]um
    paint m2
    if {$middle != "VSS"} {label $middle c m2}
}

# Join each run's gates on Metal1 lines, out to its VBN vias
foreach segment $segments {
    set left [lindex $segment 0]
    set right [lindex $segment end]
    set reach [expr {$column_x($right) + 0.3}]
    foreach middle $segment {
        if {[info exists vbn_top($middle)]} {set reach [expr {max($reach, $vbn_top($middle) + 0.2)}]}
    }
    rect m1 [expr {$column_x($left) - 0.3}] [expr {$top_y + $top_line - 0.105}] \
        $reach [expr {$top_y + $top_line + 0.105}]
    rect m1 [expr {$column_x($left) + $bottom_shift - 0.3}] [expr {$top_y + $bottom_line - 0.105}] \
        [expr {$column_x($right) + $bottom_shift + 0.3}] [expr {$top_y + $bottom_line + 0.105}]
}
foreach middle [array names vbn_top] {
    foreach x [list $vbn_top($middle) $vbn_bottom($middle)] line [list $top_line $bottom_line] {
        set yv [snap [expr {$top_y + $line}]]
        box values [snap [expr {$x - 0.1}]]um [snap [expr {$yv - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$yv + 0.1}]]um
        sg13g2::via1_draw horz 2
        rect m2 [expr {$x - 0.2}] [expr {$yv - 0.2}] [expr {$x + 0.2}] [expr {$yv + 0.2}]
    }
}

# Place the rows of single devices
# A narrow device gets its gate contact 0.75 um out from its channel centre,
# on a poly stem as long as its gate.
foreach index {pmos logic} row [list $pmos_row $logic_row] {
    lassign $row region sd_side slots
    set gate_side [expr {$sd_side == "north" ? "south" : "north"}]
    set sign [expr {$gate_side == "north" ? 1 : -1}]
    foreach entry $slot_x($index) {
        lassign $entry slot name xc
        set yc $row_y($index)
        set instance [expr {[string match dummy:* $slot] ? "" : $slot}]
        if {![narrow $name]} {
            place $name $gate_side $xc $yc $instance
            continue
        }
        place $name none $xc $yc $instance
        lassign $family($name) type w l

        # Grow the source and drain pads to the Metal1 minimum area
        foreach column $columns_x($name) {
            set xp [expr {$xc + $column}]
            rect m1 [expr {$xp - 0.15}] [expr {$yc - 0.105 - ($sign > 0 ? 0.15 : 0)}] \
                [expr {$xp + 0.15}] [expr {$yc + 0.105 + ($sign > 0 ? 0 : 0.15)}]
        }
        set yg [expr {$yc + $sign * 0.75}]
        set edge [expr {$yc + $sign * $w / 2.0}]
        rect poly [expr {$xc - $l / 2.0}] [expr {min($edge, $yg)}] [expr {$xc + $l / 2.0}] [expr {max($edge, $yg)}]
        rect poly [expr {$xc - 0.15}] [expr {$yg - 0.15}] [expr {$xc + 0.15}] [expr {$yg + 0.15}]
        rect pc [expr {$xc - 0.08}] [expr {$yg - 0.08}] [expr {$xc + 0.08}] [expr {$yg + 0.08}]
        rect m1 [expr {$xc - 0.17}] [expr {$yg - 0.17}] [expr {$xc + 0.17}] [expr {$yg + 0.17}]
        box values [snap [expr {$xc - 0.1}]]um [snap [expr {$yg - 0.1}]]um [snap [expr {$xc + 0.1}]]um [snap [expr {$yg + 0.1}]]um
        sg13g2::via1_draw horz 2
        rect m2 [expr {$xc - 0.2}] [expr {$yg - 0.2}] [expr {$xc + 0.2}] [expr {$yg + 0.2}]
    }
}

# Draw the stubs down or up to their tracks
set zone_of(pmos,north) pmos_gates
set zone_of(pmos,south) pmos_wires
set zone_of(array,north) array_drains
set zone_of(array,south) array_sources
set zone_of(logic,north) logic_wires
set zone_of(logic,south) logic_gates
foreach index {pmos array logic} {
    foreach stub $stubs($index) {
        lassign $stub net sx side reach
        set zone $zone_of($index,$side)
        set yt $track($net,$zone)
        stub_to_track $sx $row_y($index) $reach $yt $side
        lappend track_x($net,$zone) $sx
    }
}

# Place the trunks
set ring(pmos) [expr {$width(pmos) / 2.0 + $tap_clear + $tap_width / 2.0}]
set ring(nmos) [expr {max($width(array), $width(logic)) / 2.0 + $tap_clear + $tap_width / 2.0}]
set k 1
foreach net $left_trunks {
    set trunk_x($net) [expr {-$ring(nmos) - $k * $trunk_pitch}]
    incr k
}
set k 1
foreach net $right_trunks {
    set trunk_x($net) [expr {$ring(nmos) + $k * $trunk_pitch}]
    incr k
}
set trunk_x(VDD) [expr {-$ring(pmos)}]
set trunk_x(VSS) [expr {-$ring(nmos)}]

# Draw each track, out to its trunk where the net has one
foreach zone [array names zone_nets] {
    foreach net $zone_nets($zone) {
        set yt $track($net,$zone)
        set xs $track_x($net,$zone)
        if {[info exists trunk_x($net)]} {
            lappend xs $trunk_x($net)
            via3_at $trunk_x($net) $yt
            lappend trunk_y($net) $yt
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        rect m3 $x1 [expr {$yt - $track_width / 2.0}] $x2 [expr {$yt + $track_width / 2.0}]
        if {![info exists trunk_x($net)]} {
            box values [snap $x1]um [snap [expr {$yt - $track_width / 2.0}]]um [snap $x2]um [snap [expr {$yt + $track_width / 2.0}]]um
            label $net c m3
        }
    }
}
foreach net [concat $left_trunks $right_trunks] {
    set y1 [expr {[tcl::mathfunc::min {*}$trunk_y($net)] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$trunk_y($net)] + 0.2}]
    set x0 $trunk_x($net)
    rect m4 [expr {$x0 - $trunk_width / 2.0}] $y1 [expr {$x0 + $trunk_width / 2.0}] $y2
    set trunk_box($net) [list [expr {$x0 - $trunk_width / 2.0}] $y1 [expr {$x0 + $trunk_width / 2.0}] $y2]
}

# Draw the well and substrate tie rings, with their supply trunks
foreach region {pmos nmos} {
    set ring_x $ring($region)
    set top $region_top($region)
    set bottom $region_bottom($region)
    if {$region == "pmos"} {
        set supply VDD
        set rows pmos
        set strips [list $top [expr {$bottom + $tap_width}]]
    } else {
        set supply VSS
        set rows {array logic}
        set strips [list $top [expr {$bottom + $tap_width}] $strip_top]
    }
    tie_ring $region $ring_x $top $bottom $strips

    # Tie the ring to its trunks beside every row
    set levels {}
    foreach index $rows {lappend levels $row_y($index)}
    if {$region == "nmos"} {lappend levels $bottom_y}
    foreach x [list -$ring_x $ring_x] {
        rect m4 [expr {$x - $trunk_width / 2.0}] $bottom [expr {$x + $trunk_width / 2.0}] $top
        foreach level $levels {stack $x $level}
    }
    set trunk_box($supply) [list [expr {-$ring_x - $trunk_width / 2.0}] $bottom [expr {-$ring_x + $trunk_width / 2.0}] $top]
}

# Label the ports and the inner nets on their trunks
foreach net [array names trunk_box] {
    label_net $net m4 {*}$trunk_box($net)
}

write_layout $block
