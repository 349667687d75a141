#!/usr/bin/env tclsh
# Simulation speed of the whole receiver: the regulate deck at tt, 2.2 V, 3 mA, one thread.
# Usage: tclsh scripts/speed.tcl ?WINDOW?   (measuring window in seconds, default 2u)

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

# Figures from ngspice's usage report over SIMULATED microseconds
proc usage_figures {log simulated} {
    foreach {key pattern} {
        seconds    {Transient analysis time = ([0-9.eE+-]+)}
        accepted   {Accepted timepoints = ([0-9]+)}
        rejected   {Rejected timepoints = ([0-9]+)}
        iterations {Transient iterations = ([0-9]+)}
    } {
        if {![regexp $pattern $log -> value]} {
            return -code error "no \"[lindex [split $pattern =] 0]\" in the usage report"
        }
        set figure($key) $value
    }
    if {!($simulated > 0) || $figure(accepted) + $figure(rejected) == 0} {
        return -code error "no simulated time or no time points"
    }
    return [list \
        [format "cpu_s_per_us = %.1f" [expr {$figure(seconds) / $simulated}]] \
        [format "accepted_per_us = %.0f" [expr {$figure(accepted) / $simulated}]] \
        [format "rejected_per_us = %.0f" [expr {$figure(rejected) / $simulated}]] \
        [format "iterations_per_point = %.2f" \
            [expr {double($figure(iterations)) / ($figure(accepted) + $figure(rejected))}]]]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set window [expr {[llength $argv] ? [lindex $argv 0] : "2u"}]
    if {![regexp {^[0-9]+(\.[0-9]*)?u$} $window]} {
        puts stderr "speed: the window is given in microseconds, as 2u"
        exit 2
    }
    set folder $root/build/run/speed

    array set cells {}
    read_cells $root/ip/rectifier.spice cells
    set mos [count_mos rectifier cells]

    if {[catch {exec tclsh $root/scripts/ngrun.tcl -rusage -param twindow=$window \
            $root/bench/regulate.sp $folder} output]} {
        puts stderr "speed: the run failed, see $folder/run.log"
        exit 1
    }
    set deck [read_text $folder/regulate.sp]
    if {![regexp {\.param tsettle=\{tpower \+ \(amp < 1.8 \? 3u : ([0-9.]+)u\)\}} $deck -> settle]} {
        puts stderr "speed: cannot read the settling time of the regulate deck"
        exit 1
    }
    set fixture [read_text $root/bench/receiver.spice]
    if {![regexp {\.param tpower=\{([0-9.]+)/6.78e6\}} $fixture -> periods]} {
        puts stderr "speed: cannot read the power-up time of the fixture"
        exit 1
    }
    set simulated [expr {$periods / 6.78 + $settle + [string map {u ""} $window]}]
    if {[catch {usage_figures [read_text $folder/run.log] $simulated} lines]} {
        puts stderr "speed: $lines in $folder/run.log"
        exit 1
    }
    puts [format "simulated_us = %.3f" $simulated]
    puts [join $lines \n]
    puts "mos_count = $mos"
}
