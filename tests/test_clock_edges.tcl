#!/usr/bin/env tclsh
# Tests of bench/clock_edges.spice, the coil clock's edges a cycle, on known clocks.

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases clock_edges]

source [file join $root tests checks.tcl]

# ngspice takes no parameter from its command line, so each case is a copy
proc edges_at {ratio} {
    global cases
    set folder [file join [file dirname [file dirname [file dirname $cases]]] build test clock_edges]
    file mkdir $folder
    set channel [open [file join $cases deck.sp]]
    set text [read $channel]
    close $channel
    regsub {ratio=1} $text "ratio=$ratio" text
    regsub {\.\./\.\./\.\./bench} $text [file join [file dirname [file dirname [file dirname $cases]]] bench] text
    set deck [file join $folder deck_$ratio.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set status [catch {exec ngspice -b $deck 2>@1} output]
    if {![regexp -line {^edges_per_cycle = (\S+)$} $output -> value] || ![string is double -strict $value]} {
        return "none"
    }
    return $value
}

set full [edges_at 1]
check "coil-rate clock: two edges a cycle" {$full ne "none" && abs($full - 2) < 0.05} $full
set half [edges_at 2]
check "half-rate clock: one edge a cycle" {$half ne "none" && abs($half - 1) < 0.05} $half
set stuck [edges_at 1000]
check "stopped clock: no edge" {$stuck ne "none" && $stuck < 0.05} $stuck

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
