#!/usr/bin/env tclsh
# Simulation speed of the whole receiver: the regulate deck at tt, 2.2 V, 3 mA, one thread.
# Usage: tclsh scripts/speed.tcl ?WINDOW?   (measuring window in seconds, default 2u)

set root [file dirname [file dirname [file normalize [info script]]]]
set window [expr {[llength $argv] ? [lindex $argv 0] : "2u"}]
set folder $root/build/run/speed

# MOS count of the macro
# Every subcircuit of the top level's files is read, and the instances below
# the top cell are counted through the hierarchy, each kit MOS once.
proc read_cells {path cellsName} {
    upvar $cellsName cells
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    set current ""
    foreach line [split $text \n] {
        set line [string tolower [string trim $line]]
        if {[regexp {^\.include\s+(\S+)} $line -> target]} {
            read_cells [file join [file dirname $path] [string trim $target "\"'"]] cells
        } elseif {[regexp {^\.subckt\s+(\S+)} $line -> current]} {
            set cells($current) {}
        } elseif {[regexp {^\.ends} $line]} {
            set current ""
        } elseif {$current ne "" && [string index $line 0] eq "x"} {
            set words {}
            foreach word [lrange $line 1 end] {
                if {[string first = $word] < 0} {
                    lappend words $word
                }
            }
            lappend cells($current) [lindex $words end]
        }
    }
}

proc count_mos {cell cellsName} {
    upvar $cellsName cells
    set count 0
    foreach child $cells($cell) {
        if {$child in {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}} {
            incr count
        } elseif {[info exists cells($child)]} {
            incr count [count_mos $child cells]
        }
    }
    return $count
}

array set cells {}
read_cells $root/ip/rectifier.spice cells
set mos [count_mos rectifier cells]

# Run
set status [catch {exec tclsh $root/scripts/ngrun.tcl -rusage -param twindow=$window \
    $root/bench/regulate.sp $folder} output]
set channel [open $folder/regulate.sp]
set deck [read $channel]
close $channel
set channel [open $folder/run.log]
set log [read $channel]
close $channel
if {$status} {
    puts stderr "speed: the run failed, see $folder/run.log"
    exit 1
}

# Usage report
foreach {key pattern} {
    seconds   {Transient analysis time = ([0-9.eE+-]+)}
    accepted  {Accepted timepoints = ([0-9]+)}
    rejected  {Rejected timepoints = ([0-9]+)}
    iterations {Transient iterations = ([0-9]+)}
} {
    if {![regexp $pattern $log -> value]} {
        puts stderr "speed: no \"[lindex [split $pattern =] 0]\" in $folder/run.log"
        exit 1
    }
    set figure($key) $value
}
if {![regexp {tstop=\{tsettle\+twindow\}} $deck] || ![regexp {\.param tsettle=\{amp < 1.8 \? 3u : ([0-9.]+)u\}} $deck -> settle]} {
    puts stderr "speed: cannot read the simulated time of the regulate deck"
    exit 1
}
set simulated [expr {($settle * 1e-6 + [string map {u e-6} $window]) * 1e6}]

puts [format "simulated_us = %.3f" $simulated]
puts [format "cpu_s_per_us = %.1f" [expr {$figure(seconds) / $simulated}]]
puts [format "accepted_per_us = %.0f" [expr {$figure(accepted) / $simulated}]]
puts [format "rejected_per_us = %.0f" [expr {$figure(rejected) / $simulated}]]
puts [format "iterations_per_point = %.2f" [expr {double($figure(iterations)) / ($figure(accepted) + $figure(rejected))}]]
puts "mos_count = $mos"
