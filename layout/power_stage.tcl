# Power stage layout: switch rows, gate drivers and Schottky clamps
#
# Run from the checkout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/power_stage.tcl
# It writes build/layout/power_stage.gds.

set out build/layout
file mkdir $out

# Kit Schottky unit, read as GDS so that it is written back unchanged
gds readonly true
gds rescale false
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# A cell left from an earlier run would be loaded underneath this one
cd $out
file delete -force power_stage.mag
load power_stage
tech unlock *
snap internal

# Drawing helpers

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Via stack from metal "from" to metal "to" over a rectangle. The cuts of
# each level sit side by side along the longer side, because Magic cannot
# stack two via types in one place. TopVia1 is kept 0.35 um inside its
# part, since Magic's cuts leave only 0.1 um of the 0.42 um that TopMetal1
# must enclose (TV1.d).
proc stack {x1 y1 x2 y2 from to} {
    set levels [expr {$to - $from}]
    if {$levels < 1} {return}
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
        set inset [expr {$from + $k == 5 ? 0.35 : 0}]
        if {$horizontal} {
            rect $via [expr {$xl + $a + $inset}] [expr {$yl + $inset}] [expr {$xl + $b - $inset}] [expr {$yh - $inset}]
        } else {
            rect $via [expr {$xl + $inset}] [expr {$yl + $a + $inset}] [expr {$xh - $inset}] [expr {$yl + $b - $inset}]
        }
    }
}

# Metal2 to TopMetal1 over a long horizontal bar, with Via2 to TopVia1
# repeated every 8 um along it, so that no lower metal carries the bar's
# current further than a few microns. TopVia1 stays 0.35 um inside the
# bar for its TopMetal1 enclosure.
proc strap {x1 y1 x2 y2} {
    for {set m 2} {$m <= 6} {incr m} {rect metal$m $x1 $y1 $x2 $y2}
    for {set x [expr {$x1 + 0.2}]} {$x + 7.95 <= $x2} {set x [expr {$x + 8.0}]} {
        foreach via {via2 via3 via4} a {0.1 1.85 3.6} b {1.75 3.5 5.35} {
            rect $via [expr {$x + $a}] [expr {$y1 + 0.1}] [expr {$x + $b}] [expr {$y2 - 0.1}]
        }
        rect via5 [expr {$x + 5.45}] [expr {$y1 + 0.35}] [expr {$x + 7.95}] [expr {$y2 - 0.35}]
    }
}

proc label_port {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Generated hv MOS
#
# The generator's own guard ring is left out. It is closed in Metal1 and sits
# too close to the gate ends when the bottom gate contacts are left out
# (pSD.j), so every device gets its own ring below. Each size is generated
# once and placed by its origin (the middle of the channel), because the cell
# is not symmetric without bottom gate contacts and the generator fails to
# place a second copy of a cell.

set serial 0
set generated {}
proc mos {type w nf cx cy {depth 8.1}} {
    global serial generated
    set l [expr {$type eq "nmos" ? 0.45 : 0.4}]
    set key "$type $w $nf"
    if {![dict exists $generated $key]} {
        set name g[incr serial]
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_hv_$type $name w $w nf $nf l $l \
            guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0
        select cell $name
        set def [instance list celldef]
        dict set generated $key $def
        delete
        if {$w < 0.5} {trim_gate_bar $def $w}
    }
    box values 0 0 0 0
    getcell [dict get $generated $key] child 0 0 parent ${cx}um ${cy}um
    select clear

    set pitch [expr {$l + 0.38}]
    set xn [expr {$nf * $pitch / 2.0}]
    set d [dict create type $type cx $cx cy $cy w $w nf $nf pitch $pitch \
        x0 [expr {$cx - $xn}] xn [expr {$cx + $xn}] \
        yb [expr {$cy - $w / 2.0}] yt [expr {$cy + $w / 2.0}] depth $depth]
    guard_ring $d
    return $d
}

# On a narrow device the generator's gate bar ends 0.16 um from the widened
# source and drain contacts (M1.b), so its ends are cut back to the gate
# contact.
proc trim_gate_bar {def w} {
    load $def
    set bottom [expr {$w / 2.0 + 0.04}]
    set top [expr {$w / 2.0 + 0.21}]
    box values -2 $bottom -0.2 $top
    erase metal1
    box values 0.2 $bottom 2 $top
    erase metal1
    load power_stage
}

# Contacted tap ring, 0.6 um wide, around the device and its combs
proc ring_box {d} {
    return [list [expr {[dict get $d x0] - 2.6}] [expr {[dict get $d yb] - [dict get $d depth]}] \
        [expr {[dict get $d xn] + 2.6}] [expr {[dict get $d yt] + 3.1}]]
}

proc guard_ring {d} {
    lassign [ring_box $d] x1 y1 x2 y2
    if {[dict get $d type] eq "nmos"} {
        set tap hvpsc
    } else {
        set tap hvnsc
        rect nwell [expr {$x1 - 0.62}] [expr {$y1 - 0.62}] [expr {$x2 + 0.62}] [expr {$y2 + 0.62}]
    }
    set diffusion [expr {$tap eq "hvpsc" ? "hvpsd" : "hvnsd"}]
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

proc column {d i} {
    return [expr {[dict get $d x0] + $i * [dict get $d pitch]}]
}

# Levels below a device, from the bottom of its channel (yb)
#   drain bar   Metal2               yb-3.2 .. yb-0.8
#   source bar  Metal1 and Metal2    yb-6.2 .. yb-3.8
#   tap ring    Metal1               yb-8.1 .. yb-7.5
#   GND rail    Metal3 (drivers)     yb-10.5 .. yb-9.0
#   VREC rail   Metal4 (drivers)     yb-13.0 .. yb-11.5
# Above the channel top (yt) the gate bus is Metal2 at yt+0.8 .. yt+1.6.

# Source and drain combs of one device; returns the x span of each bar
proc combs {d} {
    set nf [dict get $d nf]
    set yb [dict get $d yb]
    set colbot [expr {$yb - 0.025}]
    set sl 1e9; set sh -1e9; set dl 1e9; set dh -1e9
    for {set i 0} {$i <= $nf} {incr i} {
        set x [column $d $i]
        if {$i % 2 == 0} {
            rect metal1 [expr {$x - 0.13}] [expr {$yb - 6.2}] [expr {$x + 0.13}] $colbot
            set sl [expr {min($sl, $x - 0.13)}]; set sh [expr {max($sh, $x + 0.13)}]
        } else {
            rect metal1 [expr {$x - 0.13}] [expr {$yb - 3.2}] [expr {$x + 0.13}] $colbot
            rect via1 [expr {$x - 0.13}] [expr {$yb - 3.2}] [expr {$x + 0.13}] [expr {$yb - 0.8}]
            set dl [expr {min($dl, $x - 0.13)}]; set dh [expr {max($dh, $x + 0.13)}]
        }
    }
    rect metal1 $sl [expr {$yb - 6.2}] $sh [expr {$yb - 3.8}]
    rect via1 $sl [expr {$yb - 6.2}] $sh [expr {$yb - 3.8}]
    if {$dh > $dl} {
        rect metal2 $dl [expr {$yb - 3.2}] $dh [expr {$yb - 0.8}]
    }
    return [list $sl $sh $dl $dh]
}

# Gate leaves upwards from the generator's gate bar: Metal1 to a via at
# yt+0.8, then Metal2 up to the shared bus at "bus" when that is higher.
# The Metal1 stays clear of the ring, which the taller device of an
# inverter would otherwise cross. It is kept 0.25 um inside the outer
# columns, whose contacts widen on narrow devices.
proc gate_up {d bus} {
    set yt [dict get $d yt]
    set x0 [expr {[column $d 0] + 0.25}]
    set x1 [expr {[column $d [dict get $d nf]] - 0.25}]
    set own [expr {$yt + 0.8}]
    rect metal1 $x0 [expr {$yt + 0.045}] $x1 [expr {$own + 0.9}]
    rect via1 [expr {$x0 + 0.03}] $own [expr {$x1 - 0.03}] [expr {$own + 0.8}]
    if {$bus > $own} {
        rect metal2 $x0 $own $x1 [expr {$bus + 0.8}]
    }
}

# Inverter chains (drivers on VREC)

proc fingers {w} {
    set ng [expr {max(1, int(floor($w / 10.0 + 1e-9)))}]
    set wf [expr {round($w / $ng * 100.0) / 100.0}]
    return [list $ng $wf]
}

proc width_of {type nf} {
    set pitch [expr {$type eq "nmos" ? 0.83 : 0.78}]
    return [expr {$nf * $pitch + ($type eq "nmos" ? 5.46 : 6.7)}]
}

# Stage sizes of drv_n and drv_p
proc stages {kind wn wp} {
    if {$kind eq "n"} {set divisors {200 40 7 1}} else {set divisors {40 7 1}}
    set list {}
    foreach k $divisors {lappend list [expr {double($wn) / $k}] [expr {double($wp) / $k}]}
    return $list
}

proc chain_width {kind wn wp} {
    set total 0
    foreach {n p} [stages $kind $wn $wp] {
        lassign [fingers $n] ngn
        lassign [fingers $p] ngp
        set total [expr {$total + [width_of nmos $ngn] + 2.5 + [width_of pmos $ngp] + 5.0}]
    }
    return $total
}

# Inverter chain from x "left" with its channel bottoms at yb. The output
# drain bar runs right to "xout". Returns the y span of the output bar and
# the corner of the input pad.
proc chain {kind wn wp left yb xout gndx vrecx port index} {
    set x $left
    set previous {}
    set first 1
    foreach {n p} [stages $kind $wn $wp] {
        lassign [fingers $n] ngn wfn
        lassign [fingers $p] ngp wfp
        set wnmos [width_of nmos $ngn]
        set wpmos [width_of pmos $ngp]
        set dn [mos nmos $wfn $ngn [expr {$x + $wnmos / 2.0}] [expr {$yb + $wfn / 2.0}]]
        set xp [expr {$x + $wnmos + 2.5}]
        set dp [mos pmos $wfp $ngp [expr {$xp + $wpmos / 2.0}] [expr {$yb + $wfp / 2.0}]]
        set right [expr {$xp + $wpmos}]

        # gate bus over both devices
        set bus [expr {$yb + max($wfn, $wfp) + 0.8}]
        gate_up $dn $bus
        gate_up $dp $bus
        set busleft [expr {$x - 2.8}]
        rect metal2 $busleft $bus [expr {[column $dp $ngp] + 0.3}] [expr {$bus + 0.8}]

        # drains joined, sources to the rails
        lassign [combs $dn] nsl nsh ndl ndh
        lassign [combs $dp] psl psh pdl pdh
        rect metal2 $ndl [expr {$yb - 3.2}] $pdh [expr {$yb - 0.8}]
        rect metal2 $nsl [expr {$yb - 10.5}] [expr {$nsl + 1.0}] [expr {$yb - 3.8}]
        stack $nsl [expr {$yb - 10.5}] [expr {$nsl + 1.0}] [expr {$yb - 9.0}] 2 3
        rect metal2 [expr {$psh - 1.6}] [expr {$yb - 13.0}] $psh [expr {$yb - 3.8}]
        stack [expr {$psh - 1.6}] [expr {$yb - 13.0}] $psh [expr {$yb - 11.5}] 2 4

        # tap rings to the rails
        lassign [ring_box $dn] rx1 ry1
        rect metal1 $rx1 [expr {$yb - 10.5}] [expr {$rx1 + 0.8}] [expr {$ry1 + 0.45}]
        stack $rx1 [expr {$yb - 10.5}] [expr {$rx1 + 0.8}] [expr {$yb - 9.0}] 1 3
        lassign [ring_box $dp] rx1 ry1 rx2
        rect metal1 [expr {$rx2 - 0.8}] [expr {$yb - 13.0}] $rx2 [expr {$ry1 + 0.45}]
        stack [expr {$rx2 - 0.8}] [expr {$yb - 13.0}] $rx2 [expr {$yb - 11.5}] 1 4

        # input from the previous stage, or the port
        if {$first} {
            if {$index > 0} {
                label_port $port metal2 [expr {$busleft - 0.2}] $bus [expr {$busleft + 1.0}] [expr {$bus + 0.8}] $index
            }
            rect metal2 [expr {$busleft - 0.2}] $bus [expr {$busleft + 1.0}] [expr {$bus + 0.8}]
            set pad [list [expr {$busleft - 0.2}] $bus]
            set first 0
        } else {
            lassign $previous riser
            rect metal2 $riser [expr {$yb - 3.2}] [expr {$riser + 0.6}] [expr {$bus + 0.8}]
        }
        set riser [expr {$right + 2.2}]
        rect metal2 $pdh [expr {$yb - 3.2}] [expr {$riser + 0.6}] [expr {$yb - 0.8}]
        set previous [list $riser]
        set x [expr {$right + 5.0}]
        set last_right $right
    }

    # output, rails
    rect metal2 $last_right [expr {$yb - 3.2}] $xout [expr {$yb - 0.8}]
    rect metal3 [expr {$left - 1.5}] [expr {$yb - 10.5}] $gndx [expr {$yb - 9.0}]
    rect metal4 [expr {$left - 1.5}] [expr {$yb - 13.0}] [expr {$vrecx + 1.0}] [expr {$yb - 11.5}]
    stack [expr {$vrecx - 1.0}] [expr {$yb - 13.0}] [expr {$vrecx + 1.0}] [expr {$yb - 11.5}] 3 4
    return [list [expr {$yb - 3.2}] [expr {$yb - 0.8}] {*}$pad]
}

# Switch rows
#
# Each switch is split into rows of at most 125 fingers of 20 um, and into
# two rows at least, so that a row carries at most 100 of the 200 mA peak
# coil current. Below its fingers a row has a drain bar and, 1.7 um further
# down, a source bar, each of Metal2 to TopMetal1. The bars are 10 um high
# on NMOS rows, whose Mn1 and Mn2 fingers take 2 mA each (2.4 mA for every
# micron of row), and 6.8 um on PMOS rows (1 mA/um at most), where the ring
# must stay within 17.5 um of the fingers to keep every part of the row
# within 20 um of a well tie (LU.a). An NMOS row's ring is 23.2 um below
# the foot of its fingers, so a contacted substrate tie crosses the row in
# the gap between its bars, 11.6 um below the fingers, and every part of
# the row is within 20 um of a tie (LU.b). Every finger column reaches its bar
# through Metal1 and a column of Via1. The source bar runs left in
# TopMetal1 to its level spine, the drain bar right to the coil spine, both
# joined to the TopMetal2 there by TopVia2. The gate bus runs left to the
# switch's gate strap and the ring tie (at mid height) left to the GND or
# VREC spine.

set finger_width 20

proc bar_height {type} {
    return [expr {$type eq "nmos" ? 10.0 : 6.8}]
}

proc ring_depth {type} {
    return [expr {2 * [bar_height $type] + 3.9}]
}

proc row_pitch {type} {
    return [expr {[ring_depth $type] + 25.5}]
}

proc row_count {nf} {
    return [expr {max(int(ceil($nf / 125.0)), 2)}]
}

# Columns and bars of one switch row, which returns the x span of each bar
# and the y span of the drain and the source bar
proc row_combs {d} {
    set nf [dict get $d nf]
    set yb [dict get $d yb]
    set h [bar_height [dict get $d type]]
    set dtop [expr {$yb - 0.8}]; set dbot [expr {$dtop - $h}]
    set stop [expr {$dbot - 1.7}]; set sbot [expr {$stop - $h}]
    set colbot [expr {$yb - 0.025}]
    set sl 1e9; set sh -1e9; set dl 1e9; set dh -1e9
    for {set i 0} {$i <= $nf} {incr i} {
        set x [column $d $i]
        if {$i % 2 == 0} {
            rect metal1 [expr {$x - 0.13}] $sbot [expr {$x + 0.13}] $colbot
            rect via1 [expr {$x - 0.13}] [expr {$sbot + 0.2}] [expr {$x + 0.13}] [expr {$stop - 0.2}]
            set sl [expr {min($sl, $x - 0.13)}]; set sh [expr {max($sh, $x + 0.13)}]
        } else {
            rect metal1 [expr {$x - 0.13}] $dbot [expr {$x + 0.13}] $colbot
            rect via1 [expr {$x - 0.13}] [expr {$dbot + 0.2}] [expr {$x + 0.13}] [expr {$dtop - 0.2}]
            set dl [expr {min($dl, $x - 0.13)}]; set dh [expr {max($dh, $x + 0.13)}]
        }
    }
    strap $sl $sbot $sh $stop
    strap $dl $dbot $dh $dtop
    if {[dict get $d type] eq "nmos"} {gap_tie $d $stop}
    return [list $sl $sh $dl $dh $dbot $dtop $sbot $stop]
}

# Substrate tie across an NMOS row in the 1.7 um gap above its source bar
# (at "stop"): a 0.6 um p+ strip from one side of the ring to the other,
# contacted under every drain column (which ends above the gap), each
# contact with a Via1 onto a Metal2 line that runs left past the ring to a
# Metal1 stub on the ring. The source columns cross it in Metal1 only, so
# the tie stays on the ring's net (GND) for the N1-sourced rows too.
proc gap_tie {d stop} {
    lassign [ring_box $d] x1 y1 x2 y2
    rect hvpsd [expr {$x1 + 0.6}] [expr {$stop + 0.2}] [expr {$x2 - 0.6}] [expr {$stop + 0.8}]
    set last 0
    for {set i 1} {$i <= [dict get $d nf]} {incr i 2} {
        set x [column $d $i]
        rect hvpsc [expr {$x - 0.15}] [expr {$stop + 0.35}] [expr {$x + 0.15}] [expr {$stop + 0.65}]
        rect metal1 [expr {$x - 0.18}] [expr {$stop + 0.3}] [expr {$x + 0.18}] [expr {$stop + 1.2}]
        rect via1 [expr {$x - 0.13}] [expr {$stop + 0.85}] [expr {$x + 0.13}] [expr {$stop + 1.11}]
        set last [expr {$x + 0.18}]
    }
    rect metal1 [expr {$x1 - 0.95}] [expr {$stop + 0.8}] [expr {$x1 + 0.3}] [expr {$stop + 1.16}]
    rect via1 [expr {$x1 - 0.9}] [expr {$stop + 0.85}] [expr {$x1 - 0.64}] [expr {$stop + 1.11}]
    rect metal2 [expr {$x1 - 0.95}] [expr {$stop + 0.8}] $last [expr {$stop + 1.16}]
}

proc switch_rows {type nf yfirst xleft source bulk gatex coilx} {
    global finger_width spine
    set rows [row_count $nf]
    set buses {}
    for {set k 0} {$k < $rows} {incr k} {
        set count [expr {$nf / $rows + ($k < $nf % $rows ? 1 : 0)}]
        set width [width_of $type $count]
        set yb [expr {$yfirst + $k * [row_pitch $type]}]
        set d [mos $type $finger_width $count [expr {$xleft + $width / 2.0}] \
            [expr {$yb + $finger_width / 2.0}] [ring_depth $type]]
        lassign [row_combs $d] sl sh dl dh dbot dtop sbot stop

        lassign [top_spine $source] t1 t2
        rect metal6 $t1 $sbot $sl $stop
        stack $t1 $sbot $t2 $stop 6 7

        rect metal6 $dh $dbot [expr {$coilx + 12.0}] $dtop
        stack [expr {$coilx - 2.0}] $dbot [expr {$coilx + 12.0}] $dtop 6 7

        set bus [expr {$yb + $finger_width + 0.8}]
        gate_up $d $bus
        rect metal2 $gatex $bus [expr {[column $d $count] + 0.3}] [expr {$bus + 0.8}]
        lappend buses $bus

        lassign [dict get $spine $bulk] b1 b2
        set cy [dict get $d cy]
        rect metal1 [expr {$b1 + 0.5}] [expr {$cy - 1.0}] [expr {[lindex [ring_box $d] 0] + 0.6}] [expr {$cy + 1.0}]
        stack [expr {$b1 + 0.5}] [expr {$cy - 1.0}] [expr {$b2 - 0.5}] [expr {$cy + 1.0}] 1 3
    }
    return [list $rows $buses]
}

# TopMetal2 over a level spine, 13 um wide (200 mA at 16 mA/um), 5 um
# apart because of TM2.bR
proc top_spine {net} {
    global spine
    lassign [dict get $spine $net] s1 s2
    return [list [expr {$s1 - 3.5}] [expr {$s2 + 3.5}]]
}

# One half of the stage from x = origin: drivers, gate straps, level spines,
# switch rows and the coil spine. Returns the coil spine x, the top y and
# the GND and N2 spine spans.

proc half {origin groups bottom} {
    global spine
    set chainw 0
    foreach g $groups {
        lassign $g type nf source bulk kind wn wp port index
        set chainw [expr {max($chainw, [chain_width $kind $wn $wp])}]
    }
    set xdriver [expr {$origin + 6.0}]
    set gatex [expr {$xdriver + $chainw + 3.0}]
    set x [expr {$gatex + 4.0}]
    set spine {}
    set x [expr {$x + 3.5}]
    foreach net {GND VREC N1 N2} {
        dict set spine $net [list $x [expr {$x + 6.0}]]
        set x [expr {$x + 18.0}]
    }
    set xleft [expr {$x - 12.0 + 3.5 + 3.0}]
    set coilx [expr {$xleft + [width_of nmos 125] + 3.0}]

    set y [expr {$bottom}]
    set ports {}
    foreach g $groups {
        lassign $g type nf source bulk kind wn wp port index
        set rows [row_count $nf]
        set first [expr {$y + 4.0 + [ring_depth $type]}]
        set height [expr {$first - $y + ($rows - 1) * [row_pitch $type] + 24.0}]
        lassign [switch_rows $type $nf $first $xleft $source $bulk $gatex $coilx] rows buses

        set ybc [expr {$y + 13.5}]
        lassign [spine_x GND] gnd1 gnd2
        lassign [spine_x VREC] vrec1 vrec2
        lassign [chain $kind $wn $wp $xdriver $ybc [expr {$gatex + 2.0}] \
            [expr {$gnd1 + 3.0}] [expr {($vrec1 + $vrec2) / 2.0}] $port $index] o1 o2 padx pady
        set strap_low [expr {min($o1, [lindex $buses 0])}]
        set strap_high [expr {[lindex $buses end] + 0.8}]
        rect metal2 $gatex $strap_low [expr {$gatex + 2.0}] $strap_high

        # a second chain on the same input is tied to the first by Metal3
        if {[dict exists $ports $port]} {
            set other [dict get $ports $port]
            set xtie [expr {$xdriver - 4.0}]
            foreach py [list $pady $other] {
                rect metal2 $xtie $py $padx [expr {$py + 0.8}]
                rect via2 $xtie $py [expr {$xtie + 1.0}] [expr {$py + 0.8}]
            }
            rect metal3 $xtie [expr {min($pady, $other)}] [expr {$xtie + 1.0}] [expr {max($pady, $other) + 0.8}]
        } else {
            dict set ports $port $pady
        }
        set y [expr {$y + $height + 4.0}]
    }

    # spines, their TopMetal2 down to the TopMetal1 level bar, and the two
    # joined above the last row
    foreach net {GND VREC N1 N2} {
        lassign [dict get $spine $net] s1 s2
        lassign [top_spine $net] t1 t2
        rect metal3 $s1 [bus_y $net low] $s2 [expr {$y + 10.0}]
        stack [expr {$s1 + 0.5}] [expr {[bus_y $net low] + 0.5}] [expr {$s2 - 0.5}] [expr {[bus_y $net high] - 0.5}] 3 4
        rect metal7 $t1 [top_bar_y $net low] $t2 [expr {$y + 10.0}]
        stack $t1 [top_bar_y $net low] $t2 [top_bar_y $net high] 6 7
        stack $s1 $y $s2 [expr {$y + 10.0}] 3 7
    }

    # coil spine in TopMetal2 over the rows, joined to the Metal3 below
    # and above them; the port label goes above the upper join
    rect metal7 [expr {$coilx - 2.0}] [expr {$bottom + 2.0}] [expr {$coilx + 12.0}] [expr {$y + 10.0}]
    stack $coilx $y [expr {$coilx + 10.0}] [expr {$y + 10.0}] 3 7
    stack $coilx [expr {$bottom + 2.0}] [expr {$coilx + 10.0}] [expr {$bottom + 10.5}] 3 7
    return [list $coilx [expr {$y + 20.0}] [dict get $spine GND] [dict get $spine N2]]
}

proc spine_x {net} {
    global spine
    return [dict get $spine $net]
}

# Level buses below both halves, low and high y: Metal4 with the port
# labels, and TopMetal1 15 um wide over it (225 mA at 15 mA/um)
proc bus_y {net edge} {
    set index [lsearch {GND VREC N1 N2} $net]
    set high [expr {-7.5 - 18.0 * $index}]
    return [expr {$edge eq "low" ? $high - 8.0 : $high}]
}

proc top_bar_y {net edge} {
    return [expr {$edge eq "low" ? [bus_y $net low] - 3.5 : [bus_y $net high] + 3.5}]
}

# Schottky clamp: 20 columns by clamp_rows rows of kit units, right edge at
# xright, top at ytop.
# "high" ties the anodes to the coil spine and the cathodes to VREC, "low"
# the anodes to GND and the cathodes to the coil spine. The far net is
# reached through a collector at xcollector and a Metal5 riser to its bus.
# The units are spaced 1 um apart because touching units leave
# ThickGateOx slivers.

set unit_x 7.34
set unit_y 7.84
# 800 units a clamp, as in the schematic (Nx=20 Ny=40)
set clamp_rows 40

proc clamp {mode xright ytop coilx xcollector net} {
    global unit_x unit_y clamp_rows
    set ux0 [expr {$xright - 3.77 - 19 * $unit_x}]
    set uytop [expr {$ytop - 4.19}]
    set uy0 [expr {$uytop - ($clamp_rows - 1) * $unit_y}]
    set uxlast [expr {$ux0 + 19 * $unit_x}]
    for {set j 0} {$j < $clamp_rows} {incr j} {
        set uy [expr {$uy0 + $j * $unit_y}]
        for {set i 0} {$i < 20} {incr i} {
            set ux [expr {$ux0 + $i * $unit_x}]
            box values 0 0 0 0
            getcell schottky_nbl1 child 0 0 parent ${ux}um ${uy}um
            rect via2 [expr {$ux - 0.5}] [expr {$uy - 1.76}] [expr {$ux + 1.7}] [expr {$uy - 0.75}]
            stack [expr {$ux - 0.5}] [expr {$uy + 2.35}] [expr {$ux + 1.7}] [expr {$uy + 3.3}] 1 4
        }
        if {$mode eq "high"} {
            rect metal3 [expr {$ux0 - 0.58}] [expr {$uy - 1.815}] [expr {$coilx + 9.5}] [expr {$uy - 0.695}]
            rect metal4 $xcollector [expr {$uy + 2.35}] [expr {$uxlast + 1.7}] [expr {$uy + 3.3}]
        } else {
            rect metal3 $xcollector [expr {$uy - 1.815}] [expr {$uxlast + 1.78}] [expr {$uy - 0.695}]
            rect metal4 [expr {$ux0 - 0.5}] [expr {$uy + 2.35}] [expr {$coilx + 9.5}] [expr {$uy + 3.3}]
            rect via3 [expr {$coilx + 0.5}] [expr {$uy + 2.4}] [expr {$coilx + 9.5}] [expr {$uy + 3.25}]
        }
    }

    set xc2 [expr {$xcollector + 4.0}]
    set low [expr {$uy0 - 1.815}]
    if {$mode eq "high"} {
        rect metal4 $xcollector $low $xc2 $ytop
        stack $xcollector [expr {$ytop - 4.0}] $xc2 $ytop 4 5
    } else {
        rect metal3 $xcollector $low $xc2 $ytop
        stack $xcollector [expr {$ytop - 4.0}] $xc2 $ytop 3 5
    }
    rect metal5 $xcollector [expr {$ytop - 4.0}] $xc2 [bus_y $net high]
    stack $xcollector [expr {[bus_y $net low] + 0.5}] $xc2 [expr {[bus_y $net high] - 0.5}] 4 5
    return [expr {$uy0 - 2.65}]
}

# Floorplan
#
# Two halves side by side, one a coil terminal, each with its switches
# stacked from GND upwards. Fields: type, fingers, source, body, driver,
# wn, wp, input port, port index (0 for a second driver on one input).

set acp_groups {
    {nmos 100 GND  GND  n 40  100 ON_MN1 7}
    {pmos 375 VREC VREC p 90  225 ON_MP1 9}
    {nmos 175 N1   GND  n 70  175 ON_MP3 11}
    {pmos 250 N1   VREC p 60  150 ON_MP3 0}
    {pmos 650 N2   VREC p 150 370 ON_S6  13}
}
set acn_groups {
    {nmos 100 GND  GND  n 40  100 ON_MN2 8}
    {pmos 375 VREC VREC p 90  225 ON_MP2 10}
    {nmos 175 N1   GND  n 70  175 ON_S5  12}
    {pmos 250 N1   VREC p 60  150 ON_S5  0}
    {pmos 650 N2   VREC p 150 370 ON_S7  14}
}

lassign [half 0 $acp_groups 0] acp_x top gnd_span n2_span
set left [expr {min([lindex $gnd_span 0], $acp_x - 175.0)}]
lassign [half [expr {$acp_x + 14.0}] $acn_groups 0] acn_x top2 gnd_span2 n2_span2
set right [lindex $n2_span2 1]
set top [expr {max($top, $top2)}]

# level buses joining the halves
foreach net {GND VREC N1 N2} {
    rect metal4 $left [bus_y $net low] $right [bus_y $net high]
    rect metal6 $left [top_bar_y $net low] [expr {$right + 3.5}] [top_bar_y $net high]
}

# clamps under each coil spine
set clamp_top [expr {[bus_y N2 low] - 8.0}]
foreach {coilx high low} [list $acp_x DPH DPL $acn_x DNH DNL] {
    set xright [expr {$coilx - 2.0}]
    set xcollector [expr {$xright - 6.34 - 19 * $unit_x - 8.0}]
    set bottom [clamp high $xright $clamp_top $coilx $xcollector VREC]
    set bottom [clamp low $xright [expr {$bottom - 6.0}] $coilx [expr {$xcollector - 6.0}] GND]
    rect metal3 $coilx $bottom [expr {$coilx + 10.0}] $top
}

# ports
label_port ACP metal3 $acp_x [expr {$top - 10.0}] [expr {$acp_x + 10.0}] $top 1
label_port ACN metal3 $acn_x [expr {$top - 10.0}] [expr {$acn_x + 10.0}] $top 2
set index 3
foreach net {VREC N1 N2 GND} {
    label_port $net metal4 $left [bus_y $net low] [expr {$left + 8.0}] [bus_y $net high] $index
    incr index
}

select top cell
puts "power_stage bounding box: [box values]"
gds write power_stage.gds
quit -noprompt
