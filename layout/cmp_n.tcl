# Drawing shared by cmp_n1 and cmp_n2, sourced by layout/cmp_n1.tcl and
# layout/cmp_n2.tcl after they set cell, level and the parameters that differ

set out build/layout
file mkdir $out
cd $out
file delete -force $cell.mag
load $cell
tech unlock *
snap internal

# The drawing runs twice. The first pass only collects the x span of every
# track, from which the tracks are packed into as few levels as possible,
# and the second pass draws.
set dry 1

proc rect {layer x1 y1 x2 y2} {
    if {$::dry} return
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Via stack from metal "from" to metal "to", one level beside the next
# along the longer side, because Magic cannot stack two via types
proc stack {x1 y1 x2 y2 from to} {
    set levels [expr {$to - $from}]
    set xl [expr {min($x1, $x2)}]; set xh [expr {max($x1, $x2)}]
    set yl [expr {min($y1, $y2)}]; set yh [expr {max($y1, $y2)}]
    set horizontal [expr {($xh - $xl) >= ($yh - $yl)}]
    set span [expr {$horizontal ? ($xh - $xl) : ($yh - $yl)}]
    set step [expr {$span / $levels}]
    for {set m $from} {$m <= $to} {incr m} {rect metal$m $xl $yl $xh $yh}
    for {set k 0} {$k < $levels} {incr k} {
        set a [expr {$k * $step + ($k > 0 ? 0.1 : 0)}]
        set b [expr {($k + 1) * $step - ($k < $levels - 1 ? 0.1 : 0)}]
        set via via[expr {$from + $k}]
        if {$horizontal} {
            rect $via [expr {$xl + $a}] $yl [expr {$xl + $b}] $yh
        } else {
            rect $via $xl [expr {$yl + $a}] $xh [expr {$yl + $b}]
        }
    }
}

# Each size is generated once and placed by its origin, because a second
# gencell of a size that exists fails
set generated {}
proc generate {key generator args} {
    global generated
    if {$::dry} {return $key}
    if {![dict exists $generated $key]} {
        set name g[dict size $generated]
        box values 0 0 0 0
        magic::gencell $generator $name {*}$args
        select cell $name
        dict set generated $key [instance list celldef]
        delete
    }
    return [dict get $generated $key]
}

proc place {def x y {orientation 0}} {
    if {$::dry} return
    box values 0 0 0 0
    getcell $def $orientation child 0 0 parent ${x}um ${y}um
    select clear
}

# Floorplan
#
# The mirror sits over the two input pairs, with the O clamp in the middle
# of the pair array, so that O stays within the array. The sensing
# units sit inside each pair, since a femtofarad on XP costs more than one
# on O. The middle channel is kept to four levels, because every PMOS
# drain on O or M crosses it. The second-stage PMOS on O is turned over, so
# that its gate meets O in the middle channel and O needs no strap. Each
# divider has its tap right under the gates it drives.

set pitch 3.0
set track_pitch 1.2

# Tracks in the order they take a level, from the row side of the channel.
# In the middle channel "near" counts from the NMOS row and "far" from the
# PMOS row.
set order [subst -nocommands {
    upper  {near {M Z EN SEL ENB VR XB $level} far {}}
    middle {near {O TP TN TT S IB SELB ENB VP VR VN} far {M Z OUT}}
    lower  {near {XP XN XB M SEL OUT VN VP VR SELB IB EN $level ACP ACN} far {}}
}]

# Devices by slot: type, width, length, gate, left and right column, and
# "flip" for a device turned over in its row.
# Each matched pair is split into two units in the order A B B A, with a
# dummy at each end of the array that has all its terminals on the rail.
# The reference unit is the variant's ref_unit. The 6 um tail and the 4 um
# enable switch are 2 um units, so that the NMOS row is only as tall as
# the pairs.
set pmos_row {
    0  {pmos 2    0.4  ENB  VR   VDDA}
    1  {pmos 2    0.4  ENB  VP   VDDA}
    4  {pmos 2    0.5  VDDA VDDA VDDA}
    5  {pmos 2    0.5  M    M    VDDA}
    6  {pmos 2    0.5  M    O    VDDA}
    7  {pmos 2    0.5  M    O    VDDA}
    8  {pmos 2    0.5  M    M    VDDA}
    9  {pmos 2    0.5  VDDA VDDA VDDA}
    10 {pmos 4    0.5  O    VDDA Z    flip}
    11 {pmos 2    0.4  Z    OUT  VDDA}
    12 {pmos 0.5  0.4  EN   Z    VDDA}
    16 {pmos 2    0.4  ENB  VN   VDDA}
    22 {pmos 0.5  0.4  EN   ENB  VDDA}
    24 {pmos 0.5  0.4  SEL  SELB VDDA}
}
set nmos_row [subst -nocommands {
    0  {nmos 2    0.45 SEL  TT   TP}
    1  {nmos 2    0.5  GND  GND  GND}
    2  {nmos $ref_unit 0.5  XB   O    TP}
    3  {nmos 2    0.5  XP   M    TP}
    4  {nmos 2    0.5  XP   M    TP}
    5  {nmos $ref_unit 0.5  XB   O    TP}
    6  {nmos 2    0.45 M    O    VDDA}
    7  {nmos $ref_unit 0.5  XB   O    TN}
    8  {nmos 2    0.5  XN   M    TN}
    9  {nmos 2    0.5  XN   M    TN}
    10 {nmos $ref_unit 0.5  XB   O    TN}
    11 {nmos 2    0.5  GND  GND  GND}
    12 {nmos 1.5  0.5  IB   Z    S}
    13 {nmos 1    0.45 Z    OUT  GND  flip}
    14 {nmos 2    0.45 SELB TN   TT}
    15 {nmos 2    0.5  IB   TT   S}
    16 {nmos 2    0.5  IB   TT   S}
    17 {nmos 2    0.5  IB   TT   S}
    18 {nmos 0.5  0.5  IB   IB   S}
    20 {nmos 2    0.45 EN   S    GND}
    21 {nmos 2    0.45 EN   S    GND}
    22 {nmos 0.5  0.45 EN   ENB  GND}
    23 {nmos 0.5  0.45 SEL  SELB GND}
}]
set rails {GND VDDA}

proc slot_x {row slot} {
    global pitch
    return [expr {3.0 + $slot * $pitch + ($row eq "nmos" ? $pitch / 2.0 : 0)}]
}

proc widest {row} {
    set most 0
    foreach {slot d} $row {set most [expr {max($most, [lindex $d 1])}]}
    return $most
}

set levels {}
set level_count {upper 1 middle 1 lower 1}

proc track_y {channel net} {
    global levels level_count track_pitch pmos_ring_top nmos_ring_bottom
    if {$::dry} {return 0}
    if {![dict exists $levels $channel $net]} {error "no track for $net in the $channel channel"}
    set index [dict get $levels $channel $net]
    switch $channel {
        middle {return [expr {$index * $track_pitch}]}
        upper {return [expr {$pmos_ring_top + 0.4 + $index * $track_pitch}]}
        lower {return [expr {$nmos_ring_bottom - 0.4 - $index * $track_pitch}]}
    }
}

# Each track runs from the first to the last x that reaches it, and 0.7 um
# on, so that a via wider than the track leaves no notch (M3.b)
set reach {}
proc reach {channel net x} {
    global reach
    dict lappend reach "$channel $net" $x
}

proc span {channel net} {
    global reach
    set xs [dict get $reach "$channel $net"]
    return [list [expr {[tcl::mathfunc::min {*}$xs] - 0.7}] [expr {[tcl::mathfunc::max {*}$xs] + 0.7}]]
}

# Tracks are packed into the fewest levels for which every net finds
# room: "far" nets from the top level down first, then "near" nets from
# level 0 up. A track keeps 0.4 um from any other on its level.
proc clear_at {taken index a b} {
    foreach {level x1 x2} $taken {
        if {$level == $index && $a < $x2 + 0.4 && $b > $x1 - 0.4} {return 0}
    }
    return 1
}

proc pack_channel {channel groups count} {
    global reach
    set taken {}
    set result {}
    foreach side {far near} {
        foreach net [dict get $groups $side] {
            if {![dict exists $reach "$channel $net"]} continue
            lassign [span $channel $net] a b
            set found -1
            for {set k 0} {$k < $count} {incr k} {
                set index [expr {$side eq "near" ? $k : $count - 1 - $k}]
                if {[clear_at $taken $index $a $b]} {set found $index; break}
            }
            if {$found < 0} {return {}}
            lappend taken $found $a $b
            dict set result $net $found
        }
    }
    return $result
}

proc pack {} {
    global order reach levels level_count
    set levels {}
    set level_count {}
    dict for {channel groups} $order {
        foreach key [dict keys $reach "$channel *"] {
            set net [lindex $key 1]
            if {[lsearch [concat {*}[dict values $groups]] $net] < 0} {
                error "$net has no place in the order of the $channel channel"
            }
        }
        for {set count 1} {1} {incr count} {
            set result [pack_channel $channel $groups $count]
            if {[dict size $result] > 0} break
        }
        dict set levels $channel $result
        dict set level_count $channel $count
    }
}

# Metal2 from y to the track of a net, with its via
proc to_track {channel net x y} {
    reach $channel $net $x
    set track [track_y $channel $net]
    rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $track
    rect metal2 [expr {$x - 0.13}] [expr {$track - 0.2}] [expr {$x + 0.13}] [expr {$track + 0.2}]
    rect via2 [expr {$x - 0.13}] [expr {$track - 0.2}] [expr {$x + 0.13}] [expr {$track + 0.2}]
}

# One device. "side" is 1 where the gate points up and the columns down,
# and -1 the other way. A PMOS has its gate up and an NMOS down unless it
# is turned over. A column leaves through Metal1 to a via just past the
# channel's end. A gate leaves through Metal1 kept 0.25 um inside the
# columns, whose contacts widen on narrow devices. A VDDA column in the NMOS
# row (the O clamp) rises in Metal2 across the middle channel to the PMOS
# ring.
proc device {row slot d} {
    global pmos_base nmos_base pmos_ring_bottom pmos_ring_top nmos_ring_top nmos_ring_bottom rails
    lassign $d type w l gate left right flip
    set flipped [expr {$flip eq "flip"}]
    set x [slot_x $row $slot]
    if {$row eq "pmos" && !$flipped} {
        set side 1; set base $pmos_base; set orientation 0
        set near $pmos_ring_bottom; set far $pmos_ring_top
        set gate_channel upper; set column_channel middle
    } elseif {$row eq "pmos"} {
        set side -1; set base [expr {$pmos_base + $w}]; set orientation 180
        set near $pmos_ring_top; set far $pmos_ring_bottom
        set gate_channel middle; set column_channel upper
    } elseif {!$flipped} {
        set side -1; set base $nmos_base; set orientation 180
        set near $nmos_ring_top; set far $nmos_ring_bottom
        set gate_channel lower; set column_channel middle
    } else {
        set side 1; set base [expr {$nmos_base - $w}]; set orientation 0
        set near $nmos_ring_bottom; set far $nmos_ring_top
        set gate_channel middle; set column_channel lower
    }
    set def [generate "$type $w $l" sg13g2::sg13_hv_$type w $w nf 1 l $l \
        guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
    place $def $x [expr {$base + $side * $w / 2.0}] $orientation

    set half [expr {($l + 0.38) / 2.0}]
    set row_rail [expr {$row eq "pmos" ? "VDDA" : "GND"}]
    foreach column [list [expr {$x - $half}] [expr {$x + $half}]] net [list $left $right] {
        set start [expr {$base - $side * 0.025}]
        if {$net eq $row_rail} {
            rect metal1 [expr {$column - 0.13}] $start [expr {$column + 0.13}] [expr {$near + $side * 0.15}]
        } else {
            set via [expr {$base - $side * 0.45}]
            set end [expr {$base - $side * 1.05}]
            rect metal1 [expr {$column - 0.13}] $start [expr {$column + 0.13}] $end
            rect via1 [expr {$column - 0.13}] $via [expr {$column + 0.13}] $end
            if {$net eq "VDDA"} {
                set tap [expr {$pmos_ring_bottom + 0.3}]
                rect metal2 [expr {$column - 0.13}] $via [expr {$column + 0.13}] [expr {$tap + 0.2}]
                rect metal1 [expr {$column - 0.13}] [expr {$tap - 0.2}] [expr {$column + 0.13}] [expr {$tap + 0.2}]
                rect via1 [expr {$column - 0.13}] [expr {$tap - 0.2}] [expr {$column + 0.13}] [expr {$tap + 0.2}]
            } else {
                to_track $column_channel $net $column $via
            }
        }
    }

    set top [expr {$base + $side * $w}]
    set x0 [expr {$x - $half + 0.25}]
    set x1 [expr {$x + $half - 0.25}]
    if {[lsearch $rails $gate] >= 0} {
        rect metal1 $x0 [expr {$top + $side * 0.045}] $x1 [expr {$far - $side * 0.15}]
    } else {
        rect metal1 $x0 [expr {$top + $side * 0.045}] $x1 [expr {$top + $side * 1.1}]
        rect via1 [expr {$x0 + 0.03}] [expr {$top + $side * 0.6}] [expr {$x1 - 0.03}] [expr {$top + $side * 1.0}]
        to_track $gate_channel $gate $x [expr {$top + $side * 0.6}]
    }
}

# Contacted tap ring, 0.6 um wide
proc ring {x1 y1 x2 y2 net} {
    if {$net eq "GND"} {
        set diffusion hvpsd; set tap hvpsc
    } else {
        set diffusion hvnsd; set tap hvnsc
        rect nwell [expr {$x1 - 0.62}] [expr {$y1 - 0.62}] [expr {$x2 + 0.62}] [expr {$y2 + 0.62}]
    }
    foreach {layer inset} [list $diffusion 0 $tap 0.15] {
        set a [expr {$x1 + $inset}]; set b [expr {$y1 + $inset}]
        set c [expr {$x2 - $inset}]; set e [expr {$y2 - $inset}]
        set t [expr {0.6 - 2 * $inset}]
        rect $layer $a $b $c [expr {$b + $t}]
        rect $layer $a [expr {$e - $t}] $c $e
        rect $layer $a $b [expr {$a + $t}] $e
        rect $layer [expr {$c - $t}] $b $c $e
    }
}

# Metal4 strap between the tracks of a net in several channels
proc strap {net x list} {
    set ys {}
    foreach channel $list {
        reach $channel $net [expr {$x + 0.18}]
        set y [track_y $channel $net]
        lappend ys $y
        rect via3 $x [expr {$y - 0.2}] [expr {$x + 0.36}] [expr {$y + 0.2}]
    }
    rect metal4 $x [expr {min([tcl::mathfunc::min {*}$ys]) - 0.2}] \
        [expr {$x + 0.36}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# Metal4 from y down or up to a track, with its via
proc m4_to_track {channel net x1 x2 y} {
    reach $channel $net $x1
    reach $channel $net $x2
    set track [track_y $channel $net]
    rect metal4 $x1 $y $x2 [expr {$track - 0.2}]
    rect metal4 $x1 [expr {$track - 0.2}] $x2 [expr {$track + 0.2}]
    rect via3 $x1 [expr {$track - 0.2}] $x2 [expr {$track + 0.2}]
}

# Capacitors: the bottom plate (Metal5) leaves through a tab on the side
# that faces the block, the top plate (TopMetal1) to the right, and each
# drops in Metal4 to its track
proc capacitor {size x y facing channel top bottom} {
    set def [generate "cap $size" sg13g2::cap_cmim w $size l $size]
    place $def $x $y
    set plate [expr {$size / 2.0 + 0.6}]
    set edge [expr {$y + $facing * $plate}]
    set tab [expr {$edge + $facing * 2.0}]
    rect metal5 [expr {$x - 0.5}] $edge [expr {$x + 0.5}] $tab
    stack [expr {$x - 0.5}] $tab [expr {$x + 0.5}] [expr {$tab - $facing * 1.0}] 4 5
    m4_to_track $channel $bottom [expr {$x - 0.5}] [expr {$x + 0.5}] $tab
    set side [expr {$x + $plate + 1.9}]
    rect metal6 [expr {$x + $size / 2.0 - 1.0}] [expr {$y - 2.5}] [expr {$side + 3.0}] [expr {$y + 2.5}]
    stack $side [expr {$y - 2.0}] [expr {$side + 2.5}] [expr {$y + 2.0}] 4 6
    m4_to_track $channel $top $side [expr {$side + 1.2}] [expr {$y + $facing * 2.0}]
}

# One resistor end: its Metal2 tab, its stack to Metal4 and the riser to
# its track
proc rise_end {x y length net} {
    set end [expr {$x + $length}]
    rect metal2 [expr {min($x, $end)}] [expr {$y - 0.18}] [expr {max($x, $end)}] [expr {$y + 0.18}]
    set inner [expr {$end - ($length > 0 ? 1.6 : -1.6)}]
    stack $inner [expr {$y - 0.3}] $end [expr {$y + 0.3}] 2 4
    set outer [expr {$end - ($length > 0 ? 0.4 : -0.4)}]
    m4_to_track lower $net [expr {min($outer, $end)}] [expr {max($outer, $end)}] [expr {$y + 0.3}]
}

proc join_ends {x y1 y2} {
    rect metal2 [expr {$x - 0.18}] [expr {min($y1, $y2) - 0.18}] [expr {$x + 0.18}] [expr {max($y1, $y2) + 0.18}]
}

set body {
    # Rows and channel heights
    set middle_top [expr {([dict get $level_count middle] - 1) * $track_pitch}]
    set nmos_ring_top -0.2
    set nmos_base [expr {$nmos_ring_top - 1.8}]
    set pmos_ring_bottom [expr {$middle_top + 0.6}]
    set pmos_base [expr {$pmos_ring_bottom + 1.8}]
    set pmos_ring_top [expr {$pmos_base + [widest $pmos_row] + 1.8}]
    set nmos_ring_bottom [expr {$nmos_base - [widest $nmos_row] - 1.8}]

    foreach {slot d} $pmos_row {device pmos $slot $d}
    foreach {slot d} $nmos_row {device nmos $slot $d}

    set pmos_left [expr {[slot_x pmos 0] - 2.6}]
    set pmos_right [expr {[slot_x pmos 24] + 2.6}]
    ring $pmos_left $pmos_ring_bottom $pmos_right $pmos_ring_top VDDA
    set nmos_left [expr {[slot_x nmos 0] - 2.6}]
    set nmos_right [expr {[slot_x nmos 23] + 2.6}]
    ring $nmos_left $nmos_ring_bottom $nmos_right $nmos_ring_top GND

    # Straps, each beside the devices it joins. XB and VR pass left of the
    # block, clear of the pairs, and the level where its variant puts it.
    set out_x [expr {[slot_x pmos 11] - 0.05}]
    set vn_x [expr {[slot_x pmos 16] + 1.6}]
    set straps [list \
        XB   -3.5 {upper lower} \
        VR   -2.0 {upper middle lower} \
        VP   [expr {[slot_x pmos 1] + 1.35}] {middle lower} \
        M    [expr {[slot_x pmos 6] + $pitch / 2.0 - 0.25}] {upper middle} \
        M    [expr {[slot_x nmos 6] + 1.1}] {middle lower} \
        OUT  $out_x {middle lower} \
        Z    [expr {[slot_x pmos 12] + 0.2}] {upper middle} \
        VN   $vn_x {middle lower} \
        IB   [expr {[slot_x nmos 18] + 0.9}] {middle lower} \
        EN   [expr {[slot_x nmos 20] + $pitch / 2.0 - 0.25}] {upper lower} \
        ENB  [expr {[slot_x nmos 22] - 1.3}] {upper middle} \
        SEL  [expr {[slot_x nmos 22] + $pitch / 2.0 - 0.05}] {upper lower} \
        SELB [expr {$nmos_right + 0.8}] {middle lower} \
    ]
    set at [expr {$level_strap_after eq "" ? 0 : [lsearch -exact $straps $level_strap_after] + 3}]
    set straps [linsert $straps $at $level [expr $level_strap_x] {upper lower}]
    foreach {net x list} $straps {
        strap $net $x $list
    }

    # CXBT (VR over XB) and CXBB (XB over the level) above the upper channel
    set top_track [expr {$pmos_ring_top + 0.4 + ([dict get $level_count upper] - 1) * $track_pitch}]
    lassign $cxbt size rise
    capacitor $size 12.0 [expr {$top_track + $rise}] -1 upper VR XB
    lassign $cxbb size rise
    capacitor $size 40.0 [expr {$top_track + $rise}] -1 upper XB $level

    # Dividers below the lower channel, one straight leg a row, since the
    # generator's bent form fails Rhi.a and Rhi.f at its foot. A divider is
    # 25 um legs in series, two from its top (VR, VP, VN) to its tap (XB, XP,
    # XN) and the rest on to its input (the level, ACP, ACN), joined by
    # Metal2 at alternate ends. Each divider's left end is placed so that
    # its tap rises between the gates it drives, because XP costs some
    # 0.1 ns a femtofarad at ss_cold.
    set leg [generate rhigh25 sg13g2::rhigh w 0.5 l 25 nx 1 bar 0 guard 0]
    set bottom_track [expr {$nmos_ring_bottom - 0.4 - ([dict get $level_count lower] - 1) * $track_pitch}]
    set first_row [expr {$bottom_track - 1.6}]

    set vp_left [expr {[slot_x nmos 3] + $pitch / 2.0 + 1.9}]
    set vn_left [expr {[slot_x nmos 8] + $pitch / 2.0 + 1.9}]
    set row 0
    foreach {left top tap input} [list $vp_left VP XP ACP $vn_left VN XN ACN $vr_left VR XB $level] {
        set right [expr {$left + 25.56}]
        set ys {}
        for {set k 0} {$k < $legs} {incr k} {
            set y [expr {$first_row - ($row + $k) * 2.0}]
            place $leg [expr {$left + 12.78}] $y 90
            lappend ys $y
        }
        rise_end $left [lindex $ys 0] -5.0 $top
        for {set k 0} {$k < $legs - 1} {incr k} {
            join_ends [expr {$k % 2 ? $left : $right}] [lindex $ys $k] [lindex $ys $k+1]
            if {$k == 1} {
                rise_end $left [lindex $ys 1] -2.2 $tap
            }
        }
        rise_end [expr {$legs % 2 ? $right : $left}] [lindex $ys end] $input_rise $input
        incr row $legs
    }
}

eval $body
pack
puts "$cell track levels: $level_count"
dict for {channel nets} $levels {puts "  $channel: $nets"}

set dry 0
set reach {}
eval $body

# Tracks

dict for {key xs} $reach {
    lassign $key channel net
    set y [track_y $channel $net]
    lassign [span $channel $net] x1 x2
    rect metal3 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# Ports, in the order of the schematic: rails on a Metal1 tab out of their
# ring, signals on the last micron of a track

proc port_on {net layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $net c $layer
    port make $index
}

set y [expr {$pmos_ring_bottom + 1.5}]
port_on VDDA metal1 [expr {$pmos_left - 1.5}] [expr {$y - 0.5}] [expr {$pmos_left + 0.45}] [expr {$y + 0.5}] 1
set y [expr {$nmos_ring_top - 1.5}]
port_on GND metal1 [expr {$nmos_left - 1.5}] [expr {$y - 0.5}] [expr {$nmos_left + 0.45}] [expr {$y + 0.5}] 2
set index 3
foreach {net channel} [list $level lower ACP lower ACN lower SEL lower IB lower EN lower OUT lower] {
    set y [track_y $channel $net]
    set x [lindex [span $channel $net] 1]
    port_on $net metal3 [expr {$x - 1.0}] [expr {$y - 0.1}] $x [expr {$y + 0.1}] $index
    incr index
}

select top cell
puts "$cell bounding box: [box values]"
gds write $cell.gds
quit -noprompt
