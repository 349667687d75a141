# Active-diode comparator cmp_ad layout
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cmp_ad.tcl
# writes build/layout/cmp_ad.gds.

set out build/layout
file mkdir $out
cd $out
file delete -force cmp_ad.mag
load cmp_ad
tech unlock *
snap internal

proc rect {layer x1 y1 x2 y2} {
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
    box values 0 0 0 0
    getcell $def $orientation child 0 0 parent ${x}um ${y}um
    select clear
}

# Floorplan
#
# The NMOS row is turned over, so that the diffusion columns of both rows
# meet in the middle channel and Y stays short, because the capacitance on Y
# sets most of the turn-off delay. The rows are offset by half a pitch, so
# that no column of one row lines up with a column of the other.

set pitch 3.6
set track_pitch 1.2
# Y and YB move against each other at every edge, so each of them has only
# quiet or same-going neighbours (VG and IB are held, IN pulls Y along).
set channels {
    upper  {VG Y EN YB}
    middle {YB VG IN Y S IB YN OUT}
    lower  {Y IB YB EN}
}

# Middle tracks from y = 0 up, then the rows and the outer channels
set middle_top [expr {([llength [dict get $channels middle]] - 1) * $track_pitch}]
set nmos_ring_top -1.0
set nmos_base [expr {$nmos_ring_top - 2.6}]
set pmos_ring_bottom [expr {$middle_top + 1.4}]
set pmos_base [expr {$pmos_ring_bottom + 3.0}]

# Devices by slot: type, width, length, gate, left and right column.
# Each matched pair is split into two units in the order A B B A, with a
# dummy at each end of the array that has all its terminals on the rail.
set pmos_row {
    0  {pmos 4   0.5  VREC VREC VREC}
    1  {pmos 4   0.5  VG   VG   VREC}
    2  {pmos 4   0.5  VG   Y    IN}
    3  {pmos 4   0.5  VG   Y    IN}
    4  {pmos 4   0.5  VG   VG   VREC}
    5  {pmos 4   0.5  VREC VREC VREC}
    9  {pmos 1   0.4  Y    YB   VDDA}
    10 {pmos 0.5 0.4  EN   YB   VDDA}
    11 {pmos 2   0.4  YB   OUT  VDDA}
}
set nmos_row {
    0  {nmos 2    0.5  GND  GND  GND}
    1  {nmos 2    0.5  IB   VG   S}
    2  {nmos 2.18 0.5  IB   Y    S}
    3  {nmos 2.18 0.5  IB   Y    S}
    4  {nmos 2    0.5  IB   VG   S}
    5  {nmos 2    0.5  GND  GND  GND}
    6  {nmos 0.5  0.5  IB   IB   S}
    7  {nmos 0.3  1    Y    YB   YN}
    8  {nmos 0.5  0.45 EN   YN   GND}
    9  {nmos 1    0.45 YB   OUT  GND}
    10 {nmos 4    0.45 EN   S    GND}
}
set rails {GND VREC VDDA}

proc slot_x {row slot} {
    global pitch
    return [expr {3.0 + $slot * $pitch + ($row eq "nmos" ? $pitch / 2.0 : 0)}]
}

proc widest {row} {
    set most 0
    foreach {slot d} $row {set most [expr {max($most, [lindex $d 1])}]}
    return $most
}

set pmos_ring_top [expr {$pmos_base + [widest $pmos_row] + 2.6}]
set nmos_ring_bottom [expr {$nmos_base - [widest $nmos_row] - 2.6}]

proc track_y {channel net} {
    global channels track_pitch middle_top pmos_ring_top nmos_ring_bottom
    set index [lsearch [dict get $channels $channel] $net]
    if {$index < 0} {error "no track for $net in the $channel channel"}
    switch $channel {
        middle {return [expr {$index * $track_pitch}]}
        upper {return [expr {$pmos_ring_top + 1.5 + $index * $track_pitch}]}
        lower {return [expr {$nmos_ring_bottom - 1.5 - $index * $track_pitch}]}
    }
}

# Each track runs from the first to the last x that reaches it, and 0.7 um
# on, so that a via wider than the track leaves no notch (M3.b)
set reach {}
proc reach {channel net x} {
    global reach
    dict lappend reach "$channel $net" $x
}

# Metal2 from y to the track of a net, with its via
proc to_track {channel net x y} {
    set track [track_y $channel $net]
    rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $track
    rect metal2 [expr {$x - 0.13}] [expr {$track - 0.2}] [expr {$x + 0.13}] [expr {$track + 0.2}]
    rect via2 [expr {$x - 0.13}] [expr {$track - 0.2}] [expr {$x + 0.13}] [expr {$track + 0.2}]
    reach $channel $net $x
}

# Rows

# One device. "side" is 1 for the PMOS row (gate up, columns down) and -1
# for the NMOS row, which is turned over. A column leaves through Metal1 to
# a via 1 um past the channel's end. A gate leaves through Metal1 kept
# 0.25 um inside the columns, whose contacts widen on narrow devices.
proc device {row slot d} {
    global pmos_base nmos_base pmos_ring_bottom pmos_ring_top nmos_ring_top nmos_ring_bottom rails
    lassign $d type w l gate left right
    set x [slot_x $row $slot]
    if {$row eq "pmos"} {
        set side 1; set base $pmos_base; set orientation 0
        set near $pmos_ring_bottom; set far $pmos_ring_top
        set gate_channel upper
    } else {
        set side -1; set base $nmos_base; set orientation 180
        set near $nmos_ring_top; set far $nmos_ring_bottom
        set gate_channel lower
    }
    set def [generate "$type $w $l" sg13g2::sg13_hv_$type w $w nf 1 l $l \
        guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
    place $def $x [expr {$base + $side * $w / 2.0}] $orientation

    set half [expr {($l + 0.38) / 2.0}]
    foreach column [list [expr {$x - $half}] [expr {$x + $half}]] net [list $left $right] {
        set start [expr {$base - $side * 0.025}]
        if {[lsearch $rails $net] >= 0} {
            rect metal1 [expr {$column - 0.13}] $start [expr {$column + 0.13}] [expr {$near + $side * 0.15}]
        } else {
            set via [expr {$base - $side * 1.0}]
            set end [expr {$base - $side * 1.8}]
            rect metal1 [expr {$column - 0.13}] $start [expr {$column + 0.13}] $end
            rect via1 [expr {$column - 0.13}] $via [expr {$column + 0.13}] $end
            to_track middle $net $column $via
        }
    }

    set top [expr {$base + $side * $w}]
    set x0 [expr {$x - $half + 0.25}]
    set x1 [expr {$x + $half - 0.25}]
    if {[lsearch $rails $gate] >= 0} {
        rect metal1 $x0 [expr {$top + $side * 0.045}] $x1 [expr {$far - $side * 0.15}]
    } else {
        rect metal1 $x0 [expr {$top + $side * 0.045}] $x1 [expr {$top + $side * 1.7}]
        rect via1 [expr {$x0 + 0.03}] [expr {$top + $side * 0.8}] [expr {$x1 - 0.03}] [expr {$top + $side * 1.6}]
        to_track $gate_channel $gate $x [expr {$top + $side * 0.8}]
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

# Metal1 tab out of a ring's left side, at height y, with a stack to
# Metal4 at its outer end, which it returns as an x span
proc ring_tab {x1 y} {
    rect metal1 [expr {$x1 - 2.2}] [expr {$y - 0.5}] [expr {$x1 + 0.45}] [expr {$y + 0.5}]
    stack [expr {$x1 - 2.2}] [expr {$y - 0.5}] [expr {$x1 - 0.6}] [expr {$y + 0.5}] 1 4
    return [list [expr {$x1 - 2.2}] [expr {$x1 - 0.6}]]
}

foreach {slot d} $pmos_row {device pmos $slot $d}
foreach {slot d} $nmos_row {device nmos $slot $d}

set left_edge [expr {[slot_x pmos 0] - 2.6}]
ring $left_edge $pmos_ring_bottom [expr {[slot_x pmos 5] + 2.6}] $pmos_ring_top VREC
set vdda_left [expr {[slot_x pmos 9] - 2.6}]
ring $vdda_left $pmos_ring_bottom [expr {[slot_x pmos 11] + 2.6}] $pmos_ring_top VDDA
set nmos_left [expr {[slot_x nmos 0] - 2.6}]
set right_edge [expr {[slot_x nmos 10] + 2.6}]
ring $nmos_left $nmos_ring_bottom $right_edge $nmos_ring_top GND

# Straps between channels, in the gap between the two wells
set strap_x [expr {[slot_x pmos 5] + 4.0}]
foreach {net list} {
    Y  {upper middle lower}
    VG {upper middle}
    YB {upper middle lower}
    IB {middle lower}
    EN {upper lower}
} {
    set ys {}
    foreach channel $list {
        set y [track_y $channel $net]
        lappend ys $y
        rect via3 $strap_x [expr {$y - 0.2}] [expr {$strap_x + 0.5}] [expr {$y + 0.2}]
        reach $channel $net [expr {$strap_x + 0.25}]
    }
    rect metal4 $strap_x [expr {min([tcl::mathfunc::min {*}$ys]) - 0.2}] \
        [expr {$strap_x + 0.5}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    set strap_x [expr {$strap_x + 1.6}]
}

# Capacitor: the bottom plate (Metal5) leaves through a tab on the side
# that faces the block, the top plate (TopMetal1) to the right
set cap [generate cap sg13g2::cap_cmim w 8 l 8]

proc capacitor {x y facing} {
    global cap
    place $cap $x $y
    set edge [expr {$y + $facing * 4.6}]
    set tab [expr {$edge + $facing * 2.0}]
    rect metal5 [expr {$x - 0.5}] $edge [expr {$x + 0.5}] $tab
    stack [expr {$x - 0.5}] $tab [expr {$x + 0.5}] [expr {$tab - $facing * 1.0}] 4 5
    set side [expr {$x + 6.5}]
    rect metal6 [expr {$x + 3.0}] [expr {$y - 2.5}] [expr {$side + 3.0}] [expr {$y + 2.5}]
    stack $side [expr {$y - 2.0}] [expr {$side + 2.5}] [expr {$y + 2.0}] 4 6
    return [list $x $tab $side]
}

# Metal4 from y down or up to a track, with its via
proc m4_to_track {channel net x1 x2 y} {
    set track [track_y $channel $net]
    rect metal4 $x1 $y $x2 [expr {$track - 0.2}]
    rect metal4 $x1 [expr {$track - 0.2}] $x2 [expr {$track + 0.2}]
    rect via3 $x1 [expr {$track - 0.2}] $x2 [expr {$track + 0.2}]
    reach $channel $net $x1
    reach $channel $net $x2
}

# CVG above the upper channel, VG below it and VREC from the ring
set top_track [track_y upper [lindex [dict get $channels upper] end]]
lassign [capacitor 8.0 [expr {$top_track + 7.5}] -1] x tab side
m4_to_track upper VG [expr {$x - 0.5}] [expr {$x + 0.5}] $tab
lassign [ring_tab $left_edge [expr {$pmos_ring_top - 1.5}]] t1 t2
rect metal4 $t1 [expr {$pmos_ring_top - 2.0}] $t2 [expr {$top_track + 7.5}]
rect metal4 $t1 [expr {$top_track + 6.5}] [expr {$side + 1.2}] [expr {$top_track + 8.5}]

# Tracks

dict for {key xs} $reach {
    lassign $key channel net
    set y [track_y $channel $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.7}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.7}]
    rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Ports, in the order of the schematic: rails on a Metal1 tab out of their
# ring, signals at the left end of a track

proc port_on {net layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $net c $layer
    port make $index
}

set y [expr {$pmos_ring_bottom + 1.5}]
port_on VDDA metal1 [expr {$vdda_left - 1.5}] [expr {$y - 0.5}] [expr {$vdda_left + 0.45}] [expr {$y + 0.5}] 1
set y [expr {$nmos_ring_top - 1.5}]
port_on GND metal1 [expr {$nmos_left - 1.5}] [expr {$y - 0.5}] [expr {$nmos_left + 0.45}] [expr {$y + 0.5}] 2
set y [expr {$pmos_ring_bottom + 1.5}]
port_on VREC metal1 [expr {$left_edge - 1.5}] [expr {$y - 0.5}] [expr {$left_edge + 0.45}] [expr {$y + 0.5}] 3
set index 4
foreach {net channel} {IN middle IB lower EN lower OUT middle} {
    set y [track_y $channel $net]
    set x [expr {[tcl::mathfunc::min {*}[dict get $reach "$channel $net"]] - 0.7}]
    port_on $net metal3 [expr {$x - 1.0}] [expr {$y - 0.2}] $x [expr {$y + 0.2}] $index
    incr index
}

select top cell
puts "cmp_ad bounding box: [box values]"
gds write cmp_ad.gds
quit -noprompt
